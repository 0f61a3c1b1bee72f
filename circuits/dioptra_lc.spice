.include vco_core.spice
.include vco_buffer.spice
.include coil.spice

.subckt dioptra_lc VDD VSS EN IREF VTUNE B4 B3 B2 B1 B0 T3 T2 T1 T0 OUTP OUTN
xcore TANKP TANKN VTUNE B4 B3 B2 B1 B0 T3 T2 T1 T0 IREF EN NBIAS VDD VSS vco_core
xcoil COILP COILN VSS coil
xbufferp TANKP OUTP NBIAS EN VDD VSS vco_buffer
xbuffern TANKN OUTN NBIAS EN VDD VSS vco_buffer
xwiring TANKP TANKN COILP COILN NBIAS VSS dioptra_lc_wiring
.ends dioptra_lc

* the macro's own wiring, shared with the benches that take the macro apart
.subckt dioptra_lc_wiring TANKP TANKN COILP COILN NBIAS VSS

* coil leads from the core's tank pads, 60 um of met5 at 30 um a side
* length scaled by the coil's skin factor of 1.37 at 2.44 GHz; about 0.075 ohm each at tt
rleadp TANKP COILP sky130_fd_pr__res_generic_m5 w=30 l=82.2
rleadn TANKN COILN sky130_fd_pr__res_generic_m5 w=30 l=82.2

* coil leads and buffer taps: wire load estimate
cwire_p TANKP VSS 15f
cwire_n TANKN VSS 15f
* NBIAS run to the buffers: wire load estimate
cwire_bias NBIAS VSS 10f
.ends dioptra_lc_wiring
