* dioptra-lc whole macro at mid codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/dioptra_lc.spice
.include divider_load.spice

.param bank=16 tail=8 tune=0.9 enable=1
.include harness.spice

xdut vdd 0 en iref vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 outp outn dioptra_lc

* differential kick of 1 pC, so that the tank starts near its final amplitude
ikick xdut.tankn xdut.tankp pulse(0 10m 0.2n 20p 20p 100p)

.save v(xdut.tankp) v(xdut.tankn) v(xdividerp.input) v(xdividern.input) v(outp) v(outn) v(ndivp) v(ndivn) i(vsupply)
.save v(xdut.xcore.pairp) v(xdut.xcore.pairn) v(xdut.xcore.tail)
.control
tran 2p 30n 0 10p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let vdivp = v(xdividerp.input)
let vdivn = v(xdividern.input)
let outp = v(outp)
let outn = v(outn)
let ndivp = v(ndivp)
let ndivn = v(ndivn)
let isupply = i(vsupply)
let pairp = v(xdut.xcore.pairp)
let pairn = v(xdut.xcore.pairn)
let tail = v(xdut.xcore.tail)
set wr_singlescale
set wr_vecnames
wrdata whole.txt vtank vdivp vdivn outp outn ndivp ndivn isupply pairp pairn tail
.endc
.end
