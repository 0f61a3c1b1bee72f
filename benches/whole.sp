* dioptra-lc whole macro at mid codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/dioptra_lc.spice
.include divider_load.spice

* supplies, the divider on its own
vsupply vdd 0 {vdd}
vdivider vddd 0 {vdd}

* 200 uA reference with its source's output resistance, counted in the macro's supply
iref vdd iref 200u
rref vdd iref 1meg

* mid codes B = 16, T = 8 through the drivers' output resistance
venable en_drive 0 {vdd}
vb4 b4_drive 0 {vdd}
vb3 b3_drive 0 0
vb2 b2_drive 0 0
vb1 b1_drive 0 0
vb0 b0_drive 0 0
vt3 t3_drive 0 {vdd}
vt2 t2_drive 0 0
vt1 t1_drive 0 0
vt0 t0_drive 0 0
renable en_drive en 1k
rb4 b4_drive b4 1k
rb3 b3_drive b3 1k
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k
rt3 t3_drive t3 1k
rt2 t2_drive t2 1k
rt1 t1_drive t1 1k
rt0 t0_drive t0 1k

* loop filter holding mid-tune
vtune tune_drive 0 0.9
rtune tune_drive vtune 1k
ctune vtune 0 10p

xdut vdd 0 en iref vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 outp outn dioptra_lc
xdividerp outp ndivp vddd 0 divider_load
xdividern outn ndivn vddd 0 divider_load

* differential kick of 100 fC, so the core starts at once
ikick xdut.tankn xdut.tankp pulse(0 1m 0.2n 20p 20p 100p)

.save v(xdut.tankp) v(xdut.tankn) v(xdividerp.input) v(xdividern.input) v(outp) v(outn) v(ndivp) v(ndivn) i(vsupply)
.control
tran 2p 40n 0 4p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let vdivp = v(xdividerp.input)
let vdivn = v(xdividern.input)
let outp = v(outp)
let outn = v(outn)
let ndivp = v(ndivp)
let ndivn = v(ndivn)
let isupply = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata whole.txt vtank vdivp vdivn outp outn ndivp ndivn isupply
.endc
.end
