.include vco_pair.spice
.include vco_tail.spice
.include vco_bank.spice
.include vco_varactor.spice
.include vco_inputs.spice

.subckt vco_core TANKP TANKN VTUNE B4 B3 B2 B1 B0 T3 T2 T1 T0 IREF EN NBIAS VDD VSS
xvaractor TANKP TANKN VTUNE VARGATEP VARGATEN VDD VSS vco_varactor
xpair PAIRP PAIRN TAIL VBN PAIRGATEP PAIRGATEN VDD VSS vco_pair
xtail IREF EN_CORE T3_CORE T2_CORE T1_CORE T0_CORE TAIL VBN NBIAS MIRROR VDD VSS vco_tail
xbank BANKP1 BANKP2 BANKP3 BANKP4 BANKP5 BANKP6 BANKP7 BANKP8 BANKN1 BANKN2 BANKN3 BANKN4 BANKN5 BANKN6 BANKN7 BANKN8
+ B4 B3 B2 B1 B0 EN_CORE VOFF VON VDD VSS vco_bank
xinputs EN T3 T2 T1 T0 EN_CORE T3_CORE T2_CORE T1_CORE T0_CORE VSS vco_inputs

* fixed tank capacitance
* two mims across the tank, top plates on opposite nodes so that each node carries one bottom plate
xfixedp TANKP TANKN sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xfixedn TANKN TANKP sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6

* tank spine, a met5 rail 76 um wide a side from the coil terminals past each block's tap
* the lengths are those that layout/vco_core.py draws between tap pads
rspinep1 TANKP PAIRP sky130_fd_pr__res_generic_m5 w=76 l=28.09
rspinep2 PAIRP BANKP1 sky130_fd_pr__res_generic_m5 w=76 l=94.9
rspinep3 BANKP1 BANKP2 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinep4 BANKP2 BANKP3 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinep5 BANKP3 BANKP4 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinep6 BANKP4 BANKP5 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinep7 BANKP5 BANKP6 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinep8 BANKP6 BANKP7 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinep9 BANKP7 BANKP8 sky130_fd_pr__res_generic_m5 w=76 l=15.5
rspinen1 TANKN PAIRN sky130_fd_pr__res_generic_m5 w=76 l=28.09
rspinen2 PAIRN BANKN1 sky130_fd_pr__res_generic_m5 w=76 l=94.9
rspinen3 BANKN1 BANKN2 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinen4 BANKN2 BANKN3 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinen5 BANKN3 BANKN4 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinen6 BANKN4 BANKN5 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinen7 BANKN5 BANKN6 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinen8 BANKN6 BANKN7 sky130_fd_pr__res_generic_m5 w=76 l=19
rspinen9 BANKN7 BANKN8 sky130_fd_pr__res_generic_m5 w=76 l=15.5
.ends vco_core
