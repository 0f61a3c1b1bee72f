* the macro taken apart at the core's tank ports, which the sense sources measure
xcore corep coren vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 iref en nbias vdd 0 vco_core
vsensep corep tankp 0
vsensen coren tankn 0
xcoil coilp coiln 0 coil
xbufferp tankp outp nbias en vdd 0 vco_buffer
xbuffern tankn outn nbias en vdd 0 vco_buffer
xwiring tankp tankn coilp coiln nbias 0 dioptra_lc_wiring

* unit differential test current into the tank
iinject tankn tankp dc 0 ac 1

* probes of the tail node, the reference pin and the pair's gate bias
iprobe 0 xcore.tail dc 0 ac 0
iprobe_reference 0 iref dc 0 ac 0
iprobe_bias 0 xcore.vbn dc 0 ac 0

* mean gate voltage of the nmos pair, which the bias pushing moves as VBN does
* The gate resistors' noise reaches it but not VBN, and only its common part moves the frequency
* to first order: a differential offset of the gates moves it by its square.
epair_half pair_half 0 xcore.pairgatep 0 0.5
epair_mean pair_mean pair_half xcore.pairgaten 0 0.5

* mean gate-to-channel voltage of the two varactors
* It moves the frequency exactly as VTUNE does with the opposite sign, so its noise times Kvco is FM.
egate_half gate_half 0 xcore.vargatep vtune 0.5
egate_mean gate_mean gate_half xcore.vargaten vtune 0.5

* differential kick of 1 pC, so that the tank starts near its final amplitude
ikick tankn tankp pulse(0 10m 0.2n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
let reference = @iref[dc]
let tuning = @vtune[dc]

* carrier: amplitude and frequency in steady state
save v(tankp) v(tankn) v(xcore.vbn)
tran 2p 30n 0 10p
let vtank = v(tankp) - v(tankn)
wrdata pn_tran.txt vtank
destroy all

* pushing by the reference current, by the pair's gate bias VBN, and tuning gain
* These runs step at up to 20 ps: their slopes match those at 10 ps within 0.5%, in half the time.
* At slow_cold the bias still settles, and the pushing read at 30 ns is a third above that read at
* 100 ns, so the reference steps run for 60 ns, which reads about 10% above.
foreach microamps -10 10
  let current = reference + $microamps * 1e-6
  alter iref dc = $&current
  tran 2p 60n 0 20p
  let vtank = v(tankp) - v(tankn)
  wrdata pn_push_{$microamps}.txt vtank
  destroy all
end
alter iref dc = $&reference
foreach millivolts -50 50
  let volts = tuning + $millivolts * 1e-3
  alter vtune dc = $&volts
  tran 2p 30n 0 20p
  let vtank = v(tankp) - v(tankn)
  wrdata pn_tune_{$millivolts}.txt vtank
  destroy all
end
alter vtune dc = $&tuning
foreach microamps -5 5
  let current = $microamps * 1e-6
  alter iprobe_bias dc = $&current
  tran 2p 60n 0 20p
  let vtank = v(tankp) - v(tankn)
  let vbn = v(xcore.vbn)
  wrdata pn_bias_{$microamps}.txt vtank vbn
  destroy all
end
alter iprobe_bias dc = 0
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

* each device's noise at the tail node near 2 f0 and at low offsets, and at the varactors, at full bias
* The low-offset runs start at 100 Hz, below the mirror filter's pole, where the reference's gain
* to the tail is that of the pushing steps.
alter @iprobe[acmag] = 1
noise v(xcore.tail) iprobe lin 25 3.8g 6.2g 1
setplot noise1
wrdata pn_tail_2f0.txt all
destroy all
noise v(xcore.tail) iprobe dec 10 100 10meg 1
setplot noise1
wrdata pn_tail_low.txt all
destroy all
alter @iprobe[acmag] = 0
alter @iprobe_reference[acmag] = 1
noise v(xcore.tail) iprobe_reference dec 10 100 10meg
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata pn_reference_gain.txt inoise onoise
destroy all
alter @iprobe_reference[acmag] = 0
noise v(gate_mean) iinject dec 10 100k 10meg 1
setplot noise1
wrdata pn_gate_low.txt all
destroy all
alter @iprobe_bias[acmag] = 1
noise v(pair_mean) iprobe_bias dec 10 100k 10meg 1
setplot noise1
wrdata pn_bias_low.txt all
destroy all
alter @iprobe_bias[acmag] = 0

* the core's bias scaled through the reference, to find where its conductance cancels the tank's
foreach permille 1000 700 500 350 250 180
  let current = reference * $permille / 1000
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
end
alter iref dc = $&reference
.endc
