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
