* dioptra-lc phase noise at mid codes, a Leeson estimate from transient, AC and .noise runs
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

* the macro taken apart at the core's tank ports, which the sense sources measure
xcore corep coren vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 iref en nbias vdd 0 vco_core
vsensep corep tankp 0
vsensen coren tankn 0
xcoil tankp tankn 0 coil
xbufferp tankp outp nbias en vdd 0 vco_buffer
xbuffern tankn outn nbias en vdd 0 vco_buffer
xwiring tankp tankn nbias 0 dioptra_lc_wiring
xdividerp outp ndivp vddd 0 divider_load
xdividern outn ndivn vddd 0 divider_load

* unit differential test current into the tank, and a probe of the tail for .noise only
iinject tankn tankp dc 0 ac 1
iprobe 0 xcore.tail dc 0 ac 0

* differential kick of 100 fC, so the core starts at once
ikick tankn tankp pulse(0 1m 0.2n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]

* carrier: amplitude and frequency in steady state
save v(tankp) v(tankn)
tran 2p 40n 0 4p
let vtank = v(tankp) - v(tankn)
wrdata pn_tran.txt vtank
destroy all
save all

* loaded tank with the core on, then its passive loss with the pair cut
ac lin 241 1.9g 3.1g
let vdiff = v(tankp) - v(tankn)
let ycore = (i(vsensen) - i(vsensep)) / 2 / vdiff
let yload = 1 / vdiff - ycore
let gload = real(yload)
let bload = imag(yload)
let bcore = imag(ycore)
wrdata pn_ac_on.txt gload bload bcore
destroy all
alter venable dc = 0
ac lin 241 1.9g 3.1g
let vdiff = v(tankp) - v(tankn)
let goff = real((i(vsensen) - i(vsensep)) / 2 / vdiff)
wrdata pn_ac_off.txt goff
destroy all
alter venable dc = $&supply

* the core's bias scaled through the reference, to find where its conductance cancels the tank's
foreach permille 1000 700 500 350 250 180
  let current = 200e-6 * $permille / 1000
  alter iref dc = $&current
  ac lin 241 1.9g 3.1g
  let gnet = real(1 / (v(tankp) - v(tankn)))
  wrdata pn_net_{$permille}.txt gnet
  destroy all
  noise v(tankp, tankn) iinject dec 10 1k 10g
  setplot noise1
  let inoise = inoise_spectrum
  wrdata pn_diff_{$permille}.txt inoise
  destroy all
  alter @iprobe[acmag] = 1
  noise v(xcore.tail) iprobe dec 10 1k 10g
  setplot noise1
  let inoise = inoise_spectrum
  wrdata pn_tail_{$permille}.txt inoise
  destroy all
  alter @iprobe[acmag] = 0
end
.endc
.end
