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

* test currents through each tank spine, from its far tap to the core's port, and through a coil lead
ispinep xcore.bankp8 corep dc 0 ac 0
ispinen xcore.bankn8 coren dc 0 ac 0
ilead coilp tankp dc 0 ac 0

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
set keep_goff = "$&gcore_off"

* series resistance of the spines and a coil lead, from 1 A at 1 kHz, where no capacitor conducts
alter venable dc = $&supply
alter @iinject[acmag] = 0
alter @ispinep[acmag] = 1
alter @ispinen[acmag] = 1
alter @ilead[acmag] = 1
ac lin 1 1k 1k
let spine_p = mag(v(xcore.bankp8) - v(corep))
let spine_n = mag(v(xcore.bankn8) - v(coren))
let lead = mag(v(coilp) - v(tankp))
set keep_spine_p = "$&spine_p"
set keep_spine_n = "$&spine_n"
set keep_lead = "$&lead"

* figures, from the values kept across the analyses
let gneg = $keep_goff - $keep_gcore
let gtank = $keep_gload + $keep_goff
let gm_ratio = gneg / gtank
let gneg_ms = gneg * 1e3
let gtank_ms = gtank * 1e3
let fres_ghz = $keep_fres / 1e9
let tail_vds = $keep_tail
let nmos_vds = $keep_nmos
let vbn = $keep_vbn
let spine_p_ohm = $keep_spine_p
let spine_n_ohm = $keep_spine_n
let lead_ohm = $keep_lead
let tank_series_ohm = lead_ohm + max(spine_p_ohm, spine_n_ohm)
print gm_ratio gneg_ms gtank_ms fres_ghz tail_vds nmos_vds vbn spine_p_ohm spine_n_ohm lead_ohm tank_series_ohm
.endc
.end
