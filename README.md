# dioptra-lc

dioptra-lc is a 2.44 GHz cross-coupled LC VCO hard macro in SKY130 for the frequency synthesizer of a
2.4 GHz wireless microcontroller. A complementary pair drives a tank made of a lumped 2 nH coil, a
5-bit bank of identical switched MIM cells and inversion-mode PMOS varactors on a 0 to 1.8 V tune
line. Two source followers carry the tank to the divider. Production trim sets the bank code B and
the 4-bit tail-current code T so that mid-tune lands within 0.5% of 2.44 GHz at the supply and
temperature of the trim, with at least 0.5 V peak differential amplitude.

The design rests on a MIM-coupled NMOS half. The PMOS half is cross-coupled directly and sets the
tank common mode at VDD - VSG. The nfet_01v8_lvt half is cross-coupled through cap_mim_m3_1, with
its gates biased at VBN, 0.54 of the supply, so that the NMOS gates follow the tank common mode and
the pair stays out of deep triode at the bottom of each swing. A DC-coupled stack of the two halves
and a tail does not fit in 1.62 V at ss and -40 C, and this one runs there (start-up margin in the
results below).

The core is drawn (layout/vco_core.py, gdstk), checked with the kit's KLayout deck, Magic's full
rules and netgen, and every row of the specification is judged with the extracted core in the
macro: Magic's capacitance extraction, with the tank spine's kit metal resistors as devices. The
buffers, the coil model and the macro's wiring stay schematics. The macro also has a Verilog-A
model (model/dioptra_lc.va) whose parameters come from block simulations of the extracted core at
each corner, a production trim that works from the output pins (doc/trim.rst), and a datasheet
(doc/datasheet.rst).

## Block diagram

```
                          VDD
                           |
                 +---------------------------+
                 | vco_pair: PMOS, DC cross  |
  VTUNE --+      |                           |
          |    TANKP ---------------------- TANKN --MIM--> vco_buffer x2 --> OUTP, OUTN --MIM--> divider
  vco_varactor (MIM-coupled gates) |  coil 2L = 2 nH, Q = 8
  vco_bank B[4:0], fixed MIM ------+
                 | vco_pair: NMOS lvt,       |
                 | MIM cross, gates at VBN   |
                 +---------------------------+
                           | TAIL
        IREF, EN ---> vco_tail (mirror, VBN, NBIAS) <--- T[3:0]
                           |
                          VSS
```

| Block | File | Content |
|---|---|---|
| vco_pair | circuits/vco_pair.spice | pfet_01v8 pair, 160 um a side; nfet_01v8_lvt pair, 100 um a side, cross-coupled through 24 um MIMs, gates at VBN through res_high_po |
| vco_tail | circuits/vco_tail.spice | 66.7 uA nfet_01v8 units: 3 in the diode, 15 always on, 2, 4, 8 and 16 switched at their gates; the 15 fixed units on a gate line filtered by 1.2 Mohm and 5 pF, bypassed for 83 to 134 ns after each enable edge; VBN from a divider at 0.54 VDD with an enable boost of about 30 ns; NBIAS; enable |
| vco_inputs | circuits/vco_inputs.spice | 2.1 kohm res_high_po and a MIM to VSS on EN (30 um) and on each of T3 to T0 (12 um), which keep the tank's ripple off the core's logic inputs |
| vco_bank | circuits/vco_bank.spice | 31 identical LSB cells (62 fF MIM each side, 24 um switch); off plates pulled to VOFF (about VDD/2) by each cell's lvt inverter, on plates at VON (about 70 mV), both from an EN-gated divider |
| vco_varactor | circuits/vco_varactor.spice | pfet_01v8 varactors, 1000 um at L = 0.2 um a side, channel on VTUNE, well at VDD, gates coupled through 20 um MIMs and held at VSS through res_high_po |
| vco_core | circuits/vco_core.spice | the five blocks, two 12.9 um fixed tank MIMs and the tank spine as res_generic_m5; drawn by layout/vco_core.py |
| vco_buffer | circuits/vco_buffer.spice | nfet_01v8_lvt follower, MIM-coupled gate biased from a replica, sink of seven tail units on NBIAS |
| coil | circuits/coil.spice | lumped pi-model, series R in res_generic_m5, Q = 8.0 and 2L = 2.00 nH at 2.44 GHz, tt, 27 C |
| dioptra_lc | circuits/dioptra_lc.spice | the macro: core, coil, two buffers and their wiring |
| divider_load | benches/divider_load.spice | the divider's input stage as the load of each output (bench only) |

The sizes come from gm/ID tables of the kit's devices at the three corners (gmid/, written by
`make gmid` with dioptra_lc/gmid.py). The comment beside each device gives its reason.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply and one substrate ground |
| EN | input | CMOS | high enables the tail, the pair bias and the buffer bias |
| IREF | input | 200 uA into the pin | reference current; held near VSS and sunk when EN is low |
| VTUNE | input | 0 to 1.8 V | fine tuning from the loop filter; frequency falls as VTUNE rises; mid-tune is 0.9 V |
| B4 to B0 | input | CMOS | bank code; 31 switches every capacitor in, the lowest frequency |
| T3 to T0 | input | CMOS | tail current 1 + 2T/15 mA |
| OUTP, OUTN | output | about 0.5 V DC | buffered tank, each AC-coupled into one divider input |

Mid codes are B = 16, T = 8 and VTUNE = 0.9 V.

## Bias nodes and start-up

There is no feedback amplifier in the macro: every bias node settles on its own after an enable
edge, and the startup bench shows each one settling after a first edge from a long disable and
after a re-enable that follows 30 ns of EN low (the columns settle_NODE_first_ns and
settle_NODE_reenable_ns of `signoff sim signoff/dioptra_lc.toml startup`):

| Node | Set by | Bench figure |
|---|---|---|
| VBN, the pair gates' bias | a res_high_po divider at 0.54 VDD in vco_tail, switched by EN, with xboost shorting its upper resistor for about 30 ns after the edge; xrearmb empties the slow copy of EN while EN is low, so a short low pulse still gives a full boost | settle_vbn, settle_tail |
| MIRROR, the fixed units' gate line | the mirror diode through 1.2 Mohm onto 5 pF, with a bypass (an lvt nmos and an lvt pmos in its own n-well) closed from each enable edge until a second slow copy of EN crosses an inverter, 83 to 134 ns later (bias bench) | settle_mirror; mirror_error_mv against its operating point (row startup_mirror_line); the bias bench times its settling with the tail network alone |
| NBIAS, the buffers' sink bias | a res_high_po and MOS capacitor filter of the mirror gate | settle_nbias |
| the buffer replica and the follower gates | the replica in vco_buffer through res_high_po onto the MIM-coupled gates | settle_buffer_bias, settle_divider_input |
| the coupled gates of the NMOS pair | VBN through 7 kohm onto each 1.2 pF coupling MIM | settle_pair_gate |
| the varactor gates | VSS through 5.5 kohm onto each coupling MIM | settle_varactor_gate |
| VOFF and VON, the bank plates | the EN-gated divider in vco_bank with MIM decoupling | settle_bank_off, settle_bank_on |
| the tank common mode | the PMOS pair's VSG below VDD | settle_vcommon |

On the extracted core every node settles within 127 ns of either edge at every corner, and t90 is
at most 66.0 ns (re-enable at slow_cold; first edge 60.4 ns there). The frequency stays within
0.05% of its value at the end of each part of the run from 50 to 95 ns after the edge
(freq_settle_first_ns, freq_settle_reenable_ns). The filtered mirror line is judged against its
own operating point: within 0.48 mV at the end of the start-up bench, and within 0.21 mV 20 ns
after the bypass opens in the bias bench, which also times the tail current's settling with the
tail network alone (within 1% in 43 to 74 ns, within 0.1% in 0.10 to 0.12 us after EN, within 1%
in 3.1 to 3.4 ns after T steps from 8 to 7).

## Layout

`make layout` draws the core with gdstk into build/gds/vco_core.gds (never committed), from one
script a part: layout/pair.py (the two pairs, interdigitated about the differential axis with
dummies), layout/tail.py (the mirror units in a common-centroid array with dummies, the trim
switches, the mirror line's filter and bypass, the VBN divider and the two enable timers),
layout/inputs.py (the filters on EN and T3 to T0), layout/bank.py (31 identical cells in a regular
array), layout/varactor.py (the varactors, coupling and fixed MIMs, with the coil's two terminals on
met5 at the top edge) and layout/vco_core.py, which stacks them on the tank spine: a met5 rail 76 um
wide a side, marked as res_generic_m5 between the parts' tap pads, so that its resistance is
extracted as devices, the same as the rspine lines of circuits/vco_core.spice. Where the spine
crosses the tail, layout/vco_core.py lays a screen at VSS on met3 and met4 over the tail's enable
logic, its delay lines, the bypass gate lines and the trim channels, which keeps the tank's ripple
off them (the oxide row). doc/vco_core.png is the built GDS rendered by KLayout (doc/layout_png.py,
through `make plots`).

![vco_core](doc/vco_core.png)

`make extract` runs `signoff extract` on it and folds the identical parallel fingers of Magic's
netlist into one instance each (dioptra_lc/fold.py: 1101 MOSFET lines into 207, every capacitor
kept), which is what the benches simulate. It also ties the body of each spine resistor back to
the middle of its resistor: Magic gives the metal under the resistor marker its own net with no
conductor to either end, so without the tie the tank would carry none of the spine's capacitance
(about 2% of frequency). signoff/vco_core.toml is the core's own analog configuration: zero errors
in the kit's KLayout deck and Magic's full rules, an LVS match in netgen, the row core_range (the
small-signal tuning range of the drawn core with the coil model, at least 12%: 17.8% to 20.7% over
the corners) and the layout fault tests/faults/bank_cell_wrong_bit.patch, a bank cell's switch
gate on the wrong bit line, which LVS catches. That configuration's row runs on signoff's own
extraction, where the spine bodies are not tied.

The spine's inductance is in no netlist: Magic extracts no inductance, and the spine resistors are
resistors only. The two met5 rails, 76 um wide with a 12 um gap, make about 0.5 nH/mm
differential. The bank hangs 104 to 233 um below the coil terminals, about 0.08 nH between the
coil and the bank on average. At B = 31 (0.78 pF of bank) that raises the bank's effective
capacitance by about 1.4% and lowers the frequency by about 0.25%; at B = 0 the effect is nil, so
the band's low end and the upper bank steps read slightly high in every figure below. This is an
estimate by hand from those dimensions, not a simulation; tune_low at fast_hot, the bound it
bears on, keeps about 1.5% of margin.

## Results

Every figure below comes from one run of `signoff run signoff/dioptra_lc.toml --release -j 6` on
2026-12-25, with the core extracted and the buffers, coil model and wiring on their schematics
(signoff's table labels such rows "on the schematic" because vco_buffer has no layout). The bias
and code_step benches are blocks on their schematics (vco_tail alone, vco_bank alone). The corners
are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V,
85 C, res and cap low). Phase noise is a Leeson estimate with frequency-modulation terms, from
transient, AC and .noise runs, because ngspice has no periodic noise analysis. The model rows are
figures of the Verilog-A model with the parameters that the model bench fitted on the extracted
core at that corner.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| tune_low: f at B = 31, lowest (GHz) | at most 2.36 | 2.210 | 2.107 | 2.326 |
| tune_high: f at B = 0, highest (GHz) | at least 2.52 | 2.656 | 2.561 | 2.746 |
| code_overlap (MHz) | at least 0 | 33.9 | 32.1 | 34.4 |
| code_overlap_mismatch, 5 samples at tt (MHz) | at least 0 | 33.84 to 33.89 | | |
| phase_noise at 1 MHz, mid codes (dBc/Hz) | at most -108 | -117.06 | -120.05 | -118.13 |
| phase_noise_stretch, tt only (dBc/Hz) | at most -116 | -117.06 | | |
| startup: t90 from the EN edge, first or re-enable (ns) | at most 200 | 47.7 | 66.0 | 43.2 |
| startup_margin, slow_cold only | at least 2 | | 2.52 | |
| amplitude after trim, on the tank (V) | at least 0.5 | 0.621 | 0.567 | 0.628 |
| trim_error after trim (%) | at most 0.5 | 0.15 | 0.18 | 0.08 |
| power at mid codes, tt only (mW) | at most 9 | 6.54 | | |
| oscillates_typ: f at mid codes, tt only (GHz) | 2.36 to 2.52 | 2.397 | | |
| drive: divider input peak, mid codes (V) | at least 0.2 | 0.541 | 0.567 | 0.555 |
| model_agreement: model against transistors, 15 points (%) | at most 1 | 0.11 | 0.21 | 0.14 |
| nmos_vds_min: least NMOS drain-source voltage over a cycle, mid codes (project, V) | at least 0.05 | 0.195 | 0.059 | 0.303 |
| divider_toggles (project) | at least 1 | 1 | 1 | 1 |
| kvco_mid: Kvco at 0.9 V over its peak (project) | at least 0.5 | 1.00 | 0.848 | 0.970 |
| pull_ratio: lesser pull from 0.9 V over half the largest step (project) | at least 1 | 3.11 | 1.33 | 2.33 |
| bias_settle_enable: tail current within 1% after EN, tail alone (project, ns) | at most 200 | 48.3 | 74.0 | 43.0 |
| bias_settle_code: tail current within 1% after T = 8 to 7, tail alone (project, ns) | at most 200 | 3.3 | 3.1 | 3.4 |
| bias_line_release: mirror line 20 ns after its bypass opens, off its operating point (project, mV) | at most 1 | 0.004 | 0.047 | 0.207 |
| startup_mirror_line: mirror line at the end of the start-up bench, off its operating point (project, mV) | at most 1 | 0.480 | 0.265 | 0.132 |
| code_step_settle: bank plates within 0.1 V after 15 cells step (project, ns) | at most 1000 | 95 | 225 | 67 |
| oxide_voltage: largest VGS, VGD or VDS over a cycle (project, V) | at most 1.98 | 1.944 | 1.936 | 1.980 (1.9804 unrounded) |
| off_current: supply with EN low (project, uA) | at most 1 | 0.0030 | 0.0016 | 0.249 |
| trim_divider_toggles (project) | at least 1 | 1 | 1 | 1 |
| trim_phase_noise: at the trimmed codes (project, dBc/Hz) | at most -108 | -115.8 | -117.2 | -116.2 |
| trim_amplitude_hot_high_passives, slow_cold at 85 C (project, V) | at least 0.5 | | 0.586 | |
| trim_divider_hot_high_passives, slow_cold at 85 C (project) | at least 1 | | 1 | |
| model_tune_low: model f at B = 31, VTUNE = 1.8 V (project, GHz) | at most 2.36 | 2.209 | 2.104 | 2.323 |
| model_tune_high: model f at B = 0, VTUNE = 0 V (project, GHz) | at least 2.52 | 2.655 | 2.565 | 2.748 |
| model_code_overlap: all 32 codes in the model (project, MHz) | at least 0 | 33.5 | 31.8 | 33.8 |
| tank_series_resistance: coil lead and longer spine (project, ohm) | at most 0.3 | 0.167 | 0.149 | 0.160 |
| coil_q, tt only (project) | 7.8 to 8.2 | 8.01 (coil model) | | |

Every row is met. The stretch goal of -116 dBc/Hz at tt is met with -117.06 dBc/Hz. Phase noise,
the macro's main figure, missed at slow_cold in the earlier release candidate (-104.4 dBc/Hz) and
was closed in four recorded attempts (doc/failures.rst). The cause was the pair's NMOS half in
deep triode at the bottom of each swing at ss, -40 C, 1.62 V, where VBN followed the tail's target
voltage while the tank common mode fell with the PMOS VSG: the pair's capacitance then followed
the amplitude, and the bias noise pushed the frequency (-265 MHz per mA of IREF). VBN now comes
from a divider at 0.54 of the supply, which follows the tank common mode, and the mirror's fixed
units take their gates from a filtered line. doc/pushing_sweep.csv holds the pushing against the
tail code at slow_cold before and after the change (`make pushing-sweep LABEL=NAME`, outside CI,
16 runs of 80 ns of the whole macro): at T = 8 the pushing went from -248 to -9.8 MHz/mA and the
least NMOS drain-source voltage from 19 to 69 mV.

The oxide row reads 1.980 V at fast_hot, which the bench prints to the millivolt. Unrounded it is
1.9804 V: 0.4 mV of ripple at f0 and 2 f0 above the 1.98 V supply on the slow enable node ENSLOW
(VDS of the re-arm device xrearm, VGS of the bypass timer's inverter xbin), and 0.3 mV on EN at
the buffers' enable gates. That is what is left after the third attempt (a VSS screen over the
tail's logic and an RC filter on each logic input of the core; doc/failures.rst).

Frequencies are corrected for the phase error of ngspice's trapezoidal rule at the run's own time
steps (0.18% at the 10 ps steps used; measure.frequency). At slow_cold the pair-gate bias still
relaxes after the kick that starts each tuning point, so the tuning points there run 11 ns (9 ns
at the other corners) and can read a little below the settled frequency, on the safe side of
tune_high; adjacent codes move alike.

### Trim

Each part is trimmed once at test, at 85 C and 1.62 V, where a code gives the least amplitude, so
that the tank keeps at least 0.5 V over the whole supply and temperature range. A part trimmed at
27 C and 1.8 V falls under 0.5 V on the tank at 85 C. The 0.5% holds at the supply and temperature
of the trim. At fixed codes the frequency moves by more than that over the ranges.

The trim bench runs the production procedure (dioptra_lc/trim.py, doc/trim.rst) on ngspice
measurements of the macro with the extracted core. The procedure reads the OUTP - OUTN peak under
the divider load against 0.44 V (0.55 V times the highest pin-to-tank ratio, 0.80), and the bench
judges the tank. The figures come from an 80 ns run at the returned codes, and the phase noise at
those codes from the phase_noise sequence run there:

| Corner | B | T | Error | Tank | Pins | Pin/tank | Phase noise | Measurements |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 5 | +0.15% | 0.621 V | 0.480 V | 0.773 | -115.8 dBc/Hz | 10 |
| slow_cold | 7 | 3 | -0.18% | 0.567 V | 0.449 V | 0.792 | -117.2 dBc/Hz | 11 |
| fast_hot | 21 | 5 | -0.08% | 0.628 V | 0.467 V | 0.743 | -116.2 dBc/Hz | 11 |
| slow_cold at 85 C | 4 | 10 | -0.21% | 0.586 V | 0.460 V | 0.784 | -114.3 dBc/Hz | 13 |

The row trim_phase_noise is judged at the three corners; the crossing of slow transistors, low
supply and high passives at 85 C, where the trim needs T = 10, reads -114.3 dBc/Hz (it read -104.4
before the pair's bias was mended).

### Phase noise

The terms at mid codes, from the phase_noise bench on the extracted core (dBc/Hz at 1 MHz, each an
estimate). doc/phase_noise.png shows them against offset at tt and at the worst other corner.

| Term | tt | slow_cold | fast_hot |
|---|---|---|---|
| total | -117.06 | -120.05 | -118.13 |
| Leeson: tank, core and tail near 2 f0 | -119.5 | -121.7 | -118.9 |
| tune line (loop filter) through Kvco | -130.2 | -132.3 | -132.0 |
| varactor gate bias through Kvco | -125.3 | -127.2 | -127.5 |
| tail devices through the tail-current pushing | -129.2 | -139.5 | -152.3 |
| reference and mirror diode through the pushing | -124.8 | -136.6 | -148.2 |
| pair gate bias (VBN divider) through the VBN pushing | -151.9 | -134.7 | -154.3 |
| carrier f0 (GHz) and Vpk (V) | 2.397, 0.763 | 2.311, 0.755 | 2.495, 0.839 |
| loaded Q | 7.27 | 7.81 | 7.81 |
| F, core and tank / tail near 2 f0 | 2.64 / 3.90 | 2.50 / 3.37 | 2.76 / 4.50 |
| flicker corner, fit from 1 kHz to 1 MHz (kHz) | 4.1 | 3.4 | 3.3 |
| Kvco at 0.9 V (MHz/V) | 107.7 | 95.6 | 80.2 |
| pushing by IREF (MHz/mA) | +59.1 | -14.0 | -4.2 |
| pushing by VBN (MHz/V) | -3.5 | -28.3 | -2.6 |
| mirror gain from IREF to the tail, at 1 kHz | 10.6 | 7.8 | 11.1 |

The tail term comes from the tail devices' own noise at full bias, found in the netlist by the nets
they connect; the reference term from the mirror diode, the devices on its line and the reference
source's output resistance, each as it reaches the tail current at the offset (after the mirror
line's filter), times the pushing per unit of tail current (the IREF pushing over the mirror's
static gain); and the VBN term from the divider, applied at the mean of the pair's two gates (a differential offset of the gates
moves the frequency by nothing to first order). Kvco and the pushings come from transients of the
same bench (VTUNE 0.9 V plus and minus 50 mV, IREF plus and minus 10 uA, 5 uA into and out of VBN).
The flicker corner is fitted with a white and a 1/f part between 1 kHz and 1 MHz, below the corner
of the gate coupling; the old reading of the noise spectrum at 100 MHz, which a resistor's thermal
shelf could push to 10 MHz, is still printed as fc_100mhz_khz.

### Model

model/dioptra_lc.va is a Verilog-A view of the macro with the same pins: the coil as series L and
R with shunt C and G, the tank capacitance and loss against B and VTUNE, and a saturating negative
conductance i = -Isat tanh(gm v / Isat) scaled by the tail code and IREF. The model bench
(dioptra_lc/model_bench.py) fits its parameters at each corner from block simulations of the
extracted core (the coil's admittance, the AC admittance of the rest of the macro against B, VTUNE
and T with a 1 H feed standing in for the coil's DC short, and its describing function against
amplitude and VTUNE), runs it for all 32 codes at VTUNE 0, 0.9 and 1.8 V, and compares it with
30 ns transients of the extracted macro at B = 0, 8, 16, 24 and 31 and VTUNE 0, 0.9 and 1.8 V:
within 0.11%, 0.21% and 0.14% in frequency and 1.9%, 2.7% and 5.5% in amplitude at tt, slow_cold and fast_hot.
`make model` compiles it with OpenVAF, and `make model-curves` writes doc/model_curves.csv (all
32 codes at ten VTUNE points, three corners) from the last signoff run's parameters.

The parameter defaults in model/dioptra_lc.va are placeholders, not a fit, and put the frequency
several percent off. The fitted card of a corner is the .model line that the model bench writes to
model_params.txt in its run folder (build/signoff/dioptra_lc/spec/model/CORNER after `signoff
run`). Use that card.

### Faults

signoff/dioptra_lc.toml plants three circuit faults, each a patch under tests/faults/ applied to a
copy, and each changes the schematic and the drawing alike, so LVS still matches (a fault in the
drawing alone is caught by LVS before extraction). tail_leg_wrong_code_line.patch wires the
16-unit tail leg's trim channel to T2: startup_margin at slow_cold falls to 1.59.
fixed_mim_wrong_size.patch draws the fixed tank MIMs at 13.6 um in place of 12.6 um: the model's
highest frequency at slow_cold falls to 2.485 GHz, under model_tune_high's 2.52 GHz.
varactor_half_width.patch sizes and draws both varactors at half their width. It was caught by
model_tune_low at fast_hot while the band sat lower, and is not any more: the narrower varactors
raise the model's lowest frequency there from 2.323 to 2.353 GHz, 7 MHz short of the limit. The same patch judged by model_agreement is not caught either, because the model is
fitted to the faulty core's own block simulations. Both misses stay in the configuration and in
signoff/pending. signoff/vco_core.toml keeps the layout fault (a bank cell on the wrong bit line),
which LVS catches. The release run caught the tail and fixed-MIM faults and missed the two
varactor entries; the four took 730 s of wall time.

The datasheet (doc/datasheet.rst) and its plots come from the same run: `make model-curves`, then
`make plots`, which writes doc/tuning.png (the model's tuning curves with the transistor points),
doc/startup.png, doc/phase_noise.png, doc/characteristics.rst and doc/vco_core.png.

## Crossings

doc/crossings.rst holds each block's shortest bench, run once outside CI (`make crossings`), at
every crossing of process, supply, temperature and passives that the specification's ranges allow,
with the command that made it. The table of 2026-12-25, run on the core as it is drawn today,
holds 56 results: 43 met and 13 not met.

- The untrimmed macro at 85 C: margin.sp (gm_ratio 1.32 to 1.68 at four crossings) held against
  the start-up factor of two, which the specification sets at slow_cold alone, and whole.sp at
  untrimmed mid codes with high passives (2.26 and 2.27 GHz, div_vpk 0.28 and 0.31 V, the divider
  stage not toggling). The trim mends the last: at ss, 85 C, 1.62 V and at ff, 85 C, 1.98 V, both
  with high passives, it returns codes with 0.586 V and 0.591 V on the tank, errors of 0.21% and
  0.33%, the divider stage toggling and -114.3 and -113.8 dBc/Hz (the project rows
  trim_amplitude_hot_high_passives and trim_divider_hot_high_passives keep the first in CI).
- The pair_tail block bench at seven crossings. At 85 C its gm_ratio of 1.76 to 1.99 is the same
  untrimmed weakness. At ss it also shows the tail in triode at the operating point, before the
  tank oscillates: the tail sits 18 to 28 mV under the mirror's saturation, and the tail current at
  T = 8 is 1.62 to 1.81 mA against the bench's bound of 1.86 mA. This is the cost of the pair's
  gate bias at 0.54 of the supply (design review D10): it keeps the NMOS half out of deep triode
  once the tank swings, when the tail rises to 0.25 V at slow_cold (doc/pushing_sweep.csv), but
  leaves the tail low at rest. The start-up margin at slow_cold, which counts the lower current at
  rest, is 2.52, and margin.sp gives 3.03 and 3.81 at ss, -40 C with typical and low passives. The
  case stays listed here and is not a row.

The pin-to-tank ratio stays at or under 0.791 at every crossing (whole bench).

## Running

The main job, the whole macro at typical with mid codes on the extracted core (it draws and
extracts the core first):

    make whole

The tests (pytest on the product code, then the layout and its extraction, then `signoff run` on
every configuration in signoff/, then the list of open items):

    make check

`make check` is what `.ci/run` calls after it installs the Python packages in requirements.txt.
Other targets: `make test` (pytest alone), `make layout`, `make extract`, `make gmid` (the gm/ID
tables), `make blocks` (each block's own bench at tt), `make crossings`, `make model` (the
Verilog-A model for ngspice), `make model-curves` and `make plots` (the datasheet's curves and
table, after a signoff run), and two long runs outside CI: `make code-step-macro` (the whole macro
through a bank code step at slow_cold, about three hours of one thread) and `make pushing-sweep
LABEL=NAME` (the pushing against the tail code at slow_cold). A tester runs the trim with `python3 -m dioptra_lc.trim`, which asks
for each measurement in turn (doc/trim.rst).

## CPU time

Each ngspice run takes one thread. The time of one run of each bench, from the first to the last
file of its run folder, in the clean-clone run of `.ci/run` on 2026-12-25 (8 runs at once on 8
cores, with one ngspice run outside CI sharing the machine):

| Bench | Runs | Time a run |
|---|---|---|
| tuning (69 transients of 9 ns, 11 ns at slow_cold) | 3 corners and 5 mismatch samples | 372 to 456 s |
| trim (10 to 13 transients of 20 ns, one of 80 ns, phase noise at the codes) | 4 (3 corners, slow_cold at 85 C) | 234 to 319 s |
| model (block simulations, 96 model runs, 15 transients of 30 ns) | 3 | 281 to 299 s |
| startup (200 ns of bias alone, 275 ns with the tank) | 3 | 199 to 209 s |
| phase_noise | 3 | 129 to 146 s |
| oxide (two transients of 20 ns at 4 ps) | 3 | 55 to 62 s |
| code_step (1.42 us of the bank alone with the tank driven) | 3 | 35 to 40 s |
| whole | 3 | 18 to 24 s |
| margin, off, bias (the tail alone), coil | 3, 3, 3, 1 | under 4 s |

That is 109 core-minutes for the benches. The four circuit faults took 582 s of wall time, almost
all of it the model bench at three corners on each of the fixed-MIM fault and the two varactor
entries. The configuration took 970 s for its rows and 582 s for its faults. The core's own
configuration (DRC, LVS, extraction, core_range, the layout fault) takes about 30 s. `.ci/run` on
a clean clone, tests, layout and extraction included, took 1588 s of wall time and 142.8
core-minutes of user time (1.1 of system time) on 8 cores, and printed SIGNOFF OPEN for
dioptra_lc (every row met; the two varactor fault entries open) and SIGNOFF PASS for vco_core. On
a 2-core machine that comes to about 75 minutes.

## Tools

The project needs ngspice 45, OpenVAF, Magic, netgen and KLayout with the SKY130 kit under
PDK_ROOT, Python 3 with NumPy, gdstk, pytest and matplotlib (for `make plots`), and `signoff`, the
sign-off command installed on the machine, which checks the layout, extracts it, runs every bench
at every corner and judges the rows. Only a run whose last line is SIGNOFF PASS is signed off.

| Configuration | `signoff run` | `signoff run --release` (2026-12-25) |
|---|---|---|
| signoff/vco_core.toml | SIGNOFF PASS | SIGNOFF PASS |
| signoff/dioptra_lc.toml | SIGNOFF OPEN: every row is met; what fails is the two listed misses of the varactor fault, which are on the pending list | SIGNOFF FAIL: every row is met and the tail and fixed-MIM faults are caught, but a release allows no open item, and the two varactor fault entries are missed |

The core is signed off. The macro is not: every row of the specification and of the project is
met with the core extracted, but the release bar fails on the two planted-fault entries that do not
catch their bug (Faults, above).

## Open items

signoff/pending lists what is open, and `make check` prints it:

- the planted fault varactor_half_width, judged by model_tune_low, is missed: the model's lowest
  frequency at fast_hot rises from 2.323 to 2.353 GHz with the half-width varactors, 7 MHz short
  of the 2.36 GHz limit;
- the same fault judged by model_agreement is missed: the model is fitted to the faulty core and
  still agrees with it within 0.23%.

The frequency-lock search of the plan (the prescaler and the search logic, with design review D12
and D13) is later work and not part of this macro yet.
