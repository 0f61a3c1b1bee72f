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

Varactor unable to pull the mid code up at slow_cold
   With 200 um varactors the mid code at ss, -40 C, 1.62 V rose only 5.4 MHz from VTUNE = 0.9 V to
   0 V against a largest bank step of 18.8 MHz: the C-V midpoint sat near 1.05 V, so the varactor
   was near its least capacitance at mid-tune. Four arrangements were simulated with the tuning
   bench at that corner. The well on VTUNE lowered the threshold but accumulated at low VTUNE, and
   the pull up fell to 0.9 MHz. A gate bias of +0.15 V moved the midpoint up, 3.3 MHz. 400 um a side
   gave 9.0 MHz. 1000 um a side behind 20 um coupling MIMs gave 10.5 MHz against the 9.4 MHz that
   half the largest step needs. The varactor is now 1000 um a side, gates at VSS, well at VDD; the
   coupling MIM is half its inverted capacitance, which also keeps its oxide under 1.98 V.

Gate oxide over 1.98 V on the bank and the code lines
   The off bank plates, held at VDD, carried the tank swing against a grounded switch gate: 2.2 V
   across the oxide at ff, 85 C, 1.98 V. The on cells' plates at VSS, and the code lines, picked up
   the tank's ripple through the switch overlap and the tail node, and lifted on-cell gates past the
   supply. Off plates now sit at VOFF (about VDD/2) and on plates at VON (about 50 mV) from an
   EN-gated divider with MIM decoupling; every code line has a 3 um by 2.5 um gate decoupler
   returned to VON; and a 2 pF MIM from the tail to VSS keeps 2f0 off the tail node.

Band moved by the larger varactor and by extraction
   The 1000 um varactors added their fixed capacitance to the tank, and the extracted core added its
   wiring, so the band fell: with 17 um fixed MIMs the extracted core gave 2.051 to 2.391 GHz at tt,
   and tune_high at slow_cold came near the 2.52 GHz limit. The fixed MIMs are now 13.3 um, sized
   from the extracted core's own capacitance so that both band edges keep about the same margin.

Extracted core too slow to simulate in CI
   Magic extracts every finger as its own device: 1093 MOSFET lines in the core instead of 173 in
   the schematic, and the whole bench ran about four times slower. dioptra_lc/fold.py merges the
   identical parallel fingers of one device into a single instance with the summed width and m,
   and keeps every capacitor and metal resistor; the folded core has 204 MOSFET lines.

Probes lost in the flat extracted netlist
   Benches probed nets inside the core's blocks (the pair's drains, the bank's tap nets) by their
   hierarchical names, which the extracted core does not have. Every net that a bench probes is a
   port or a top-level net of vco_core (PAIRP, PAIRN, BANKP1 to BANKP8, BANKN1 to BANKN8, TAIL,
   VBN, VARGATEP, VARGATEN, PAIRGATEP, PAIRGATEN), labelled in the layout's top cell.

Off-state current printed negative
   The off bench first printed the supply source's current as ngspice reports it, flowing into the
   source's positive node, so the figure was negative and the lone upper limit was met only by its
   sign. The bench negates it and takes the reference current out of the sum.

Lowest frequency above its limit at fast_hot on the extracted core
   With 13.3 um fixed MIMs the extracted core gave f_low 2.3661 GHz at fast_hot against the
   2.36 GHz limit, while slow_cold kept 2.5705 GHz against 2.52 GHz (signoff sim tuning on the
   extracted core, one run at each corner). Both edges move with the fixed capacitance, so the MIMs
   were sized from the two readings to give each edge the same relative margin: 13.75 um. They
   were sized again once the spine's own capacitance reached the tank (below).

Spine capacitance missing from the extracted tank
   Magic extracts the met5 under each res_generic_m5 marker as the resistor and gives the body's
   capacitance to a net of its own with no conductor to either end; signoff holds such a net with
   a 1e15 ohm resistor to ground. The 18 body nets carried about 100 fF a side to VSS and up to
   35 fF to the pair gates, the tail and the slow enable node, none of it on the tank. Tying each
   body to the middle of its resistor (dioptra_lc/fold.py --spine, with the names from
   layout/vco_core.py) lowered the band by about 2% (f_high 2.4844 GHz at slow_cold against
   2.52 GHz); the fixed MIMs went from 13.75 um to 12.9 um, sized from the two band edges to give
   them equal margins.

Slow enable node over 1.98 V at fast_hot
   With the extracted core the oxide bench found 1.988 V across the boost inverter's gate (xbin)
   and the re-arm switch (xrearm) at fast_hot, and 2.006 V once the spine bodies were tied: the
   delay capacitor xcdly had ENSLOW on its top plate, right under the tank spine, which put 28 fF
   of the tank's swing onto a node held only by the 97 um delay resistor. xcdly now has ENSLOW on
   its bottom plate and VSS on its top plate, which screens it; the coupling fell to 5 fF.

Frequency still drifting after a short run at slow_cold
   At slow_cold a 60 ns run of the extracted macro at code 0 read 2.5706 GHz over its first 10 ns
   and 2.5788 GHz at 57.5 ns, still rising; at fast_hot it did not move. The kick shifts the tank's
   common mode, which the coupling MIMs carry to the pair gates and the replica node VBN (about
   45 mV), and they relax through the 7 kohm gate resistors and the replica with about 30 ns;
   the tail voltage follows, and with it the frequency (about 0.3 MHz a millivolt). A varactor
   bias resistor a quarter as long gave the same drift, so it is not the cause. The trim bench now
   takes its figures from an 80 ns run at the codes that the procedure returns; the tuning bench's
   7 ns points keep a reading below the settled frequency at slow_cold, which only lowers f_high
   there and moves adjacent codes alike.

Frequencies read low by the trapezoidal rule
   ngspice's trapezoidal rule turns each step h by 2 atan(w h / 2) instead of w h, so an
   oscillator reads low by about (w h)^2 / 12: runs of the extracted macro at 2.5, 5 and 10 ps
   steps read 2.32650, 2.32572 and 2.32253 GHz at the same point. measure.frequency now solves
   for the w that makes the run's own steps add up to the cycles counted; the three runs then give
   2.32676, 2.32675 and 2.32666 GHz, so the benches run at 10 ps steps for half the CPU time.

Start-up figures refused at a repeated time stamp
   On the schematic at tt (signoff sim --schematic of 2026-12-25) the startup bench printed no
   figure: ngspice wrote several rows at 115 ns, the falling enable edge, where it cuts its step at
   the source's breakpoint, and the reader refuses time that does not rise. The startup post now
   keeps the last row of each repeated time stamp (measure.collapse_repeats), the accepted solution;
   time that goes backwards is still refused. The post, run again on that run's waveform, gives
   t90 = 51.5 ns.

Tuning points not settled when shortened
   To fit the CI budget the tuning points were cut from 10 ns to 7 ns, and the post refused bank
   code 0 at slow_cold and fast_hot (the amplitude moved 3.0% and 4.9% between the last two
   2.5 ns windows): the 1 pC kick overshoots the final amplitude by up to 7%, which decays over
   about 5 ns. At 8 ns with 2 ns windows the post refused code 24 at tt and in four mismatch
   samples (2.3%). The points are now 9 ns long, measured over the last two 2 ns windows.

Model amplitude 12% low from its common-mode resistors
   The first model held each tank node at the common mode through 1 kohm to a fixed voltage, which
   also loads the tank differentially with 0.5 mS, about 12% of its loss, and the model's amplitude
   at tt came out 12 to 13% under the transistors' while its frequency agreed within 0.18%. The
   common-mode current now follows the mean of the two tank nodes, so the differential mode sees
   no load, and the amplitude agrees within 2.3% at tt.

Model frequency low at high bank codes at slow_cold
   At slow_cold the model read 0.47% under the transistors at B = 31 and within 0.02% at B = 0. A
   large-signal shrink of the bank's steps was suspected and measured (describing function at
   B = 0 and 31): the steps come out 1.0005 times their small-signal value there, so that is not it.
   The cause is the pair: at ss, -40 C and 1.62 V its capacitance under a large swing changes by
   about 40 fF between 0.5 and 0.9 V of amplitude (-28 fF at 0.5 V, +11 fF at 0.9 V against small
   signal), and the model holds it at its value for the mid-code amplitude, while the amplitude
   falls from 0.83 V at B = 0 to 0.61 V at B = 31. The error stays within the 1% of the row; the
   bank scaling from the describing function is kept, since it costs two short runs.

Model parameter out of bounds at fast_hot
   The fit of the core's describing function against amplitude shares the small-signal conductance
   between the core's loss and the pair's transconductance, and at fast_hot it put the loss at
   -0.07 mS, which the model's parameter bound refused, so ngspice ran nothing. Only the sum is
   fixed by the data, so loss_fixed no longer has a lower bound.

Trim bench crashed on the phase-noise result
   The phase-noise estimate returns its figures with the name of the netlist it ran on, and the
   trim bench first merged the pair into its figures as if it were a dictionary. A unit run of the
   estimate at B = 14, T = 5 caught it before the signoff run reached that step; the bench now
   unpacks the two.

Phase noise at slow_cold misses once the frequency-modulation terms are counted
   With the tail term taken from the tail devices at full bias and the modulation terms added
   (design review D4), the estimate at slow_cold is -105.2 dBc/Hz against -108. The reference and
   bias noise push the frequency by -260 MHz per mA of IREF there, because the pair's capacitance
   rises with amplitude at ss, -40 C and 1.62 V (previous entry). A run with 10 uA into VBN moved
   it by 101 mV and the frequency by -109 MHz/V, and .noise puts 80.6 nV/rtHz on VBN at 1 MHz: 55%
   from xref (w = 4, l = 0.5), 32% from xreps (w = 1.2, l = 0.5), 9% from the mirror diode and 5%
   from the pmos replica mirror. Together that is about -104 dBc/Hz through VBN alone.

Phase noise, attempt 1: the replica behind VBN
   xref (one 4/0.5 finger) and xreps (1.2/0.5) made 87% of VBN's flicker noise. Both became stacks
   of L = 0.5 fingers: xref 4 in series and 4 in parallel, still a half unit, and xreps 4 in series
   and 2 in parallel at 2 um, which brings VBN back to within 4.2 mV of its old value at every
   corner. A single longer device of the same area moved VBN by up to 48 mV, because its current
   does not follow the mirror's over the corners. VBN's noise at 1 MHz at slow_cold fell from 80.5 to
   29 nV/rtHz. The estimate then also gained the term it lacked: VBN's own noise through its
   pushing (-112 MHz/V at slow_cold, from 5 uA steps into VBN), which had been left out, so the
   earlier -105.2 dBc/Hz read about 3.5 dB optimistic. With the term counted, slow_cold went from
   about -101.5 to -104.4 dBc/Hz, still short of -108. The rest is the mirror diode's flicker noise
   through the IREF pushing (-105.5 dBc/Hz). DRC, LVS, the start-up margin (2.81) and t90 (56.8 ns)
   did not change.

Crossings printed no trim figures
   The trim bench reads the temperature for its phase-noise run from SIGNOFF_TEMP, which the
   crossings runner did not set, so both trim crossings printed an error instead of figures. The
   runner now passes the temperature with the other settings.

Phase noise, attempt 2: a filter on the mirror's gate line (screened, not built)
   The mirror outputs, the trim switches, the xref stack and the NBIAS filter were moved onto a gate
   line of their own, fed from the diode node through 1.06 Mohm of res_high_po with 5.5 pF of MOS
   capacitance (a pole at 27 kHz at slow_cold), and bypassed by an lvt nmos on BOOSTON in parallel
   with an lvt pmos on ENSLOW during the enable boost. This was simulated only on an edited copy of
   the extracted netlist, with the estimate referring the mirror's noise through the reference's
   low-frequency gain, because the gain at 1 MHz would cancel the filter (on the unchanged core that
   reading is -104.75 dBc/Hz at slow_cold). The reference term fell from -106.0 to -117.3 dBc/Hz and
   the total at slow_cold to -109.6 dBc/Hz (tt -117.3), with the VBN term, -112.5, now the largest.
   Start-up was not intact: t90 rose to 69 ns on the first edge and 80 ns on re-enable at
   slow_cold, and when the boost ends the tail's settling couples onto the now high-impedance line,
   which is left 6 to 8 mV off and relaxes over about 6 us, raising the amplitude at tt by 2.8%. A
   single 4 um nmos bypass did not conduct at ss, -40 C and 1.62 V and left the line 28 mV low.
   The attempt was not drawn. The next one opens the bypass on a delay of its own, after the tail
   has settled, with slow edges.

Phase noise, attempt 3: the pair's gate bias from the supply (design review D10)
   VBN was set from the tail's target voltage, while the tank common mode sits a PMOS VSG below VDD
   and falls at ss, -40 C. At slow_cold the NMOS gates' DC stood about 0.32 V above their drains,
   the drain came within 26 mV of the tail at the bottom of each swing, and the pair's capacitance
   followed the amplitude. The pushing sweep (doc/pushing_sweep.csv, label replica_bias, written by
   dioptra_lc/pushing_sweep.py on the extracted core as it was before this change) shows the
   mechanism: at slow_cold the pushing by IREF falls from +43 MHz/mA at T = 0 to -248 at T = 8 and
   -413 at T = 15, in step with the least NMOS drain-source voltage over a cycle (150, 19 and
   -7 mV). VBN now comes from a divider at 0.54 of the supply (0.873, 0.976 and 1.075 V at
   slow_cold, tt and fast_hot), so that it follows the tank common mode. The same sweep on the
   drawn and extracted core with this bias (label divider_bias) reads -9.8 MHz/mA at T = 8 and
   -210 at T = 15, with the least drain-source voltage at 69 and 15 mV; the whole bench prints that
   voltage (59 mV at slow_cold, 195 mV at tt and 303 mV at fast_hot at mid codes) and the project
   row nmos_vds_min holds it at 50 mV or more at every corner.
   Two faults came with the divider and were mended before it was drawn. At 0.54 VDD the NMOS half
   conducts too little after an enable edge to pull the tank down from VDD quickly, so a second
   slow copy of EN now shorts the upper resistor for about 30 ns (xboost). A 0.15 um enable switch
   of this width leaked 0.82 uA through the divider at fast_hot with EN low; it is now 0.3 um long.

Phase noise, attempt 4: the mirror's gate line filtered, with a bypass released after the tail settles
   With VBN mended, the mirror diode's flicker noise through the remaining pushing was the largest
   term. The fifteen fixed units now take their gates from a line of their own, MIRROR, fed from
   the diode through 1.2 Mohm of res_high_po with 5 pF of lvt MOS capacitance, a pole near 27 kHz.
   The trim legs stay on the diode's line, so a change of T still settles in nanoseconds. A bypass
   holds the line on the diode from each enable edge until a slow copy of EN crosses an inverter,
   83 to 134 ns later (bias bench), when the tail has settled (attempt 2 released it at the end of the boost, and
   left the line 6 to 8 mV off). Three faults of the bypass were met on the way. An nmos switch alone
   hardly conducts with its source near 0.85 V at ss, -40 C, 1.62 V, so a pmos lvt switch lies in
   parallel, in an n-well of its own on IREF so that its body effect does not switch it off. Fast
   edges on the two gates put their overlap charge onto the line when the bypass opens: the pmos
   gate now comes from a slow inverter and the nmos width is set so that the two charges cancel,
   which leaves the line within 0.2 mV of its operating point 20 ns after release (bias bench,
   line_release_mv). The varactors' gate bias resistors fell from 10.7 to 5.2 um (about 5.5 kohm),
   which lowers their noise on the gates below the corner with the gate capacitance. Drawn and
   extracted, the estimate at mid codes reads -120.05 dBc/Hz at slow_cold, -117.06 at tt and
   -118.13 at fast_hot, with the IREF pushing at slow_cold at -14.0 MHz/mA, and -114.3 to
   -117.2 dBc/Hz at the trimmed codes, the hot crossing with high passives included (signoff run
   of 2026-12-25). The mirror keeps its headroom: under oscillation at slow_cold the tail sits at
   0.250 V at T = 8 and 0.223 V at T = 15 (doc/pushing_sweep.csv), above the units' 0.12 V of
   saturation voltage at that corner.

Phase-noise estimate: a flicker corner that jumped with the bias
   The old estimate read the flicker corner from the noise spectrum at 100 MHz. At ss, 85 C, 1.62 V
   with high passives (the trimmed codes B = 5, T = 10) the thermal noise of the varactor gate
   resistors makes a shelf that ends near 10 MHz, which that reading took for the corner: 9.8 MHz,
   and -104.4 dBc/Hz, against 9 kHz with a 1% change of bias. The corner now comes from a fit of a
   white and a 1/f part between 1 kHz and 1 MHz (leeson.flicker_corner_fit), below the gate
   coupling corner; the reading at 100 MHz is still printed, as fc_100mhz_khz. The pair bias noise
   is now applied at the mean of the two gates: a differential offset of 10 mV either way on the
   pair's gates, forced in a transient, left the frequency at 2.27721 GHz against 2.27706 GHz with
   none, so only the common part pushes.

Bypass gate line over 1.98 V at fast_hot
   With the bypass inverter drawn under the spine, BYPASSB reached 2.035 V at fast_hot in the oxide
   bench, from the tank's ripple through the spine body and from IREF through the pmos switch's gate
   overlap. The screen over the tail's logic was extended over the inverter, and MOS capacitors to
   VSS on BYPASS and to VDD on BYPASSB hold both lines.

Oxide row, attempt 3: a screen over the tail's logic and filters on the logic inputs
   At fast_hot the logic inputs held at VDD carried 3 to 16 mV of tank ripple, almost all of it from
   the spine body over the tail: 2.0 fF onto EN, 1.0 fF onto T0, 5.0 fF onto ENSLOW and 0.4 to
   0.5 fF onto ENB and each inverted code line. Where the spine crosses the tail, a VSS screen on
   met3 and met4 now lies over the enable logic, the delay lines and the trim channels, and the slow
   enable nodes rise on met3 under it. What the screen leaves on EN comes through the pair's MIM
   edge, and the trim lines pick up the ripple of IREF through the trim switches. A new block,
   vco_inputs, puts 2.1 kohm of res_high_po and a MIM to VSS on each of EN (30 um) and T3 to T0
   (12 um). On the extracted core the oxide bench now reads 1.9804 V at fast_hot: 0.4 mV of ripple
   on the slow enable node above a 1.98 V supply, which the bench prints to the millivolt as 1.980.

Bank plates settling over 20 us at slow_cold (design review D11)
   An off-going bank cell's plates are pulled up to VOFF by the cell's local inverter. Its
   pfet_01v8 had 0.83 V of VSG at ss, -40 C, 1.62 V, under its threshold there, and the plates took
   about 20 us to settle, while an off cell reads about 0.7 fF more with its plates low. The code-step
   run behind the hold time of doc/trim.rst ended at 900 ns and measured against its own end, so it
   could not see this. The pull-up is now a pfet_01v8_lvt 0.84/0.35, and the divider that sets VOFF
   and VON is four times stiffer, so that 15 cells turning off at once do not drag it. The bank bench
   benches/code_step.sp turns 15 cells off and on again with the tank running and reads the plates'
   settling within 0.1 V of their line at every corner (row code_step_settle against the tester's
   1 us hold); the whole macro's code step at slow_cold, read against a fresh start at the new
   codes, is in doc/trim.rst.

Tuning points unsettled at slow_cold with the supply-referred VBN
   With VBN from the divider, each tuning point at slow_cold overshoots to about 0.76 V 2 ns after
   its kick and falls towards 0.70 V as the pair's gate bias relaxes, so the last two windows of a
   9 ns point differed by 2.02% at B = 18, VTUNE = 1.8 V and the bench gave no figures. A kick of
   9.2 mA in place of 10 mA made no difference (2.09%): the overshoot is the bias, not the kick.
   Points at slow_cold now run 11 ns; the other corners keep 9 ns.

Band moved down by the bank's new pull-ups
   With the bank's new cells (lvt pull-ups and a stiffer plate bias, D11 above) the band moved down
   by about 1%: on the extracted core the tuning bench read
   f_high 2.537 GHz at slow_cold against 2.52 (0.7% of margin) and f_low 2.311 GHz at fast_hot
   against 2.36 (2.1%). The fixed tank MIMs went from 12.9 to 12.6 um a side, which gives 2.561 GHz
   and 2.326 GHz (1.6% and 1.5%) in single-corner runs of the tuning bench.

Model bench on a latched operating point
   The model bench measures the admittance of the macro without its coil, and so without the coil's
   DC short across the tank. In the AC deck, which steps through its points with alterparam and
   reset, the operating point at tt and slow_cold settled on latched solutions, one side of the PMOS
   pair high and the other low, with the pair's conductance positive (+6 mS in place of -10 mS); the
   same deck started afresh at B = 16 found the symmetric one. The model's small-signal resonance
   then sat 3.5% below the transistors' and model_agreement read 3.1% at tt and 2.3% at slow_cold.
   The AC deck now holds the tank at DC through a 1 H feed across the coil terminals (0.07 nS at 2
   GHz) and refuses a point whose tank nodes differ by over 1 mV at the operating point; the
   agreement is 0.11%, 0.21% and 0.14% at tt, slow_cold and fast_hot (release run of 2026-12-25).
