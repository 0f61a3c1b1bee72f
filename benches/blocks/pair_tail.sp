* vco_pair and vco_tail together, biased and probed for negative conductance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../circuits/vco_pair.spice
.include ../../circuits/vco_tail.spice

* supplies and reference
* The reference has its own supply, so idd_ma is the blocks' own current.
vdd VDD 0 {vdd}
vss VSS 0 0
vref REFSUPPLY 0 {vdd}
iref REFSUPPLY IREF 200u

* enable and tail code, T = 8
ven EN 0 {vdd}
vt3 T3 0 {vdd}
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0

* the pair and its tail, with a probe in the tail
xpair TANKP TANKN PAIRTAIL VBN GATEP GATEN VDD VSS vco_pair
vtail PAIRTAIL TAIL 0
xtail IREF EN T3 T2 T1 T0 TAIL VBN NBIAS MIRROR VDD VSS vco_tail

* differential probe in place of the coil: holds the tank's differential dc at zero
vdiff TANKP TANKN dc 0 ac 1

* buffer sinks on NBIAS, 8 units each side, drains at the follower output
vbuf BUFOUT 0 0.5
xsinkp BUFOUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsinkn BUFOUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=0.58 as=1.16 pd=4.29 ps=8.58

.control
op
let supply = v(vdd)
set supply = $&supply
let itail_ma = i(vtail)*1e3
let vtail = v(tail)
let tail_vdsat = @m.xtail.xfixed.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = vtail - tail_vdsat
let nmos_vds = v(tankp) - v(tail)
let nmos_vdsat = @m.xpair.xnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tank_dc = v(tankp)
let vbn = v(vbn)
let nbias = v(nbias)
let sink_ua = -i(vbuf)*1e6/2
let idd_ma = -i(vdd)*1e3
let iref_pin = v(iref)
print itail_ma vtail tail_vdsat tail_margin nmos_vds nmos_vdsat tank_dc vbn nbias sink_ua idd_ma iref_pin

ac lin 1 2.44e9 2.44e9
let y = -i(vdiff)
let gneg_ms = -real(y)*1e3
let cpair_ff = imag(y)/(2*pi*2.44e9)*1e15
let gm_ratio = gneg_ms/4.9
print gneg_ms cpair_ff gm_ratio

* tail current against code and enable
alter vt3 dc = 0
op
let itail_t0_ma = i(vtail)*1e3
print itail_t0_ma
alter vt3 dc = $supply
alter vt2 dc = $supply
alter vt1 dc = $supply
alter vt0 dc = $supply
op
let itail_t15_ma = i(vtail)*1e3
let vtail_t15 = v(tail)
let tail_margin_t15 = v(tail) - @m.xtail.xfixed.msky130_fd_pr__nfet_01v8[vdsat]
print itail_t15_ma vtail_t15 tail_margin_t15
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
op
let itail_t8_ma = i(vtail)*1e3
print itail_t8_ma
alter ven dc = 0
op
let itail_off_ua = i(vtail)*1e6
let vbn_off = v(vbn)
let nbias_off = v(nbias)
let iref_off = v(iref)
let idd_off_ua = -i(vdd)*1e6
print itail_off_ua vbn_off nbias_off iref_off idd_off_ua
.endc
.end
