.subckt vco_inputs EN T3 T2 T1 T0 EN_CORE T3_CORE T2_CORE T1_CORE T0_CORE VSS

* enable
* About 0.6 fF from the pair's MIM edge and the spine put 3.6 mV of f0 on EN through the 1 kohm
* driver at fast_hot. 1.6 pF at cap low holds the core's side within 0.2 mV, and the resistor keeps
* that off the pin, where the buffers' enable gates sit.
xrenable EN EN_CORE VSS sky130_fd_pr__res_high_po w=1.41 l=8
xcenable VSS EN_CORE sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* trim code
* The trim switches' channels pass 0.6 mV of the ripple on IREF and the gate lines to each line.
* 0.26 pF at cap low holds it under 0.1 mV, with a time constant under 1 ns.
xrtrim3 T3 T3_CORE VSS sky130_fd_pr__res_high_po w=1.41 l=8
xctrim3 VSS T3_CORE sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrtrim2 T2 T2_CORE VSS sky130_fd_pr__res_high_po w=1.41 l=8
xctrim2 VSS T2_CORE sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrtrim1 T1 T1_CORE VSS sky130_fd_pr__res_high_po w=1.41 l=8
xctrim1 VSS T1_CORE sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrtrim0 T0 T0_CORE VSS sky130_fd_pr__res_high_po w=1.41 l=8
xctrim0 VSS T0_CORE sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends vco_inputs
