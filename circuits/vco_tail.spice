.subckt vco_tail IREF EN T3 T2 T1 T0 TAIL VBN NBIAS VDD VSS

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
xfixed TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30 ad=0.58 as=1.16 pd=4.29 ps=8.58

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

* pair bias replica
* A half unit sets the replica current, which the pmos mirror feeds into an lvt diode at the pair's
* current density for T = 8. The triode device under it, driven from VBN, holds its source near
* the tail voltage that the mirror needs, so VBN lands at that voltage plus the pair's own VGS.
* Flicker noise of xref and xreps reaches VBN and moves the frequency, so both are stacks of L 0.5
* fingers with 13 to 16 times the gate area of a single device.
* xref: 4 in series, 4 in parallel, still a half unit; unit fingers keep the replica current on the
* mirror's over the corners, which one longer device of the same area does not
xref1 REPP IREF REF1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xref2 REF1 IREF REF2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xref3 REF2 IREF REF3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xref4 REF3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=0.58 as=0.58 pd=4.29 ps=4.29
xrepd REPP REPP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrepo VBN REPP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrepl VBN VBN REPS VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* xreps: 4 in series, 2 in parallel; 2 um fingers set REPS for the current of the stacked xref,
* which is 9 to 17% below that of a single finger
xreps1 REPS VBN REPS1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xreps2 REPS1 VBN REPS2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xreps3 REPS2 VBN REPS3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xreps4 REPS3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xcvbn VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* enable boost
* After an enable edge VBN must charge each coupling capacitor of the pair by nearly 2 V, which
* the replica current alone takes over 100 ns to do. For about 45 ns, until a slow copy of EN
* crosses the inverter, four more units feed the replica mirror; the replica diode clamps VBN.
xdly EN ENSLOW VSS sky130_fd_pr__res_high_po w=0.35 l=97
* ENSLOW on the bottom plate: the top plate, at VSS, lies under the tank spine and screens it
xcdly VSS ENSLOW sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xbip BOOSTON ENSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xbin BOOSTON ENSLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xbsw REPP BOOSTON BOOST VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost BOOST IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 ad=0.58 as=1.16 pd=4.29 ps=8.58
* re-arm: the slow copy is emptied while EN is low, so a short low pulse still gives a full boost
xrearm ENSLOW ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer bias, a filtered copy of the mirror gate
xrnb IREF NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=10
xcnb VSS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* disable
xoffi IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffv VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffr REPP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco_tail
