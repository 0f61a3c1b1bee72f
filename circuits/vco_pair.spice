* vco_pair: complementary cross-coupled pair of dioptra-lc

.subckt vco_pair TANKP TANKN TAIL VBN VDD VSS

* pmos pair, dc cross-coupled, 40 fingers of 5 um each side
xpp TANKP TANKN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=40 ad=0.725 as=0.761 pd=5.29 ps=5.555
xpn TANKN TANKP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=40 ad=0.725 as=0.761 pd=5.29 ps=5.555

* nmos pair on the tail, 20 fingers of 5 um each side
xnp TANKP GATEP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=0.725 as=0.7975 pd=5.29 ps=5.82
xnn TANKN GATEN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=0.725 as=0.7975 pd=5.29 ps=5.82

* gate coupling
* Each 12 um square MIM is about 4 times the gate capacitance, so about a fifth of the swing is lost.
* The bottom plate faces the tank, where its substrate capacitance adds directly to the tank
* but leaves the gate divider alone; a larger capacitor buys back little gain for more of both.
.param mim_side=12
xcp GATEP TANKN sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xcn GATEN TANKP sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}

* gate bias
* About 20 kohm puts the high-pass corner near 20 MHz and loads each gate by only 50 uS.
xrp GATEP VBN VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrn GATEN VBN VSS sky130_fd_pr__res_high_po w=0.35 l=21

* estimated wiring and mim bottom plate
.param bottom_plate={(mim_side*mim_side*12.37 + 4*mim_side*40.99)*1e-18}
cwp TANKP VSS 15f
cwn TANKN VSS 15f
cbp TANKN VSS {bottom_plate}
cbn TANKP VSS {bottom_plate}
cwgp GATEP VSS 3f
cwgn GATEN VSS 3f
cwt TAIL VSS 10f

.ends vco_pair
