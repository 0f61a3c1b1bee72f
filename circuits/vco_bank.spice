.subckt vco_bank_cell TANKP TANKN B VOFF VON VDD VSS

* coupling capacitors
* 62 fF at tt, so the cell steps the tank by 25 fF after its off residue
xcapp TANKP bottomp sky130_fd_pr__cap_mim_m3_1 w=5.45 l=5.45
xcapn TANKN bottomn sky130_fd_pr__cap_mim_m3_1 w=5.45 l=5.45

* switch
* two mirrored halves so that both bottom plates carry the same junction area
* 24 um total, about 30 ohm on at tt, keeps 31 cells under 0.5 mS
xswitchp bottomp B bottomn VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xswitchn bottomn B bottomp VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* bottom-plate bias
* about 93 kohm each, 3 uS of loss a cell when off
xbiasp bottomp bias VSS sky130_fd_pr__res_high_po w=0.35 l=100
xbiasn bottomn bias VSS sky130_fd_pr__res_high_po w=0.35 l=100

* local inverter
* An off cell's plates sit at VOFF, about VDD/2, and not at VDD: the swing on them would otherwise
* put 2.2 V across the switch's gate oxide at ff, 85 C, 1.98 V. An on cell's plates sit at VON,
* about 70 mV, so that their ripple keeps the switch's gate oxide under the supply.
xinvn bias B VON VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The pull-up is low-threshold because its source sits at VOFF, which leaves a pfet_01v8 0.83 V of
* VSG at ss, -40 C, 1.62 V, under its threshold, so the plates took 20 us to rise. At 0.84/0.35 it
* brings both plates within 0.1 V of VOFF in 78 ns there, about three times their RC through the
* 93 kohm resistors. Magic needs l >= 0.35 on an lvt pfet.
xinvp bias B VOFF VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code line decoupling, returned to VON so that the gate oxide stays under the supply
xdecap VON B VON VSS sky130_fd_pr__nfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends vco_bank_cell

.subckt vco_bank TANKP_1 TANKP_2 TANKP_3 TANKP_4 TANKP_5 TANKP_6 TANKP_7 TANKP_8 TANKN_1 TANKN_2 TANKN_3 TANKN_4 TANKN_5 TANKN_6 TANKN_7 TANKN_8 B4 B3 B2 B1 B0 EN VOFF VON VDD VSS

* plate bias, VDD/2 for off cells and about 70 mV for on cells while enabled
* Every plate that a code step moves draws its charge through the divider, about 2 pC for 15 cells.
* With 47 kohm legs VOFF sagged by 0.15 V and the off-going plates took 560 ns to settle at
* slow_cold, so the legs are about 13 kohm (65 uA at 1.8 V) and the foot is wide enough to keep VON.
* Disabled, both rise to VDD and the divider draws nothing.
xoffhigh VDD VOFF VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
xofflow VOFF VON VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
xonlow VON FOOT VSS sky130_fd_pr__res_high_po w=1.41 l=3
xfoot FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xoffcap VOFF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xoncap VON VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cells in slot order down the column, four to a spine tap; bit 0 sits at the centre
xbit4_0 TANKP_1 TANKN_1 B4 VOFF VON VDD VSS vco_bank_cell
xbit3_0 TANKP_1 TANKN_1 B3 VOFF VON VDD VSS vco_bank_cell
xbit4_1 TANKP_1 TANKN_1 B4 VOFF VON VDD VSS vco_bank_cell
xbit2_0 TANKP_1 TANKN_1 B2 VOFF VON VDD VSS vco_bank_cell
xbit4_2 TANKP_2 TANKN_2 B4 VOFF VON VDD VSS vco_bank_cell
xbit3_1 TANKP_2 TANKN_2 B3 VOFF VON VDD VSS vco_bank_cell
xbit4_3 TANKP_2 TANKN_2 B4 VOFF VON VDD VSS vco_bank_cell
xbit1_0 TANKP_2 TANKN_2 B1 VOFF VON VDD VSS vco_bank_cell
xbit4_4 TANKP_3 TANKN_3 B4 VOFF VON VDD VSS vco_bank_cell
xbit3_2 TANKP_3 TANKN_3 B3 VOFF VON VDD VSS vco_bank_cell
xbit4_5 TANKP_3 TANKN_3 B4 VOFF VON VDD VSS vco_bank_cell
xbit2_1 TANKP_3 TANKN_3 B2 VOFF VON VDD VSS vco_bank_cell
xbit4_6 TANKP_4 TANKN_4 B4 VOFF VON VDD VSS vco_bank_cell
xbit3_3 TANKP_4 TANKN_4 B3 VOFF VON VDD VSS vco_bank_cell
xbit4_7 TANKP_4 TANKN_4 B4 VOFF VON VDD VSS vco_bank_cell
xbit0_0 TANKP_4 TANKN_4 B0 VOFF VON VDD VSS vco_bank_cell
xbit4_8 TANKP_5 TANKN_5 B4 VOFF VON VDD VSS vco_bank_cell
xbit3_4 TANKP_5 TANKN_5 B3 VOFF VON VDD VSS vco_bank_cell
xbit4_9 TANKP_5 TANKN_5 B4 VOFF VON VDD VSS vco_bank_cell
xbit2_2 TANKP_5 TANKN_5 B2 VOFF VON VDD VSS vco_bank_cell
xbit4_10 TANKP_6 TANKN_6 B4 VOFF VON VDD VSS vco_bank_cell
xbit3_5 TANKP_6 TANKN_6 B3 VOFF VON VDD VSS vco_bank_cell
xbit4_11 TANKP_6 TANKN_6 B4 VOFF VON VDD VSS vco_bank_cell
xbit1_1 TANKP_6 TANKN_6 B1 VOFF VON VDD VSS vco_bank_cell
xbit4_12 TANKP_7 TANKN_7 B4 VOFF VON VDD VSS vco_bank_cell
xbit3_6 TANKP_7 TANKN_7 B3 VOFF VON VDD VSS vco_bank_cell
xbit4_13 TANKP_7 TANKN_7 B4 VOFF VON VDD VSS vco_bank_cell
xbit2_3 TANKP_7 TANKN_7 B2 VOFF VON VDD VSS vco_bank_cell
xbit4_14 TANKP_8 TANKN_8 B4 VOFF VON VDD VSS vco_bank_cell
xbit3_7 TANKP_8 TANKN_8 B3 VOFF VON VDD VSS vco_bank_cell
xbit4_15 TANKP_8 TANKN_8 B4 VOFF VON VDD VSS vco_bank_cell
.ends vco_bank
