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

The macro is at its first cut. Every block is transistors on the kit's models and every row of the
specification has its bench, but the core is not drawn yet, so every figure below comes from the
schematic with estimated wire loads.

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
| vco_bank | circuits/vco_bank.spice | 31 identical LSB cells (62 fF MIM each side, 24 um switch, bottom plates biased by a local inverter) |
| vco_varactor | circuits/vco_varactor.spice | pfet_01v8 varactors, 200 um at L = 0.2 um, well at VDD, gates MIM-coupled and held at VSS through res_high_po |
| vco_core | circuits/vco_core.spice | the four blocks and the fixed tank MIMs; the leaf that will be drawn |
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

## Results

All figures come from the schematic (estimated wire loads, no extraction) in one run of
`signoff run signoff/dioptra_lc.toml -j 8` on 2026-12-24; the CI run of `.ci/run` on a clean clone
the same day printed the same values. The corners are tt (1.8 V, 27 C),
slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot (ff, 1.98 V, 85 C, res and cap low).
Phase noise is a Leeson estimate from transient, AC and .noise runs, because ngspice has no periodic
noise analysis.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| tune_low: f at B = 31, lowest | at most 2.36 GHz | 2.202 | 2.075 | 2.336 | schematic |
| tune_high: f at B = 0, highest | at least 2.52 GHz | 2.700 | 2.551 | 2.836 | schematic |
| code_overlap | at least 0 MHz | 29.1 | 23.1 | 34.9 | schematic |
| code_overlap_mismatch, 5 samples at tt | at least 0 MHz | 29.1 to 29.2 | | | schematic |
| kvco_mid: Kvco at 0.9 V over its peak | at least 0.5 | see note | 0.61 | see note | schematic |
| phase_noise at 1 MHz, mid codes | at most -108 dBc/Hz | -119.6 | -121.8 | -119.0 | schematic, Leeson estimate |
| phase_noise_stretch (tt only) | at most -116 dBc/Hz | -119.6 | | | schematic, Leeson estimate |
| startup: t90 from the EN edge | at most 200 ns | 46.9 | 56.6 | 37.6 | schematic |
| startup_margin (slow_cold only) | at least 2 | | 2.84 | | schematic |
| amplitude after trim | at least 0.5 V | 0.593 | 0.598 | 0.581 | schematic |
| trim_error after trim | at most 0.5% | 0.27 | 0.23 | 0.08 | schematic |
| power at mid codes (tt only) | at most 9 mW | 6.25 | 5.51 | 6.93 | schematic |
| oscillates_typ: f at mid codes (tt only) | 2.36 to 2.52 GHz | 2.421 | 2.293 | 2.546 | schematic |
| drive: divider input peak, mid codes | at least 0.2 V | 0.524 | 0.537 | 0.537 | schematic |
| divider_toggles (project row) | 1 | 1 | 1 | 1 | schematic |
| coil_q (project row, tt only) | 7.8 to 8.2 | 8.01 | | | coil model |
| model_agreement | at most 1% | pending: the model is not built | | | |

Kvco at 0.9 V over its peak is printed for every corner by the tuning bench; the run's lowest value
was 0.61 at slow_cold and its highest 1.0. Figures in the slow_cold and fast_hot columns of a row
limited to tt are printed for reference and judge nothing.

The trim bench ran the production procedure on ngspice measurements of the macro at each corner:

| Corner | B | T | Error | Amplitude | Measurements |
|---|---|---|---|---|---|
| tt | 14 | 5 | +0.27% | 0.593 V | 12 |
| slow_cold | 7 | 4 | -0.23% | 0.598 V | 13 |
| fast_hot | 24 | 5 | -0.08% | 0.581 V | 12 |

The Leeson terms at mid codes, from the phase_noise bench:

| Term | tt | slow_cold | fast_hot |
|---|---|---|---|
| carrier f0 (GHz) | 2.421 | 2.293 | 2.546 |
| differential peak Vpk (V) | 0.734 | 0.709 | 0.806 |
| Ps (dBm) | 0.63 | 0.33 | 0.91 |
| Rp (ohm) | 233 | 233 | 264 |
| loaded Q | 7.60 | 7.99 | 8.21 |
| F, core and tank | 2.57 | 2.42 | 2.69 |
| F, tail near 2f0 | 3.40 | 2.93 | 3.82 |
| flicker corner fc (kHz) | 18.7 | 11.1 | 9.1 |

The datasheet plots come from the same run (`make plots` writes them with doc/plots.py):
doc/tuning.png (frequency against bank code at both tune ends) and doc/startup.png (start-up
envelope from the enable edge).

## Running

The main job, the whole macro at typical with mid codes:

    make whole

The tests (pytest on the product code, then `signoff run` on every configuration in signoff/, then
the list of open items):

    make check

`make check` is what `.ci/run` calls after it installs the Python packages in requirements.txt.
Other targets: `make test` (pytest alone), `make gmid` (the gm/ID tables), `make blocks` (each block's
own bench at tt), `make plots`.

## Tools

The project needs ngspice 45, the SKY130 kit under PDK_ROOT, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command installed on the machine, which runs every bench at every corner
and judges the rows. Only a run whose last line is SIGNOFF PASS is signed off. At this first cut
the last line is SIGNOFF OPEN, because the items in signoff/pending are not built yet.

## Open items

signoff/pending lists what is not met or not built: the Verilog-A model and its row, the drawn and
extracted core with its analog configuration, the three planted faults and the datasheet. It also
lists two crossings, run once outside CI, where the untrimmed macro is weak: at ss or ff with 85 C
and high passives the start-up margin falls to 1.5 and the divider stage does not toggle at mid
codes.

## CPU time

Each ngspice run takes one thread. The CPU time of one run of each bench, read from the run folders
of the run above, with 8 runs at once on 8 cores:

| Bench | Runs | CPU time a run |
|---|---|---|
| tuning (71 transients of 12 ns) | 3 corners and 5 mismatch samples | 400 to 430 s |
| trim (12 or 13 transients of 30 ns) | 3 | 190 to 200 s |
| startup (100 ns and 250 ns) | 3 | 91 to 97 s |
| phase_noise | 3 | 18 to 23 s |
| whole | 3 | 19 to 24 s |
| margin | 1 | under 10 s |
| coil | 1 | about 1 s |

The whole configuration took 10 min 21 s of wall time and 71 core-minutes on 8 cores. `.ci/run` on a
clean clone, tests included, took 604 s and 625 s of wall time on 8 cores in two runs.
