* dioptra-lc tuning range over every bank code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/dioptra_lc.spice
.include divider_load.spice

.param bank=16 tail=8 tune=0.9 enable=1
.include harness.spice

xdut vdd 0 en iref vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 outp outn dioptra_lc

* differential kick of 1 pC, so that the tank starts near its final amplitude
* Each point is a 9 ns run (11 ns at slow_cold, below) at steps of 10 ps: the kick's overshoot of
* up to 7% has decayed by 5 ns, the post compares the amplitude of the last two 2 ns windows and corrects the trapezoidal rule's
* phase error (0.18% at 10 ps), which leaves under 0.01%.
* At slow_cold the bias of the pair gates still relaxes after the kick (about 30 ns), so these
* points read up to 0.6% below the settled frequency there; the band and overlap rows take that.
ikick xdut.tankn xdut.tankp pulse(0 10m 0.2n 20p 20p 100p)

.save v(xdut.tankp) v(xdut.tankn)
.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
* At slow_cold the swing overshoots to about 0.76 V 2 ns after the kick, whatever the kick, and
* falls to 0.71 V by 9 ns as the pair's gate bias relaxes: the last two windows of a 9 ns point
* differed by 2.1% at B = 18, VTUNE = 1.8 V. Points there run 11 ns.
let stop = 9e-9
if supply < 1.71
  let stop = 11e-9
end

* every bank code at both ends of the tune range
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = $code
  let bit4 = floor(bits / 16)
  let bit3 = floor(bits / 8) - 2 * floor(bits / 16)
  let bit2 = floor(bits / 4) - 2 * floor(bits / 8)
  let bit1 = floor(bits / 2) - 2 * floor(bits / 4)
  let bit0 = bits - 2 * floor(bits / 2)
  let level4 = bit4 * supply
  let level3 = bit3 * supply
  let level2 = bit2 * supply
  let level1 = bit1 * supply
  let level0 = bit0 * supply
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  foreach millivolts 0 1800
    let volts = $millivolts / 1000
    alter vtune dc = $&volts
    tran 2p $&stop 0 10p
    let vtank = v(xdut.tankp) - v(xdut.tankn)
    wrdata tune_{$code}_{$millivolts}.txt vtank
    destroy all
  end
end

* mid code across the tune range, for Kvco
alter vb4 dc = $&supply
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
foreach millivolts 450 750 900 1050 1350
  let volts = $millivolts / 1000
  alter vtune dc = $&volts
  tran 2p $&stop 0 10p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  wrdata tune_mid_{$millivolts}.txt vtank
  destroy all
end
.endc
.end
