* dioptra-lc supply current with EN low, mid codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/dioptra_lc.spice
.include divider_load.spice

.param bank=16 tail=8 tune=0.9 enable=0
.include harness.spice

xdut vdd 0 en iref vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 outp outn dioptra_lc

.save i(vsupply) i(vreference)
.control
tran 100p 50n 0 100p
* vsupply feeds the reference through vreference, so its share comes off
let macro = -i(vsupply) - i(vreference)
meas tran idd avg macro from=30n to=50n
let idd_off_ua = idd * 1e6
print idd_off_ua
.endc
.end
