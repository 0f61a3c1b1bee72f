.subckt vco_tail IREF EN T3 T2 T1 T0 TAIL VBN NBIAS MIRROR VDD VSS

* local inverters, minimum drive for gate lines only
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xt0p T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=12.98 ps=12.98
xt0n T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=6.78 ps=6.78
xt1p T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=12.98 ps=12.98
xt1n T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=6.78 ps=6.78
xt2p T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=12.98 ps=12.98
xt2n T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=6.78 ps=6.78
xt3p T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=12.98 ps=12.98
xt3n T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=6.78 ps=6.78

* mirror: 66.7 uA units of two 4 um fingers, 3 in the diode and 15 always on
* gm/ID 12 and vdsat 0.12 V at 8.3 uA/um, nfet_01v8 slow_cold table, L 0.5 for output resistance
xdiode DIODE IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=6 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdrop IREF DIODE VSS sky130_fd_pr__res_high_po w=1.41 l=8
xfixed TAIL MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30 ad=0.58 as=1.16 pd=4.29 ps=8.58

* mirror gate filter
* The diode's flicker noise, about 20 nV/rtHz on its gate at 1 MHz, reaches the 15 fixed units
* through 1.2 Mohm onto 5 pF, a pole near 27 kHz; the resistor's own noise there is 3.7 nV/rtHz.
* A larger capacitor would slow the reference line's charge after an enable edge, which the 200 uA
* of IREF alone supplies. The trim legs stay on the diode's own line, so that a change of T settles
* in nanoseconds.
xfilter IREF MIRROR VSS sky130_fd_pr__res_high_po w=0.35 l=1288
xcfilter VSS MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* trim legs of 2, 4, 8 and 16 units, switched at the gate
* The gate line sits near 0.85 V, where a 1.8 V switch at ss, -40 C and 1.62 V is nearly off in both
* halves (about 800 kohm), so the switches are low-threshold and 4 um wide.
xleg0 TAIL GATE0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=0.58 as=1.16 pd=4.29 ps=8.58
xleg1 TAIL GATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 ad=0.58 as=1.16 pd=4.29 ps=8.58
xleg2 TAIL GATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=0.58 as=1.16 pd=4.29 ps=8.58
xleg3 TAIL GATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=32 ad=0.58 as=1.16 pd=4.29 ps=8.58

xsn0 IREF T0 GATE0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp0 IREF T0B GATE0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff0 GATE0 T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsn1 IREF T1 GATE1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp1 IREF T1B GATE1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff1 GATE1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsn2 IREF T2 GATE2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp2 IREF T2B GATE2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff2 GATE2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsn3 IREF T3 GATE3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp3 IREF T3B GATE3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff3 GATE3 T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* tail filter
* About 2 pF holds the tail's second harmonic down, so that it stays off the leg gate lines and
* the trim switches' code lines, and less of the tail's noise near 2 f0 reaches the tank.
xctail TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* pair gate bias
* VBN is 0.54 of the supply, so that it follows the tank common mode, which sits a PMOS VSG below VDD.
* A bias that tracked the tail's own headroom instead put the NMOS drain within 26 mV of the tail
* at ss, -40 C, 1.62 V, where the pushing by the tail current reached -265 MHz/mA. About 2.5 kohm
* from the divider settles the pair's coupled gates within about 20 ns of the boost's end.
* enable switch at L 0.3: a 0.15 um switch of this width leaks 0.6 uA through the divider at
* ff, 85 C while EN is low
xvbnon VBNTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xvbnhigh VBNTOP VBN VSS sky130_fd_pr__res_high_po w=0.35 l=3.9
xvbnlow VBN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.1
xcvbn VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* filter bypass
* The filter holds the fixed units' gates for microseconds, so it is bypassed from each enable edge
* until a slow copy of EN crosses the inverter, 83 to 134 ns later (bias bench), when the tail has settled. The
* re-arm device empties the slow copy while EN is low, so a short low pulse still gives a full bypass.
xdly EN ENSLOW VSS sky130_fd_pr__res_high_po w=0.35 l=97
* ENSLOW on the bottom plate: the top plate, at VSS, lies under the tank spine and screens it
xcdly VSS ENSLOW sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xbip BYPASS ENSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xbin BYPASS ENSLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrearm ENSLOW ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slow inverter, so that the switch opens over nanoseconds and leaves its channel charge on IREF
xbbp BYPASSB BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbbn BYPASSB BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The switch's overlap carries the 8 mV of f0 ripple on IREF onto both gate lines, which then
* stand a millivolt beyond the rails at ff, 85 C, 1.98 V; a MOS capacitor on each holds them.
xcbypass VSS BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbypassb VDD BYPASSB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The line sits near 0.85 V, where at ss, -40 C, 1.62 V an nmos switch cuts off before the line
* reaches IREF. The lvt pmos sits in a well of its own on IREF, so that no body effect adds to its
* threshold, and with its gate at VSS it charges the 5 pF within about 30 ns. The nmos width that
* balances the two gates' opposite edges leaves the line within 0.2 mV of IREF at every corner.
xbypassn IREF BYPASS MIRROR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbypassp IREF BYPASSB MIRROR IREF sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair bias boost
* After an enable edge the tank falls from near VDD and drags the pair's coupled gates down with it,
* and at 0.54 VDD the nmos half then conducts too little to pull the tank down quickly. Until a
* second slow copy of EN crosses two inverters, about 30 ns, xboost shorts the upper divider
* resistor and VBN sits near VDD.
xdlyb EN ENBOOST VSS sky130_fd_pr__res_high_po w=0.35 l=97
xcdlyb VSS ENBOOST sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrearmb ENBOOST ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbop BOOSTON ENBOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xbon BOOSTON ENBOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xbfp BOOSTOFF BOOSTON VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xbfn BOOSTOFF BOOSTON VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* from VBNTOP, which the enable switch isolates while EN is low
xboost VBN BOOSTOFF VBNTOP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer bias, a filtered copy of the mirror gate
xrnb IREF NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=10
xcnb VSS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* disable
xoffi IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffv VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffm MIRROR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco_tail
