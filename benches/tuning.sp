* dioptra-lc tuning range over every bank code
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

* codes through the drivers' output resistance, T = 8; the sweep sets B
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

* loop filter; the sweep sets the tune voltage
vtune tune_drive 0 0.9
rtune tune_drive vtune 1k
ctune vtune 0 10p

xdut vdd 0 en iref vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 outp outn dioptra_lc
xdividerp outp ndivp vddd 0 divider_load
xdividern outn ndivn vddd 0 divider_load

* differential kick of 100 fC, so the core starts at once
ikick xdut.tankn xdut.tankp pulse(0 1m 0.2n 20p 20p 100p)

.save v(xdut.tankp) v(xdut.tankn)
.control
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]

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
    tran 2p 12n 0 4p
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
foreach millivolts 300 600 750 900 1050 1200 1500
  let volts = $millivolts / 1000
  alter vtune dc = $&volts
  tran 2p 12n 0 4p
  let vtank = v(xdut.tankp) - v(xdut.tankn)
  wrdata tune_mid_{$millivolts}.txt vtank
  destroy all
end
.endc
.end
