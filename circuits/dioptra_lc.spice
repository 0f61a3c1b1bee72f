.include vco_core.spice
.include vco_buffer.spice
.include coil.spice

.subckt dioptra_lc VDD VSS EN IREF VTUNE B4 B3 B2 B1 B0 T3 T2 T1 T0 OUTP OUTN
xcore TANKP TANKN VTUNE B4 B3 B2 B1 B0 T3 T2 T1 T0 IREF EN NBIAS VDD VSS vco_core
xcoil TANKP TANKN VSS coil
xbufferp TANKP OUTP NBIAS EN VDD VSS vco_buffer
xbuffern TANKN OUTN NBIAS EN VDD VSS vco_buffer
xwiring TANKP TANKN NBIAS VSS dioptra_lc_wiring
.ends dioptra_lc

* the macro's own wiring, shared with the benches that take the macro apart
.subckt dioptra_lc_wiring TANKP TANKN NBIAS VSS
* coil leads and buffer taps, about 150 um of m5 each side: wire load estimate
cwire_p TANKP VSS 15f
cwire_n TANKN VSS 15f
* NBIAS run to the buffers: wire load estimate
cwire_bias NBIAS VSS 10f
.ends dioptra_lc_wiring
