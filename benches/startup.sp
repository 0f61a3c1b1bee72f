* dioptra-lc start-up from a first enable edge and from a re-enable, each with a 1 mV imbalance, mid codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/dioptra_lc.spice
.include divider_load.spice

.param bank=16 tail=8 tune=0.9 enable=0
.include harness.spice

xdut vdd 0 en iref vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 outp outn dioptra_lc

* 1 mV differential imbalance after each enable edge: 2.1 fC into the 2.1 pF tank, timed by the deck
ikickfirst xdut.tankn xdut.tankp pulse(0 21.3u 1 10p 10p 90p 1 1)
ikickagain xdut.tankn xdut.tankp pulse(0 21.3u 1 10p 10p 90p 1 1)

.save v(xdut.tankp) v(xdut.tankn) i(vsupply)
.save v(xdut.xcore.vbn) v(xdut.nbias) v(xdut.xbufferp.bias) v(xdut.xcore.pairgatep) v(xdut.xcore.vargatep)
.save v(xdut.xcore.voff) v(xdut.xcore.von) v(xdividerp.input) v(xdut.xcore.tail) v(xdut.xcore.mirror)
.control
set wr_singlescale
set wr_vecnames

* the filtered mirror line's operating point with EN high, which the line must hold once the
* start-up bypass has opened, about 80 to 110 ns after each edge
let high = @vsupply[dc]
alter venable dc = $&high
op
let line = v(xdut.xcore.mirror)
wrdata startup_op.txt line
destroy all
alter venable dc = 0

* a first edge at 5 ns from a long disable, then EN low for 30 ns and a second edge at 145 ns
alter @venable[pwl] = [ 0 0 5n 0 5.1n $&high 115n $&high 115.1n 0 145n 0 145.1n $&high ]

* bias alone: when the supply current reaches 90% of its settled value after each edge
tran 20p 200n 0 100p
let isupply = abs(i(vsupply))
meas tran isettled avg isupply from=100n to=110n
let late = isupply ge (0.9 * isettled)
let first = vecmin(time + 1 * (1 - late * (time ge 5.1n)))
let again = vecmin(time + 1 * (1 - late * (time ge 145.1n)))
set keep_first = "$&first"
set keep_again = "$&again"
echo kicks delivered at $keep_first s and $keep_again s
destroy all

* the same edges, with the kicks when the tail has its current
alter @ikickfirst[pulse] = [ 0 21.3u $keep_first 10p 10p 90p 1 1 ]
alter @ikickagain[pulse] = [ 0 21.3u $keep_again 10p 10p 90p 1 1 ]
tran 8p 275n 0 8p
let vtank = v(xdut.tankp) - v(xdut.tankn)
let vcommon = (v(xdut.tankp) + v(xdut.tankn)) / 2
let vbn = v(xdut.xcore.vbn)
let nbias = v(xdut.nbias)
let buffer_bias = v(xdut.xbufferp.bias)
let pair_gate = v(xdut.xcore.pairgatep)
let varactor_gate = v(xdut.xcore.vargatep)
let bank_off = v(xdut.xcore.voff)
let bank_on = v(xdut.xcore.von)
let divider_input = v(xdividerp.input)
let tail = v(xdut.xcore.tail)
let mirror = v(xdut.xcore.mirror)
wrdata startup.txt vtank vcommon vbn nbias buffer_bias pair_gate varactor_gate bank_off bank_on divider_input tail mirror
.endc
.end
