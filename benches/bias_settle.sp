* dioptra-lc bias network alone: tail current and filtered mirror line after an enable edge and a tail code step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/vco_tail.spice

* supply, and the reference with its source's output resistance
vsupply vdd 0 {vdd}
iref vdd iref 200u
rref vdd iref 1meg

* enable and tail code through the drivers' output resistance, T = 8 stepping to 7 at 25 us
venable en_drive 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
vt3 t3_drive 0 dc {vdd} pwl(0 {vdd} 25u {vdd} 25.0001u 0)
vt2 t2_drive 0 dc 0 pwl(0 0 25u 0 25.0001u {vdd})
vt1 t1_drive 0 dc 0 pwl(0 0 25u 0 25.0001u {vdd})
vt0 t0_drive 0 dc 0 pwl(0 0 25u 0 25.0001u {vdd})
renable en_drive en 1k
rt3 t3_drive t3 1k
rt2 t2_drive t2 1k
rt1 t1_drive t1 1k
rt0 t0_drive t0 1k

xtail iref en t3 t2 t1 t0 tail vbn nbias mirror vdd 0 vco_tail

* the tail held near its oscillating level, where the mirror is saturated at every corner
vtail tail 0 0.3

* the pair's gate network on VBN: 7 kohm and a 1.2 pF coupling capacitor to each tank node
vtank tank 0 {0.5 * vdd}
xrp gatep vbn 0 sky130_fd_pr__res_high_po w=0.35 l=6
xrn gaten vbn 0 sky130_fd_pr__res_high_po w=0.35 l=6
xcp gatep tank sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcn gaten tank sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* the buffers' sinks on NBIAS, seven units each
vbuffer buffer 0 0.5
xsinkp buffer nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=14 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsinkn buffer nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=14 ad=0.58 as=1.16 pd=4.29 ps=8.58

* gear integration: the trapezoidal rule rings on the tail at the long steps of the microsecond part
.option method=gear
.save i(vtail) v(mirror) v(iref) v(vbn) v(xtail.bypass)
.control
set wr_singlescale
set wr_vecnames

* operating points with EN high at both codes, the references of the settling
let supply = @vsupply[dc]
op
let itail = -i(vtail)
let line = v(mirror)
wrdata bias_op_8.txt itail line
destroy all
alter vt3 dc = 0
alter vt2 dc = $&supply
alter vt1 dc = $&supply
alter vt0 dc = $&supply
op
let itail = -i(vtail)
let line = v(mirror)
wrdata bias_op_7.txt itail line
destroy all
alter vt3 dc = $&supply
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0

* the enable edge and the code step
* Steps of up to 20 ns follow the line's microsecond relaxation; the edges are breakpoints.
tran 1n 45u 0 20n
let itail = -i(vtail)
let line = v(mirror)
let bypass = v(xtail.bypass)
wrdata bias_settle.txt itail line bypass
.endc
.end
