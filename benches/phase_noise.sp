* dioptra-lc phase noise at mid codes, a Leeson estimate from transient, AC and .noise runs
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

* unit differential test current into the tank, and a probe of the tail for .noise only
iinject tankn tankp dc 0 ac 1
iprobe 0 xcore.tail dc 0 ac 0

* differential kick of 1 pC, so that the tank starts near its final amplitude
ikick tankn tankp pulse(0 10m 0.2n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]

* carrier: amplitude and frequency in steady state
save v(tankp) v(tankn)
tran 2p 30n 0 10p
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
