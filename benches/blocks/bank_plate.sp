dioptra-lc bank: an off cell's capacitance against its plate voltage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../circuits/vco_bank.spice

* tank common mode and frequency at mid codes, as in benches/code_step.sp
.param vcm = {vdd < 1.71 ? 0.71 : vdd < 1.89 ? 1.05 : 1.39}
.param freq = {vdd < 1.71 ? 2.31e9 : vdd < 1.89 ? 2.414e9 : 2.52e9}
* VOFF over VDD from the plate-bias divider, the same at every corner within 0.1%
.param voff = {0.521 * vdd}

vsupply vdd 0 {vdd}
vtankp tankp 0 dc {vcm} ac 0.5
vtankn tankn 0 dc {vcm} ac 0.5 180
vcode code 0 0
voff voff 0 {voff}
von von 0 0.07
vfrequency frequency 0 {freq}
xcell tankp tankn code voff von vdd 0 vco_bank_cell

.control
let plate = @voff[dc]
let frequency = @vfrequency[dc]
set frequency = "$&frequency"
* the tank capacitance that resonates the 2 nH coil at this frequency
let tank_ff = 1e15 / ((2 * pi * frequency) ^ 2 * 2e-9)
set tank = "$&tank_ff"

* off cell at VOFF, then with its plates 100 mV and 150 mV short of it
foreach short 0 100 150
  let level = plate - $short / 1000
  alter voff dc = $&level
  ac lin 1 $frequency $frequency
  let admittance = (i(vtankn) - i(vtankp)) / 2
  let c_ff = imag(admittance) / (2 * pi * $frequency) * 1e15
  set c_$short = "$&c_ff"
end
echo "c_off_ff = $c_0"
let error = 100 * 15 * ($c_100 - $c_0) / (2 * $tank)
echo "error_15_cells_100mv_pct = $&error"
let error = 100 * 15 * ($c_150 - $c_0) / (2 * $tank)
echo "error_15_cells_150mv_pct = $&error"
.endc

.end
