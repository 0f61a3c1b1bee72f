* dioptra-lc start-up from an enable edge with a 1 mV imbalance, mid codes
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
venable en_drive 0 pulse(0 {vdd} 5n 100p 100p 1 2)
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

* 1 mV differential imbalance: 2.1 fC into the 2.1 pF tank, timed by the deck
ikick xdut.tankn xdut.tankp pulse(0 21.3u 1 10p 10p 90p 1 1)

.save v(xdut.tankp) v(xdut.tankn) i(vsupply)
.control
set wr_singlescale
set wr_vecnames

* bias alone: when the supply current first reaches 90% of its settled value
tran 20p 100n 0 100p
let isupply = abs(i(vsupply))
meas tran isettled avg isupply from=90n to=100n
let late = isupply ge (0.9 * isettled)
let after = time ge 5.1n
let candidates = time + 1 * (1 - late * after)
let tkick = vecmin(candidates)
set keep_kick = "$&tkick"
echo kick delivered at $keep_kick s
destroy all

* the same edge, with the kick when the tail has its current
alter @ikick[pulse] = [ 0 21.3u $keep_kick 10p 10p 90p 1 1 ]
tran 4p 250n 0 5p
let vtank = v(xdut.tankp) - v(xdut.tankn)
wrdata startup.txt vtank
.endc
.end
