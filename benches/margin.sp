* dioptra-lc start-up margin: small-signal admittance of core and tank at mid codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/dioptra_lc.spice
.include divider_load.spice

.param bank=16 tail=8 tune=0.9 enable=1
.include harness.spice

* the macro taken apart at the core's tank ports, which the sense sources measure
xcore corep coren vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 iref en nbias vdd 0 vco_core
vsensep corep tankp 0
vsensen coren tankn 0
xcoil coilp coiln 0 coil
xbufferp tankp outp nbias en vdd 0 vco_buffer
xbuffern tankn outn nbias en vdd 0 vco_buffer
xwiring tankp tankn coilp coiln nbias 0 dioptra_lc_wiring

* unit differential test current into the tank
iinject tankn tankp dc 0 ac 1

.control
let supply = @vsupply[dc]

* core on
op
let tail_vds = v(xcore.tail)
let nmos_vds = v(corep) - v(xcore.tail)
let vbn = v(xcore.vbn)
set keep_tail = "$&tail_vds"
set keep_nmos = "$&nmos_vds"
set keep_vbn = "$&vbn"
ac lin 101 1.9g 3.1g
let vdiff = v(tankp) - v(tankn)
let ytotal = 1 / vdiff
let ycore = (i(vsensen) - i(vsensep)) / 2 / vdiff
let gtotal = real(ytotal)
let btotal = imag(ytotal)
let gcore = real(ycore)
let gload = real(ytotal - ycore)
meas ac fres when btotal=0
meas ac gcore_on find gcore at=fres
meas ac gload_on find gload at=fres
set keep_fres = "$&fres"
set keep_gcore = "$&gcore_on"
set keep_gload = "$&gload_on"

* core off: the pair's devices cut, so the core shows only its passive loss
alter venable dc = 0
ac lin 101 1.9g 3.1g
let vdiff = v(tankp) - v(tankn)
let ycore = (i(vsensen) - i(vsensep)) / 2 / vdiff
let gcore = real(ycore)
meas ac gcore_off find gcore at=$keep_fres

* figures, from the values kept across the analyses
let gneg = gcore_off - $keep_gcore
let gtank = $keep_gload + gcore_off
let gm_ratio = gneg / gtank
let gneg_ms = gneg * 1e3
let gtank_ms = gtank * 1e3
let fres_ghz = $keep_fres / 1e9
let tail_vds = $keep_tail
let nmos_vds = $keep_nmos
let vbn = $keep_vbn
print gm_ratio gneg_ms gtank_ms fres_ghz tail_vds nmos_vds vbn
.endc
.end
