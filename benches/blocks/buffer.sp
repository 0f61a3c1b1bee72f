vco_buffer pair into two divider loads at 2.44 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../circuits/vco_buffer.spice
.include ../divider_load.spice

* supplies
vsupply vdd 0 {vdd}
vdivider vddd 0 {vdd}
vbench vbench 0 {vdd}
vprobe_supply vdd_probe 0 {vdd}
ven en 0 {vdd}

* tank common mode
* a diode the size of one pair PMOS at 1 mA sits at VDD - VSG,p at every corner, as the tank does
xcommon common common vbench vbench sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
icommon common 0 1m

* tank swing, 0.25 V peak each side behind 100 ohm
vswing_p swing_p common dc 0 sin(0 0.25 2.44g)
vswing_n swing_n common dc 0 sin(0 -0.25 2.44g)
rsource_p swing_p inp 100
rsource_n swing_n inn 100

* tail unit for NBIAS
ireference vbench nbias 66.7u
xreference nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* buffers and divider inputs
xbuffer_p inp outp nbias en vdd 0 vco_buffer
xbuffer_n inn outn nbias en vdd 0 vco_buffer
xdivider_p outp divp vddd 0 divider_load
xdivider_n outn divn vddd 0 divider_load

* third buffer for the input admittance
vprobe in_probe common dc 0 ac 1
xbuffer_probe in_probe out_probe nbias en vdd_probe 0 vco_buffer
xdivider_probe out_probe div_probe vddd 0 divider_load

.control
let period = 1 / 2.44e9

op
let tank_cm = v(common)
let sink_vds = v(outp)
let sink_vdsat = @m.xbuffer_p.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat = "$&sink_vdsat"
print tank_cm
print sink_vds
print sink_vdsat

ac lin 1 2.44e9 2.44e9
let admittance = -i(vprobe) / (v(in_probe) - v(common))
let g_in_us = real(admittance) * 1e6
let c_in_ff = imag(admittance) / (2 * pi * 2.44e9) * 1e15
let g_diff_us = g_in_us / 2
let c_diff_ff = c_in_ff / 2
print g_in_us
print c_in_ff
print g_diff_us
print c_diff_ff

* 24 periods on a grid of 200 points a period, judged over the last 5
option noinit
let step = period / 200
let stop = period * 24
tran $&step $&stop 0 $&step
linearize v(outp) v(outn) v(divp) v(divn) v(xdivider_p.input) v(xdivider_n.input) i(vsupply) v(vddd)
let last = length(v(outp)) - 1
let first = last - 1000

let out_dc_p = mean(v(outp)[first,last])
let out_dc_n = mean(v(outn)[first,last])
let sink_vds_min = vecmin(v(outp)[first,last])
let sink_margin = sink_vds_min - $vdsat
let divider_input = v(xdivider_p.input) - v(xdivider_n.input)
let div_vpk = (vecmax(divider_input[first,last]) - vecmin(divider_input[first,last])) / 2
let buffer_ma = -mean(i(vsupply)[first,last]) * 1e3
let high = 0.8 * mean(v(vddd))
let low = 0.2 * mean(v(vddd))

* toggling, every cycle of the window
let passes_p = 0
let passes_n = 0
let cycle = 0
while cycle < 5
  let begin = first + cycle * 200
  let end = begin + 200
  let passes_p = passes_p + (vecmax(v(divp)[begin,end]) gt high) * (vecmin(v(divp)[begin,end]) lt low)
  let passes_n = passes_n + (vecmax(v(divn)[begin,end]) gt high) * (vecmin(v(divn)[begin,end]) lt low)
  let cycle = cycle + 1
end
let toggles_p = passes_p eq 5
let toggles_n = passes_n eq 5
let swing_p = vecmax(v(divp)[first,last]) - vecmin(v(divp)[first,last])
let swing_n = vecmax(v(divn)[first,last]) - vecmin(v(divn)[first,last])

print out_dc_p
print out_dc_n
print div_vpk
print toggles_p
print toggles_n
print swing_p
print swing_n
print sink_vds_min
print sink_margin
print buffer_ma
.endc

.end
