.subckt vco_varactor TANKP TANKN VTUNE gatep gaten VDD VSS

* coupling capacitors
* 0.8 pF, about half the inverted varactor, so that a third of the tank swing reaches the gate
* and the oxide stays under 1.98 V with VTUNE at 1.8 V and T = 15
xcouplep TANKP gatep sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouplen TANKN gaten sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* varactors, 200 fingers of 5 um each side
* Any positive gate bias moves the c-v midpoint above 0.9 V at ss, -40 C, so the gates sit at VSS
* and the well at VDD; a well on VTUNE lowers the threshold but accumulates at low VTUNE and loses
* more range than it gains. The width sets the pull from 0.9 V towards VTUNE = 0 at that corner.
xvaractorp VTUNE gatep VTUNE VDD sky130_fd_pr__pfet_01v8 w=1000 l=0.2 nf=200 ad=145 as=146.4 pd=1058 ps=1069
xvaractorn VTUNE gaten VTUNE VDD sky130_fd_pr__pfet_01v8 w=1000 l=0.2 nf=200 ad=145 as=146.4 pd=1058 ps=1069

* gate bias
* About 5.5 kohm: its noise on the gates moves the frequency as VTUNE does, and below the corner with
* the gate capacitance, near 12 MHz, that noise falls with the resistance. The loss it adds through
* the coupling capacitor is about 20 uS a side, and the gates settle within 10 ns of a step of the
* tank common mode.
xbiasp gatep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.2
xbiasn gaten VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.2

.ends vco_varactor
