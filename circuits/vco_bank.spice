.subckt vco_bank_cell TANKP TANKN B VDD VSS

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
* minimum size, it only holds the bias line
xinvn bias B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp bias B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* mim bottom-plate parasitic, 0.035 fF/um2 and 0.04 fF/um
cplatep bottomp VSS 1.91f
cplaten bottomn VSS 1.91f

* wire load estimate
cwirep TANKP VSS 1f
cwiren TANKN VSS 1f
cwirebottomp bottomp VSS 0.5f
cwirebottomn bottomn VSS 0.5f
.ends vco_bank_cell

.subckt vco_bank TANKP TANKN B4 B3 B2 B1 B0 VDD VSS

* bit 0
xbit0_0 TANKP TANKN B0 VDD VSS vco_bank_cell

* bit 1
xbit1_0 TANKP TANKN B1 VDD VSS vco_bank_cell
xbit1_1 TANKP TANKN B1 VDD VSS vco_bank_cell

* bit 2
xbit2_0 TANKP TANKN B2 VDD VSS vco_bank_cell
xbit2_1 TANKP TANKN B2 VDD VSS vco_bank_cell
xbit2_2 TANKP TANKN B2 VDD VSS vco_bank_cell
xbit2_3 TANKP TANKN B2 VDD VSS vco_bank_cell

* bit 3
xbit3_0 TANKP TANKN B3 VDD VSS vco_bank_cell
xbit3_1 TANKP TANKN B3 VDD VSS vco_bank_cell
xbit3_2 TANKP TANKN B3 VDD VSS vco_bank_cell
xbit3_3 TANKP TANKN B3 VDD VSS vco_bank_cell
xbit3_4 TANKP TANKN B3 VDD VSS vco_bank_cell
xbit3_5 TANKP TANKN B3 VDD VSS vco_bank_cell
xbit3_6 TANKP TANKN B3 VDD VSS vco_bank_cell
xbit3_7 TANKP TANKN B3 VDD VSS vco_bank_cell

* bit 4
xbit4_0 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_1 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_2 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_3 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_4 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_5 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_6 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_7 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_8 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_9 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_10 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_11 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_12 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_13 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_14 TANKP TANKN B4 VDD VSS vco_bank_cell
xbit4_15 TANKP TANKN B4 VDD VSS vco_bank_cell
.ends vco_bank
