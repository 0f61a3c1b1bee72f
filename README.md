# dioptra-lc

dioptra-lc is a 2.44 GHz cross-coupled LC VCO hard macro in SKY130 for the frequency synthesizer of a
2.4 GHz wireless microcontroller. A complementary pair drives a tank made of a lumped 2 nH coil, a
5-bit bank of identical switched MIM cells and inversion-mode PMOS varactors on a 0 to 1.8 V tune
line. Two source followers carry the tank to the divider. Production trim sets the bank code B and
the 4-bit tail-current code T so that mid-tune lands within 0.5% of 2.44 GHz with at least 0.5 V
peak differential amplitude.

The design rests on a MIM-coupled NMOS half. The PMOS half is cross-coupled directly and sets the
tank common mode at VDD - VSG. The nfet_01v8_lvt half is cross-coupled through cap_mim_m3_1, with
its gates biased at VBN from a replica, so that the tail keeps its saturation voltage. A DC-coupled
stack of the two halves and a tail does not fit in 1.62 V at ss and -40 C, and this one runs there
with a start-up margin of 2.8.

The core is drawn (layout/vco_core.py, gdstk), checked with the kit's KLayout deck, Magic's full
rules and netgen, and every row of the specification is judged with the extracted core in the
macro: Magic's capacitance extraction, with the tank spine's kit metal resistors as devices. The
buffers, the coil model and the macro's wiring stay schematics. The Verilog-A model, the trim from
the pins, the reworked phase-noise estimate, the circuit faults and the datasheet are not built yet
(signoff/pending).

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
| vco_tail | circuits/vco_tail.spice | 66.7 uA nfet_01v8 units: 3 in the diode, 15 always on, 2, 4, 8 and 16 switched at their gates; VBN replica; NBIAS; enable |
| vco_bank | circuits/vco_bank.spice | 31 identical LSB cells (62 fF MIM each side, 24 um switch); off plates held at VOFF (about VDD/2), on plates at VON (about 50 mV) from an EN-gated divider |
| vco_varactor | circuits/vco_varactor.spice | pfet_01v8 varactors, 1000 um at L = 0.2 um a side, channel on VTUNE, well at VDD, gates coupled through 20 um MIMs and held at VSS through res_high_po |
| vco_core | circuits/vco_core.spice | the four blocks, two 12.9 um fixed tank MIMs and the tank spine as res_generic_m5; drawn by layout/vco_core.py |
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
| VBN, the pair gates' bias | the replica in vco_tail (a half unit into an lvt diode over a triode device), with the enable boost of four more units for about 45 ns; xrearm empties the slow copy of EN while EN is low, so a short low pulse still gives a full boost | settle_vbn, settle_tail |
| NBIAS, the buffers' sink bias | a res_high_po and MOS capacitor filter of the mirror gate | settle_nbias |
| the buffer replica and the follower gates | the replica in vco_buffer through res_high_po onto the MIM-coupled gates | settle_buffer_bias, settle_divider_input |
| the coupled gates of the NMOS pair | VBN through 7 kohm onto each 1.2 pF coupling MIM | settle_pair_gate |
| the varactor gates | VSS through 10 kohm onto each coupling MIM | settle_varactor_gate |
| VOFF and VON, the bank plates | the EN-gated divider in vco_bank with MIM decoupling | settle_bank_off, settle_bank_on |
| the tank common mode | the PMOS pair's VSG below VDD | settle_vcommon |

On the extracted core every node settles within 129 ns of either edge at every corner, and t90 is
at most 56.6 ns (first edge at slow_cold; re-enable 41.4 ns there).

## Layout

`make layout` draws the core with gdstk into build/gds/vco_core.gds (never committed), from one
script a part: layout/pair.py (the two pairs, interdigitated about the differential axis with
dummies), layout/tail.py (the mirror units in a common-centroid array with dummies, switches,
replica and boost), layout/bank.py (31 identical cells in a regular array), layout/varactor.py (the
varactors, coupling and fixed MIMs, with the coil's two terminals on met5 at the top edge) and
layout/vco_core.py, which stacks them on the tank spine: a met5 rail 76 um wide a side, marked as
res_generic_m5 between the parts' tap pads, so that its resistance is extracted as devices, the
same as the rspine lines of circuits/vco_core.spice. doc/vco_core.png is the built GDS rendered by
KLayout (doc/layout_png.py, through `make plots`).

![vco_core](doc/vco_core.png)

`make extract` runs `signoff extract` on it and folds the identical parallel fingers of Magic's
netlist into one instance each (dioptra_lc/fold.py: 1093 MOSFET lines into 204, every capacitor
kept), which is what the benches simulate. It also ties the body of each spine resistor back to
the middle of its resistor: Magic gives the metal under the resistor marker its own net with no
conductor to either end, so without the tie the tank would carry none of the spine's capacitance
(about 2% of frequency). signoff/vco_core.toml is the core's own analog configuration: zero errors
in the kit's KLayout deck and Magic's full rules, an LVS match in netgen, the row core_range (the
small-signal tuning range of the drawn core with the coil model, at least 12%: 17.6% to 20.4% over
the corners) and the layout fault tests/faults/bank_cell_wrong_bit.patch, a bank cell's switch
gate on the wrong bit line, which LVS catches. That configuration's row runs on signoff's own
extraction, where the spine bodies are not tied.

## Results

Every extracted figure below comes from one run of `signoff run signoff/dioptra_lc.toml -j 8` on
2026-12-25, with the core extracted and the buffers and wiring on their schematics (signoff's
table labels such rows "on the schematic" because vco_buffer has no layout). The schematic figures
beside them come from `signoff sim signoff/dioptra_lc.toml ... --schematic --samples 0 -j 8` the
same day, which simulates circuits/vco_core.spice. That schematic no longer holds the estimated
wire loads that extraction now supplies, so its band sits about 11% higher and it misses the band
rows; it is given for comparison only. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V,
-40 C, res and cap high) and fast_hot (ff, 1.98 V, 85 C, res and cap low). Phase noise is a Leeson
estimate from transient, AC and .noise runs, because ngspice has no periodic noise analysis.

| Row | Limit | tt extracted | slow_cold extracted | fast_hot extracted | Schematic tt / slow_cold / fast_hot |
|---|---|---|---|---|---|
| tune_low: f at B = 31, lowest (GHz) | at most 2.36 | 2.223 | 2.106 | 2.343 | 2.403 / 2.254 / 2.553 |
| tune_high: f at B = 0, highest (GHz) | at least 2.52 | 2.677 | 2.552 | 2.774 | 3.130 / 2.948 / 3.276 |
| code_overlap (MHz) | at least 0 | 34.4 | 31.6 | 35.2 | 53.9 / 49.8 / 56.9 |
| code_overlap_mismatch, 5 samples at tt (MHz) | at least 0 | 34.27 to 34.47 | | | not run |
| phase_noise at 1 MHz, mid codes (dBc/Hz) | at most -108 | -119.7 | -121.3 | -119.2 | -120.1 / -121.3 / -119.5 |
| phase_noise_stretch, tt only (dBc/Hz) | at most -116 | -119.7 | | | -120.1 |
| startup: t90 from the EN edge, first or re-enable (ns) | at most 200 | 45.7 | 56.6 | 36.6 | 51.5 (a) / 53.7 / 32.8 |
| startup_margin, slow_cold only | at least 2 | | 2.81 | | 3.24 |
| amplitude after trim (V) | at least 0.5 | 0.557 | 0.568 | 0.554 | 0.594 / 0.583 / none (b) |
| trim_error after trim (%) | at most 0.5 | 0.22 | 0.36 | 0.18 | 0.32 / 0.05 / none (b) |
| power at mid codes, tt only (mW) | at most 9 | 6.30 | | | 6.31 |
| oscillates_typ: f at mid codes, tt only (GHz) | 2.36 to 2.52 | 2.415 | | | 2.691 (missed) |
| drive: divider input peak, mid codes (V) | at least 0.2 | 0.546 | 0.531 | 0.557 | 0.632 / 0.598 / 0.634 |
| model_agreement (%) | at most 1 | pending: no model yet | | | |
| divider_toggles (project) | at least 1 | 1 | 1 | 1 | 1 / 1 / 1 |
| kvco_mid: Kvco at 0.9 V over its peak (project) | at least 0.5 | 1.00 | 0.789 | 0.984 | 1.00 / 0.789 / 0.962 |
| pull_ratio: lesser pull from 0.9 V over half the largest step (project) | at least 1 | 2.96 | 1.10 | 2.36 | 2.85 / 1.11 / 2.09 |
| oxide_voltage: largest VGS, VGD or VDS over a cycle (project, V) | at most 1.98 | 1.930 | 1.906 | 1.996 (missed) | 1.954 / 1.925 / 1.985 |
| off_current: supply with EN low (project, uA) | at most 1 | 0.0025 | 0.0016 | 0.184 | 0.0011 / 0.0005 / 0.181 |
| trim_divider_toggles (project) | at least 1 | 1 | 1 | 1 | 1 / 1 / none (b) |
| trim_amplitude_hot_high_passives, slow_cold at 85 C (project, V) | at least 0.5 | | 0.559 | | 0.575 |
| trim_divider_hot_high_passives, slow_cold at 85 C (project) | at least 1 | | 1 | | 1 |
| tank_series_resistance: coil lead and longer spine (project, ohm) | at most 0.3 | 0.160 | 0.143 | 0.153 | 0.160 / 0.143 / 0.153 |
| coil_q, tt only (project) | 7.8 to 8.2 | 8.01 (coil model) | | | 8.01 |

(a) The schematic run's startup post refused a time stamp that ngspice wrote several times at the
falling enable edge; the post was fixed (doc/failures.rst) and run again on that run's waveform.
(b) The schematic band lies above 2.44 GHz even at B = 31 at fast_hot, so the trim returns an
error there; the extracted core is the design.

One row is missed on the extracted core: oxide_voltage at fast_hot, 1.996 V against 1.98 V, on the
EN line. Every logic input held at VDD through the bench's 1 kohm drivers (EN, B4, T0 to T3) carries
8 to 16 mV of f0 and 2f0 ripple coupled from tank-borne nets under the spine. signoff/pending holds
it with its two attempts.

Frequencies are corrected for the phase error of ngspice's trapezoidal rule at the run's own time
steps (0.18% at the 10 ps steps used; measure.frequency). At slow_cold the pair-gate bias and VBN
still relax for about 30 ns after the kick that starts each tuning point, so the 9 ns tuning points
read up to about 1% below the settled frequency there; that lowers f_high at slow_cold, on the safe
side of its limit, and moves adjacent codes alike. The trim's figures come from an 80 ns run at the
codes that the procedure returns (at slow_cold 2.44876 GHz against 2.44840 GHz in its 20 ns
measurement).

The trim bench ran the production procedure on ngspice measurements of the macro with the
extracted core:

| Corner | B | T | Error | Tank amplitude | Measurements |
|---|---|---|---|---|---|
| tt | 14 | 4 | -0.22% | 0.557 V | 12 |
| slow_cold | 7 | 3 | +0.36% | 0.568 V | 12 |
| fast_hot | 23 | 4 | -0.18% | 0.554 V | 12 |
| slow_cold at 85 C | 5 | 9 | -0.29% | 0.559 V | 11 |

The Leeson terms at mid codes, from the phase_noise bench on the extracted core:

| Term | tt | slow_cold | fast_hot |
|---|---|---|---|
| carrier f0 (GHz) | 2.415 | 2.312 | 2.517 |
| differential peak Vpk (V) | 0.770 | 0.702 | 0.843 |
| Ps (dBm) | 1.18 | 0.29 | 1.49 |
| Rp (ohm) | 226 | 231 | 252 |
| loaded Q | 7.33 | 7.79 | 7.87 |
| F, core and tank | 2.64 | 2.50 | 2.75 |
| F, tail near 2f0 | 3.52 | 3.06 | 3.91 |
| flicker corner fc (kHz) | 20.1 | 11.4 | 9.5 |

The tail term still comes from the tail node's total noise, which holds the pair's noise too, and
the estimate has no frequency-modulation terms; both are open (signoff/pending, leeson_terms).

The datasheet plots come from the same run (`make plots` writes them with doc/plots.py):
doc/tuning.png (frequency against bank code at both tune ends) and doc/startup.png (start-up
envelope from the enable edge, with the re-enable).

## Crossings

doc/crossings.rst holds each block's shortest bench, run once outside CI (`make crossings`), at
every crossing of process, supply, temperature and passives that the specification's ranges allow,
with the command that made it. The table of 2026-12-25, run on the core as it is drawn
today (213 s of wall time on 8 cores), holds 56 results: 45 met and 11 not met. The 11 are all at
85 C: the pair_tail block bench (gm_ratio 1.89 to 2.00) and margin.sp (gm_ratio 1.46 to 1.79) held
against the start-up factor of two, which the specification sets at slow_cold alone, and whole.sp
at untrimmed mid codes with high passives (2.28 to 2.29 GHz, div_vpk 0.31 V, the divider stage not
toggling). The trim mends the last: at ss, 85 C, 1.62 V and at ff, 85 C, 1.98 V, both with high
passives, it returns codes with 0.559 V and 0.582 V on the tank, errors of 0.29% and 0.32%, and the
divider stage toggling. The project rows trim_amplitude_hot_high_passives and
trim_divider_hot_high_passives keep the first of these in CI.

## Running

The main job, the whole macro at typical with mid codes on the extracted core (it draws and
extracts the core first):

    make whole

The tests (pytest on the product code, then the layout and its extraction, then `signoff run` on
every configuration in signoff/, then the list of open items):

    make check

`make check` is what `.ci/run` calls after it installs the Python packages in requirements.txt.
Other targets: `make test` (pytest alone), `make layout`, `make extract`, `make gmid` (the gm/ID
tables), `make blocks` (each block's own bench at tt), `make crossings`, `make plots`.

## CPU time

Each ngspice run takes one thread. The time of one run of each bench, from the first to the last
file of its run folder in the signoff run of 2026-12-25, with the core extracted and 8 runs at
once on 8 cores:

| Bench | Runs | Time a run |
|---|---|---|
| tuning (69 transients of 9 ns) | 3 corners and 5 mismatch samples | 317 to 343 s |
| trim (11 or 12 transients of 20 ns, one of 80 ns) | 4 (3 corners, slow_cold at 85 C) | 168 to 206 s |
| startup (200 ns of bias alone, 275 ns with the tank) | 3 | 180 to 194 s |
| oxide (two transients of 20 ns at 4 ps) | 3 | 47 to 54 s |
| phase_noise | 3 | 21 to 31 s |
| whole | 3 | 19 to 20 s |
| margin, off, coil | 3, 3, 1 | under 4 s |

That is 71 core-minutes in all for the benches; the configuration took 623 s of wall time on 8
cores. The core's own configuration (DRC, LVS, extraction, core_range, the layout fault) takes
about one minute. `.ci/run` on a clean clone, tests, layout and extraction included, took 628 s of
wall time on 8 cores on 2026-12-25 and printed the same values as the run above (664 s in a
second clean-clone run the same day); on a 2-core
machine the benches alone come to about 36 minutes.

## Tools

The project needs ngspice 45, Magic, netgen and KLayout with the SKY130 kit under PDK_ROOT, Python
3 with NumPy, gdstk, pytest and matplotlib (for `make plots`), and `signoff`, the sign-off command
installed on the machine, which checks the layout, extracts it, runs every bench at every corner
and judges the rows. Only a run whose last line is SIGNOFF PASS is signed off. The last line of
`signoff run signoff/dioptra_lc.toml` is SIGNOFF OPEN today: what fails (model_agreement, which has
no model yet, and oxide_voltage, missed at fast_hot) is all on the pending list, so the macro is
not signed off. signoff/vco_core.toml ends in SIGNOFF PASS.

## Open items

signoff/pending lists what is not met or not built, and `make check` prints it: the Verilog-A
model with its row model_agreement and its fault, the circuit fault caught by a transistor row,
the datasheet, the trim from the pins (design review D3), the trim's last step (D7), the Leeson
terms (D4), and the oxide_voltage row at fast_hot with its attempts.
