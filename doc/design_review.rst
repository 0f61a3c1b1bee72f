Design review
=============

The first plan was reviewed against the specification before design work. Each finding below was
shown with a worked failing case, and the plan was fixed before the first circuit. The last column
names the test or run that covers the fix in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DC-coupled stack of pfet_01v8, nfet_01v8_lvt and a saturated tail does not fit in 1.62 V at ss
       and -40 C (VSG 1.03 V plus VGS 0.76 V before the tail gets any voltage).
     - high
     - PMOS half cross-coupled directly; NMOS half cross-coupled through cap_mim_m3_1, its gates at VBN
       from a replica in vco_tail so that the tail keeps Vdsat + 50 mV.
     - margin bench at every corner (gm_ratio, tail_vds, nmos_vds); row startup_margin at slow_cold.
   * - R2
     - With the varactor gate on the tank, the C-V step sits near VDD, so Kvco at 0.9 V is zero and the
       overlap of codes vanishes at fast_hot.
     - high
     - Varactor gates coupled through cap_mim_m3_1 and held at VSS through res_high_po, which puts the
       C-V midpoint between 0.84 and 1.03 V over the corners.
     - tuning bench at every corner; project row kvco_mid; rows code_overlap and code_overlap_mismatch.
   * - R3
     - A DC-coupled follower sits at 0.35 V at tt and below ground at slow_cold, and a 1.8 V inverter
       never crosses its threshold.
     - high
     - Follower gates coupled through cap_mim_m3_1 and biased from a replica (OUT near 0.5 V); the
       divider load is a real AC-coupled, self-biased input stage.
     - whole bench at every corner (div_vpk, outp_dc, outn_dc, div_toggles); rows drive and
       divider_toggles.
   * - R4
     - MIM corners and carry DNL push one bank step to 1.02%, so a target mid-step lands 0.51% away.
     - high
     - Every bit is built from identical LSB cells, so DNL comes from mismatch alone.
     - trim bench at every corner (row trim_error); row code_overlap_mismatch with five samples.
   * - R5
     - A dead core gives t90 = 0 ns, and a kicked tank without gain rings at f0 long enough for an early
       frequency measure to read 2.44 GHz.
     - medium
     - No oscillator bench prints a figure unless the final amplitude exceeds 0.25 V and moved under 2%
       between the last two windows; frequency is taken from the last window only.
     - tests/test_measure.py (decaying ring, slow ring, growing ring, dead start-up).
   * - R6
     - A 1 mV step given with EN low decays before the core has gain, so t90 measures solver residue.
     - medium
     - The startup bench delivers the 1 mV kick when the supply current reaches 90% of its settled
       value, and times t90 from the EN edge.
     - startup bench at every corner; tests/test_measure.py (t90 from the edge).
   * - R7
     - A differential .noise misses the tail's noise near 2f0 and the flicker corner, so the budget was
       about 4 dB optimistic.
     - medium
     - F adds the tail's noise at 2f0 with the factor 4/9 of Rael and Abidi, and fc comes from the same
       .noise; each term is printed.
     - phase_noise bench (f_core, f_tail, fc_khz); tests/test_leeson.py.
   * - R8
     - Each tuning point was said to reload the models.
     - not reproduced
     - None needed; codes and VTUNE change with alter inside one run.
     - CPU time of the tuning bench recorded in the README.
   * - R9
     - Trimming current before the bank leaves the amplitude on the limit once the bank moves.
     - medium
     - Bank first at T = 8, then the least T for 0.55 V at that bank code, then both neighbouring codes;
       an error instead of codes when the final check fails.
     - tests/test_trim.py (amplitude falling with code, uneven steps, bad measurements); trim bench.

Review of the first cut
-----------------------

The first cut (every block on transistors, every row met on the schematic) was read again against
the specification, together with four cases found in a second reading of the plan. Each finding
below was shown with a worked case on the first cut's own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The tank's wiring resistance was in no netlist, and capacitance-only extraction would not add
       it: 0.75 ohm a side of leads and spine takes the slow_cold start-up margin from 2.84 to 2.0.
     - high
     - The spine is drawn as a met5 rail 76 um wide a side, marked as res_generic_m5 between the
       blocks' tap pads, so extraction gives its resistance as devices; the schematic holds the same
       devices (tests/test_layout.py holds the two together). The coil leads in dioptra_lc_wiring are
       res_generic_m5, 60 um by 30 um, lengthened by the coil's skin factor. Budget 0.3 ohm a side.
     - margin bench (spine_p_ohm, spine_n_ohm, lead_ohm); project row tank_series_resistance; every
       row on the extracted core.
   * - D2
     - When EN falls, the slow copy of EN decays for about 50 ns, so an enable re-toggled within that
       time gets no boost and t90 at slow_cold nearly doubles.
     - medium
     - xrearm empties the slow copy while EN is low.
     - startup bench: a first edge, then EN low for 30 ns and a timed re-enable, at every corner
       (t90_first_ns, t90_reenable_ns, each bias node's settling time).
   * - D3
     - The trim reads the tank amplitude, which no pin gives.
     - medium
     - The procedure reads the OUTP - OUTN peak under the divider load against a target of 0.55 V
       times the highest pin-to-tank ratio (0.80; 0.797 seen at slow_cold), so the tank holds at
       least 0.55 V wherever the part is trimmed.
     - trim bench at every corner and at slow_cold with 85 C: fed from the pins, judged on the tank
       (amp_vpk), printing out_ratio; tests/test_trim.py (the pin target); doc/crossings.rst
       holds out_ratio under 0.80 at every crossing.
   * - D4
     - The Leeson estimate's tail term counts the pair twice and misses frequency modulation.
     - medium
     - The tail term comes from the tail devices' own noise at full bias, found by the nets they
       connect; FM terms for the tune line and the varactor gate bias through Kvco, for the tail
       and reference noise through the IREF pushing, and for the replica behind VBN through the
       VBN pushing, each pushing from transients of the bench.
     - phase_noise bench printing every term at every corner; tests/test_leeson.py. With the terms
       counted, the row phase_noise missed at slow_cold (-104.4 dBc/Hz after one attempt); it was
       closed by the fixes of D10 (-120.05 dBc/Hz there in the release run of 2026-12-25).
   * - D5
     - An off bank switch, its plates held at VDD, saw 2.2 V across its gate oxide at fast_hot; a
       varactor at VTUNE = 1.8 V saw 2.03 to 2.12 V.
     - medium
     - Off plates sit at VOFF (VDD/2) and on plates at VON (about 70 mV) from an EN-gated divider;
       the varactor's coupling is half its inverted capacitance, so a third of the swing reaches its
       gate; a 2 pF tail filter and line decoupling keep the tank's ripple off the code lines.
     - oxide bench (every MOSFET's gate-source, gate-drain and drain-source voltage over a cycle,
       T = 15, VTUNE at both ends, taken from the netlist so that it serves the extracted core);
       project row oxide_voltage, met on the extracted core at every corner after the third attempt
       (1.980 V at fast_hot, 1.9804 V unrounded; doc/failures.rst).
   * - D6
     - At slow_cold the mid code rose only 5.4 MHz from VTUNE = 0.9 V to 0 V against a largest bank
       step of 18.8 MHz, so a part trimmed low could not be pulled up to 2.44 GHz.
     - high
     - Varactors five times wider (1000 um a side) behind coupling MIMs of half their inverted
       capacitance; gates held at VSS and wells at VDD, which analysis showed to be the only
       arrangement that keeps the midpoint low enough at ss and -40 C (doc/failures.rst).
     - tuning bench (pull_up_mhz, pull_down_mhz, largest_step_mhz); project row pull_ratio.
   * - D7
     - The last trim step can reject the right bank code.
     - medium
     - The nearest code in frequency is chosen, T is raised until it gives the target, and the
       neighbours are read again after every change of B or T until both are stable.
     - tests/test_trim.py with the numbers of this case (returns B = 18, T = 8); trim bench at
       every corner.
   * - D8
     - At ss, 85 C, 1.62 V with high passives the untrimmed macro is weak (0.395 V, gm_ratio 1.49,
       the divider stage does not toggle).
     - medium
     - The trim is run there; the band is centred so that the trim reaches 2.44 GHz at that crossing.
       On the extracted core it returns B = 5, T = 10 with 0.597 V and the divider stage toggling
       (signoff run of 2026-12-25).
     - project rows trim_amplitude_hot_high_passives and trim_divider_hot_high_passives (slow_cold
       at 85 C); trim_divider_toggles at every corner; doc/crossings.rst.
   * - D9
     - With one device a finger the extracted core would take CI past its time limit.
     - high
     - The simulated netlist is Magic's extraction with parallel fingers folded (dioptra_lc/fold.py,
       every capacitor kept, the spine resistors' bodies tied to the tank); transients start near
       their final amplitude from a kick and are shortened to what the settling gate needs (tuning
       points of 9 ns); time steps of 10 ps (8 ps in start-up), with frequencies corrected for the
       trapezoidal rule's phase error at the run's own steps (measure.frequency). The benches of the
       extracted macro took 71 core-minutes in the signoff run of 2026-12-25.
     - CPU times and CI wall time in the README; tests/test_fold.py; tests/test_measure.py
       (trapezoidal correction).

Review of the extracted macro
-----------------------------

The drawn and extracted macro, with two rows missed, was read against its own waveforms, and the
plan's last two sections (closing the phase-noise miss, and the frequency-lock search) were read
again. Each finding below was shown with a worked case. D12 and D13 concern the frequency-lock
search, which is not built yet; they stay open here and in signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D10
     - At slow_cold the NMOS half is driven into deep triode once a cycle: at mid codes the least
       NMOS drain-source voltage over a cycle was 26 mV with the gate 1.01 V above the drain, because
       VBN followed the tail's target voltage while the tank common mode fell with the PMOS VSG. The
       pair's capacitance then followed the amplitude and the IREF pushing read -265 MHz/mA.
     - high
     - VBN from a divider at 0.54 of the supply, with an enable boost (doc/failures.rst, attempt 3);
       then the mirror's fixed units on a filtered gate line with a bypass released after the tail
       settles, and the varactor gate bias halved (attempt 4). The pushing against T at slow_cold
       before and after is in doc/pushing_sweep.csv (``make pushing-sweep``).
     - whole bench at every corner (nmos_vds_min_v, project row nmos_vds_min); phase_noise bench at
       every corner with each term and the pushing; trim bench (trim_phase_noise) at every corner.
   * - D11
     - An off-going bank cell's plates took about 20 us to settle at slow_cold, because the cell's
       pfet_01v8 pull-up had 0.83 V of VSG there; an off cell reads about 0.7 fF more with its
       plates low, so a step of 15 cells read about 0.25% off for microseconds.
     - medium
     - pfet_01v8_lvt 0.84/0.35 pull-up, redrawn; the plate-bias divider four times stiffer; the
       whole macro's code step at slow_cold read against a fresh start (doc/trim.rst).
     - code_step bench at every corner (row code_step_settle against the tester's 1 us hold);
       dioptra_lc/code_step_macro.py, run outside CI (``make code-step-macro``).
   * - D12
     - Counting a window of the frequency-lock search in ngspice costs more CPU than CI has, and a
       filtered bias line relaxing over microseconds cannot be shown settled with the tank running.
     - high
     - For the bias line, built: the filtered mirror line is judged against its operating point
       20 ns after the bypass opens, and its settling from the enable edge and after a change of T
       is shown with the tail network alone. For the search: open, with the frequency-lock search.
     - bias bench at every corner (rows bias_settle_enable, bias_settle_code, bias_line_release);
       startup bench (row startup_mirror_line). The search's benches are not built.
   * - D13
     - A TSPC divide-by-2 clocked at 2.77 GHz pushes its precharged nodes to 2.34 V at fast_hot.
     - medium
     - Open, with the frequency-lock search: the prescaler is not built yet.
     - not built; listed in signoff/pending.
   * - D14
     - The tank spine's inductance is in no netlist: about 0.5 nH/mm differential, 0.08 nH to the
       bank on average, lowering the frequency by about 0.25% at B = 31.
     - low
     - The estimate and its effect on the band and the bank step are stated in the README; the
       drawing is unchanged.
     - README (Layout).
   * - D15
     - Documents named no trim condition; a part trimmed at 27 C falls under 0.5 V at 85 C.
     - medium
     - Trim at 85 C, 1.62 V stated; 0.5% tied to it; request line and model defaults worded.
     - documents only.
