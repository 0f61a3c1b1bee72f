.subckt divider_load IN OUT VDDD VSS

* input coupling, bottom plate on the driven side
xcouple input IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* mim bottom-plate parasitic estimate, 0.035 fF/um2 and 0.04 fF/um
cbottom IN VSS 5.1f

* first stage, held at its trip point
* Low-threshold devices, because at ss, -40 C and 1.62 V the thresholds of the 1.8 V devices add up
* to more than the supply and the stage has no gain. 6 um of PMOS at L = 0.35 puts the trip point
* near VDDD/2.
xfirst_p OUT input VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfirst_n OUT input VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 kohm, about 10 kohm at the gate after the stage gain, far above the coupling reactance
xfeedback OUT input VSS sky130_fd_pr__res_high_po w=0.35 l=49.2

* next stage of the divider
xnext_p next OUT VDDD VDDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnext_n next OUT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
cwire_input input VSS 2f
cwire_out OUT VSS 3f
cwire_next next VSS 5f

.ends divider_load
