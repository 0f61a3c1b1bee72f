* dioptra-lc phase noise at mid codes, a Leeson estimate with FM terms from transient, AC and .noise runs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/dioptra_lc.spice
.include divider_load.spice

.param bank=16 tail=8 tune=0.9 enable=1
.include harness.spice
.include phase_noise_macro.spice
.end
