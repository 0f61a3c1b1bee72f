dioptra-lc bank: differential capacitance and loss against code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../circuits/vco_bank.spice

* tank common mode of the pair at each supply
.param vcm = {vdd < 1.71 ? 0.6 : vdd < 1.89 ? 1.0 : 1.05}

vsupply vdd 0 {vdd}

* differential drive, 1 V in ac and 0.3 V peak a side in transient
vtankp tankp 0 dc {vcm} ac 0.5 sin({vcm} 0.3 2.44g 0 0 0)
vtankn tankn 0 dc {vcm} ac 0.5 180 sin({vcm} 0.3 2.44g 0 0 180)

* bit drivers
vbit0 drive0 0 0
vbit1 drive1 0 0
vbit2 drive2 0 0
vbit3 drive3 0 0
vbit4 drive4 0 0
rbit0 drive0 b0 1k
rbit1 drive1 b1 1k
rbit2 drive2 b2 1k
rbit3 drive3 b3 1k
rbit4 drive4 b4 1k

* every spine tap of the bank on the driven tank
ven en 0 {vdd}
xbank tankp tankp tankp tankp tankp tankp tankp tankp tankn tankn tankn tankn tankn tankn tankn tankn b4 b3 b2 b1 b0 en voff von vdd 0 vco_bank

.options noinit

.control
set frequency = 2.44e9

op
let supply = v(vdd)
set supply = "$&supply"

* results live in a plot of their own, because every analysis opens a new one
setplot new
set results = $curplot
let c_ff = vector(32) * 0
let g_ms = vector(32) * 0

* code sweep
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level0 = ($code - 2 * floor($code / 2)) * $supply
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * $supply
  let level3 = (floor($code / 8) - 2 * floor($code / 16)) * $supply
  let level4 = floor($code / 16) * $supply
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  alter vbit3 dc = $&level3
  alter vbit4 dc = $&level4
  ac lin 1 $frequency $frequency
  let admittance = (i(vtankn) - i(vtankp)) / 2
  let {$results}.c_ff[$code] = imag(admittance) / (2 * pi * $frequency) * 1e15
  let {$results}.g_ms[$code] = real(admittance) * 1e3
end

* per-code figures
setplot $results
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = c_ff[$code]
  echo "c_ff_code$code = $&value"
  let value = g_ms[$code]
  echo "g_ms_code$code = $&value"
end

* steps against the mean lsb
let steps = c_ff[1,31] - c_ff[0,30]
let lsb = (c_ff[31] - c_ff[0]) / 31
let largest = vecmax(steps)
let smallest = vecmin(steps)
let worst = vecmax(abs(steps / lsb - 1))
echo "lsb_ff = $&lsb"
echo "largest_step_ff = $&largest"
echo "smallest_step_ff = $&smallest"
echo "worst_step_error_lsb = $&worst"
let value = c_ff[0]
echo "off_residue_ff = $&value"
let value = c_ff[31] - c_ff[0]
echo "range_ff = $&value"

* swing with cell 0 on and the bit 1 cells off
alter vbit0 dc = $supply
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = 0
tran 2p 4n
meas tran on_low min v(xbank.xbit0_0.bottomp) from=1n to=4n
meas tran on_high max v(xbank.xbit0_0.bottomp) from=1n to=4n
meas tran off_low_p min v(xbank.xbit1_0.bottomp) from=1n to=4n
meas tran off_low_n min v(xbank.xbit1_0.bottomn) from=1n to=4n
meas tran off_high max v(xbank.xbit1_0.bottomp) from=1n to=4n
let value = -on_low
echo "on_forward_max_v = $&value"
echo "on_bottom_max_v = $&on_high"
let value = min(off_low_p, off_low_n)
echo "off_reverse_min_v = $&value"
echo "off_bottom_max_v = $&off_high"
.endc

.end
