.subckt vco_buffer IN OUT NBIAS EN VDD VSS

* input coupling
* 206 fF against about 16 fF at the gate; the bottom plate faces the tank, which can absorb it
xcouple gate IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* mim bottom-plate parasitic estimate, 0.035 fF/um2 and 0.04 fF/um
cbottom IN VSS 5.1f
* 40 kohm keeps the loss it puts on the tank under 25 uS per side
xbias gate bias VSS sky130_fd_pr__res_high_po w=0.35 l=39

* follower
* gm/ID 14 at tt and 16 at slow_cold for 16.7 uA/um, nfet_01v8_lvt tables
* the low VGS keeps the replica's PMOS source saturated at slow_cold
xfollow VDD gate OUT VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64

* sink, seven tail units of 66.7 uA
xsink1 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink2 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink3 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink4 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink5 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink6 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* replica current, half a unit mirrored up
* one 4 um finger of the unit, 33.3 uA
xhalf mirror NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 14 at 1 uA/um, pfet_01v8 slow_cold table, so the source stays saturated with 0.33 V across it
xdiode mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsource bias mirror VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* replica follower
* one finger of the follower at 1/14 of its current, same density and body bias
xreplica bias bias level VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 14.5 kohm at 33.3 uA puts the replica source, and so OUT, near 0.5 V
xlevel level VSS VSS sky130_fd_pr__res_high_po w=1.41 l=61.6

* enable
xenable_p enable_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n enable_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_off bias enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_off mirror EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cwire_out OUT VSS 20f
cwire_in IN VSS 5f
cwire_gate gate VSS 2f
cwire_bias bias VSS 2f

.ends vco_buffer
