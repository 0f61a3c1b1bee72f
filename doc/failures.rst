Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix that is in the tree.

Tank at 3.56 GHz on first assembly
   The whole bench at tt ran at 3.56 GHz. The pair, buffers, coil and wiring came to about 0.3 pF
   differential instead of the 1.2 pF budgeted, and the varactor mean to 0.1 pF instead of 0.28 pF,
   so about 1.1 pF of the 2.13 pF tank was unassigned. Two antiparallel 17 um cap_mim_m3_1 across the
   tank (about 1.18 pF differential at tt) were added to vco_core, sized so that the band margins at
   slow_cold and fast_hot are about equal.

Divider input stage dead at ss, -40 C, 1.62 V
   With pfet_01v8 and nfet_01v8 the thresholds add up to more than the 1.62 V supply, so the
   self-biased inverter sat in weak inversion with a gain under one at 2.44 GHz and never crossed
   20% and 80% of VDDD. The first stage uses nfet_01v8_lvt and pfet_01v8_lvt.

Divider input stage missing its thresholds at tt
   With 7 um coupling capacitors and a 2/4 um inverter the swing was 1.04 V centred at 0.85 V. The
   coupling capacitors grew to 10 um and the PMOS was widened to put the trip point near VDDD/2.

Varactor slope low at slow_cold
   With L = 0.5 um the C-V midpoint sat at 1.07 V and Kvco at 0.9 V was 0.3 of its peak, because the
   long-channel threshold with the well at VDD put inversion too high. L = 0.2 um lowers the
   threshold and keeps the midpoint between 0.84 and 1.03 V.

Bank steps short with 4.85 um capacitors
   Each step came to 20 fF instead of 25 fF, because the cell's off residue is taken from its on
   capacitance. The capacitors grew to 5.45 um and the switch to 24 um.

Tail current low
   Without a resistor in the diode leg the mirror diode sat near 0.8 V against a tail at 0.24 to
   0.41 V, and the tail ran 6 to 9% low. A 2.1 kohm res_high_po in the diode leg brings every corner
   within -6% to +4%.

Trim legs slow to switch at slow_cold
   The gate line sits near 0.85 V, where a 1.8 V CMOS switch at ss, -40 C and 1.62 V is about
   800 kohm, so the 16-unit leg took hundreds of ns to turn on. The switches are low-threshold.

Pair bias slow after enable
   VBN must charge both coupling capacitors of the NMOS pair by nearly 2 V after an enable edge, which
   took over 140 ns at slow_cold on the replica current alone. Four more units feed the replica
   mirror for about 45 ns after the edge.

Parameter expressions in a cell's schematic
   vco_pair sized its coupling capacitors and their bottom plates with .param expressions, which the
   sign-off netlist reader turned into an empty value, and ngspice stopped with a fatal error. The
   circuits carry literal values.

Bench control scripts
   Several bench faults were met and mended: a '>' in a let line was taken as output redirection, so
   comparisons use 'gt' and 'ge'; vectors made with let vanish when the next analysis opens a plot,
   so values that later analyses need are kept in 'set' variables; .noise wrote nothing under a
   deck-wide .save, so each analysis names its own saves; a meas for the coil's self-resonance printed
   an extra figure, so it is found by interpolation instead; and a toggle flag that started at one
   stayed one when its transient failed, so it is now counted from the waveform.
