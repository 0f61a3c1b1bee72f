* vco_core with the coil model: small-signal tuning range of the drawn core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/dioptra_lc.spice
.include divider_load.spice

.param bank=0 tail=8 tune=0 enable=1
.include harness.spice

* the core alone with its coil and leads; the divider stages of the harness have no buffer here
xcore tankp tankn vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 iref en nbias vdd 0 vco_core
xwiring tankp tankn coilp coiln nbias 0 dioptra_lc_wiring
xcoil coilp coiln 0 coil
routp outp 0 1meg
routn outn 0 1meg

* unit differential test current into the tank
iinject tankn tankp dc 0 ac 1

.control
* resonance where the tank's susceptance crosses zero, at both ends of the band
let supply = @vsupply[dc]
ac lin 201 1.8g 3.2g
let susceptance = imag(1 / (v(tankp) - v(tankn)))
meas ac f_top when susceptance=0
set keep_top = "$&f_top"
alter vb4 dc = $&supply
alter vb3 dc = $&supply
alter vb2 dc = $&supply
alter vb1 dc = $&supply
alter vb0 dc = $&supply
alter vtune dc = 1.8
ac lin 201 1.8g 3.2g
let susceptance = imag(1 / (v(tankp) - v(tankn)))
meas ac f_bottom when susceptance=0
let f_high_ghz = $keep_top / 1e9
let f_low_ghz = f_bottom / 1e9
let f_range_pct = 200 * (f_high_ghz - f_low_ghz) / (f_high_ghz + f_low_ghz)
print f_high_ghz f_low_ghz f_range_pct
.endc
.end
