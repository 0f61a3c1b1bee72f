dioptra-lc varactor: differential capacitance against tune voltage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../circuits/vco_varactor.spice

* tank common mode of the pair at each supply
.param vcm = {vdd < 1.71 ? 0.6 : vdd < 1.89 ? 1.0 : 1.05}
.param frequency = 2.44g
.param amplitude = 0.25

vsupply vdd 0 {vdd}

* differential drive, 1 V in ac and 0.25 V peak a side in transient
vtankp tankp 0 dc {vcm} ac 0.5 sin({vcm} {amplitude} {frequency} 0 0 0)
vtankn tankn 0 dc {vcm} ac 0.5 180 sin({vcm} {amplitude} {frequency} 0 0 180)

* tune line from a loop filter
vtunedrive drive 0 0
rtune drive vtune 1k
ctune vtune 0 10p

xvaractor tankp tankn vtune gatep gaten vdd 0 vco_varactor

* fundamental of the differential current, in quadrature and in phase
bquadrature quadrature 0 v = {(i(vtankn) - i(vtankp)) / 2 * cos(2 * pi * frequency * time)}
binphase inphase 0 v = {(i(vtankn) - i(vtankp)) / 2 * sin(2 * pi * frequency * time)}

.options noinit

.control
set frequency = 2.44e9
set labels = ( vtune0p0 vtune0p1 vtune0p2 vtune0p3 vtune0p4 vtune0p5 vtune0p6 vtune0p7 vtune0p8 vtune0p9 vtune1p0 vtune1p1 vtune1p2 vtune1p3 vtune1p4 vtune1p5 vtune1p6 vtune1p7 vtune1p8 )

* results live in a plot of their own, because every analysis opens a new one
setplot new
set results = $curplot
let c_ff = vector(19) * 0
let g_ms = vector(19) * 0

* tune sweep
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let level = $step / 10
  alter vtunedrive dc = $&level
  ac lin 1 $frequency $frequency
  let admittance = (i(vtankn) - i(vtankp)) / 2
  let {$results}.c_ff[$step] = imag(admittance) / (2 * pi * $frequency) * 1e15
  let {$results}.g_ms[$step] = real(admittance) * 1e3
end

* per-step figures
setplot $results
let index = 0
foreach label $labels
  let value = c_ff[index]
  echo "c_ff_$label = $&value"
  let value = g_ms[index]
  echo "g_ms_$label = $&value"
  let index = index + 1
end

* range, midpoint and slope at mid-tune
let range = c_ff[18] - c_ff[0]
echo "range_ff = $&range"
let value = c_ff[9]
echo "c_mid_ff = $&value"
let value = vecmax(g_ms)
echo "g_max_ms = $&value"
let slope = (c_ff[2,18] - c_ff[0,16]) / 0.2
let peak = vecmax(slope)
let index = 0
let best = 0
while index < 17
  if slope[index] >= peak
    let best = index
  end
  let index = index + 1
end
let offset = 0
if best > 0
  if best < 16
    let offset = 0.5 * (slope[best - 1] - slope[best + 1]) / (slope[best - 1] - 2 * slope[best] + slope[best + 1])
  end
end
let midpoint = (best + 1 + offset) / 10
let ratio = slope[8] / peak
echo "slope_peak_ff_per_v = $&peak"
let value = slope[8]
echo "slope_mid_ff_per_v = $&value"
echo "midpoint_v = $&midpoint"
echo "slope_ratio = $&ratio"

* large-signal capacitance over the last four cycles
let levels = vector(3) * 0.9
let position = 0
foreach label vtune0p0 vtune0p9 vtune1p8
  let level = {$results}.levels[{$results}.position]
  let {$results}.position = {$results}.position + 1
  alter vtunedrive dc = $&level
  tran 1p 6n 0 1p
  meas tran quadrature_sum integ v(quadrature) from=4.360656n to=6n
  meas tran inphase_sum integ v(inphase) from=4.360656n to=6n
  let value = 2 * quadrature_sum / 1.639344e-9 / (2 * pi * $frequency * 0.5) * 1e15
  echo "c_large_ff_$label = $&value"
  let value = 2 * inphase_sum / 1.639344e-9 / 0.5 * 1e3
  echo "g_large_ms_$label = $&value"
end
.endc

.end
