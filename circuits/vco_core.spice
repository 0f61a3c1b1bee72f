.include vco_pair.spice
.include vco_tail.spice
.include vco_bank.spice
.include vco_varactor.spice

.subckt vco_core TANKP TANKN VTUNE B4 B3 B2 B1 B0 T3 T2 T1 T0 IREF EN NBIAS VDD VSS
xpair TANKP TANKN TAIL VBN VDD VSS vco_pair
xtail IREF EN T3 T2 T1 T0 TAIL VBN NBIAS VDD VSS vco_tail
xbank TANKP TANKN B4 B3 B2 B1 B0 EN VDD VSS vco_bank
xvaractor TANKP TANKN VTUNE VDD VSS vco_varactor

* fixed tank capacitance
* two mims across the tank, top plates on opposite nodes so that each node carries one bottom plate
xfixedp TANKP TANKN sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xfixedn TANKN TANKP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* mim bottom plates, 0.035 fF/um2 and 0.04 fF/um
cbottom_p TANKP VSS 12.8f
cbottom_n TANKN VSS 12.8f

* tank spine joining pair, bank and varactors, about 250 um of m4 each side: wire load estimate
cwire_p TANKP VSS 20f
cwire_n TANKN VSS 20f
* spine-to-spine coupling, wire load estimate
cwire_pn TANKP TANKN 3f
.ends vco_core
