.subckt vco_varactor TANKP TANKN VTUNE VDD VSS

* coupling capacitors
* 1.6 pF at tt, several times the varactor so little of its range is lost
xcouplep TANKP gatep sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcouplen TANKN gaten sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* varactors
* l = 0.2 um keeps the c-v midpoint between 0.84 and 1.03 V at every corner with the gate at 0 V
* 200 um gives about 90 fF of differential range after the coupling loss
xvaractorp VTUNE gatep VTUNE VDD sky130_fd_pr__pfet_01v8 w=200 l=0.2 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xvaractorn VTUNE gaten VTUNE VDD sky130_fd_pr__pfet_01v8 w=200 l=0.2 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* gate bias
* the gates sit at VSS because any positive bias moves the midpoint further above 0.9 V
* about 93 kohm, 3 uS of loss a side
xbiasp gatep VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
xbiasn gaten VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* mim bottom-plate parasitic, 0.035 fF/um2 and 0.04 fF/um
cplatep gatep VSS 31.9f
cplaten gaten VSS 31.9f

* wire load estimate
cwirep TANKP VSS 3f
cwiren TANKN VSS 3f
cwiregatep gatep VSS 2f
cwiregaten gaten VSS 2f
.ends vco_varactor
