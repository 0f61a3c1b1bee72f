.subckt vco_pair TANKP TANKN TAIL VBN GATEP GATEN VDD VSS

* pmos pair, dc cross-coupled, 32 fingers of 5 um each side
* gm/ID 11 at 1 mA (6.3 uA/um), pfet_01v8 slow_cold table, L 0.15; 200 um bought 0.5 mS for 40 fF more
xpp TANKP TANKN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=32 ad=0.725 as=0.77 pd=5.29 ps=5.62
xpn TANKN TANKP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=32 ad=0.725 as=0.77 pd=5.29 ps=5.62

* nmos pair on the tail, 20 fingers of 5 um each side
* gm/ID 19.7 at 1 mA (9.5 uA/um), nfet_01v8_lvt slow_cold table, L 0.15
xnp TANKP GATEP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=0.725 as=0.7975 pd=5.29 ps=5.82
xnn TANKN GATEN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=0.725 as=0.7975 pd=5.29 ps=5.82

* gate coupling
* A 24 um square MIM (about 1.2 pF) is over ten times the gate capacitance including its Miller
* part, so about a tenth of the swing is lost. The bottom plate faces the tank, where it adds about
* 11 fF a side but leaves the gate divider alone. A 12 um MIM would take 27 fF off the pair's
* differential capacitance but 15% off its negative conductance; a 28 um one adds under 2% for 4 fF.
xcp GATEP TANKN sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcn GATEN TANKP sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* gate bias
* About 7 kohm puts the high-pass corner near 18 MHz, and its noise and loading stay near 4% of the
* tank's. A larger value would let the gates settle after an enable edge too slowly, because each
* coupling capacitor has to take up the fall of the tank from VDD.
xrp GATEP VBN VSS sky130_fd_pr__res_high_po w=0.35 l=6
xrn GATEN VBN VSS sky130_fd_pr__res_high_po w=0.35 l=6

.ends vco_pair
