coil pi-model, differential inductance and Q at 2.44 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/coil.spice

vp tankp 0 dc 0 ac 0.5
vn tankn 0 dc 0 ac 0.5 180
xcoil tankp tankn 0 coil

.control
ac lin 1 2.44e9 2.44e9
let z = (v(tankp) - v(tankn)) / ((i(vn) - i(vp)) / 2)
let l_nh = imag(z) / (2 * pi * 2.44e9) * 1e9
let q = imag(z) / real(z)
print l_nh
print q

ac dec 100 1e9 100e9
let reactance = imag((v(tankp) - v(tankn)) / ((i(vn) - i(vp)) / 2))
let below = reactance gt 0
let upper = mean(below) * length(below)
let lower = upper - 1
let hertz = real(frequency)
let srf_ghz = (hertz[lower] + (hertz[upper] - hertz[lower]) * reactance[lower] / (reactance[lower] - reactance[upper])) / 1e9
print srf_ghz
.endc

.end
