dioptra-lc datasheet
====================

dioptra-lc is a 2.44 GHz cross-coupled LC voltage-controlled oscillator, delivered as a hard macro
in SKY130 for the frequency synthesizer of a 2.4 GHz wireless microcontroller. A complementary pair
drives a tank made of a lumped 2 nH differential coil, a 5-bit bank of switched MIM capacitors and
inversion-mode PMOS varactors on a 0 to 1.8 V tune line. Two source followers carry the tank to
the divider. Production trim sets the bank code B and the 4-bit tail-current code T, so that
mid-tune lands within 0.5% of 2.44 GHz at the supply and temperature of the trim, with at least
0.5 V peak differential on the tank.

Every figure in this datasheet names its source: **E** is the macro with its core drawn and
extracted (capacitance and the spine's metal resistors), with the buffers, coil model and wiring
as schematics; **S** is the schematic; **M** is the Verilog-A model; **L** is a Leeson estimate,
because ngspice has no periodic noise analysis. Unless a row says otherwise the figures come from
`signoff run signoff/dioptra_lc.toml --release -j 6` of 2026-12-25 on the extracted core.

Block diagram
-------------

::

                          VDD
                           |
                 +---------------------------+
                 | vco_pair: PMOS, DC cross  |
  VTUNE --+      |                           |
          |    TANKP ---------------------- TANKN --MIM--> vco_buffer x2 --> OUTP, OUTN
  vco_varactor (MIM-coupled gates) |  coil 2L = 2 nH, Q = 8 (off the core)
  vco_bank B[4:0], fixed MIM ------+
                 | vco_pair: NMOS lvt,       |
                 | MIM cross, gates at VBN   |
                 +---------------------------+
                           | TAIL
        IREF, EN ---> vco_tail (mirror, VBN, NBIAS) <--- T[3:0]
                           |
                          VSS

The drawn core (vco_core) holds the pair, the tail mirror with its bias, the bank and the
varactors; doc/vco_core.png shows it. The coil is a separate inductor whose model is
circuits/coil.spice.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply and one substrate ground
   * - EN
     - input
     - CMOS
     - high enables the tail, the pair bias and the buffer bias
   * - IREF
     - input
     - 200 uA into the pin
     - reference current; the pin sits near 0.8 V and is pulled to VSS while EN is low
   * - VTUNE
     - input
     - 0 to 1.8 V
     - fine tuning from the loop filter; frequency falls as VTUNE rises; mid-tune is 0.9 V
   * - B4 to B0
     - input
     - CMOS
     - bank code; 31 switches every capacitor in, the lowest frequency
   * - T3 to T0
     - input
     - CMOS
     - tail current (15 + 2T) x 66.7 uA, so 1.0 mA at T = 0, 2.07 mA at 8 and 3.0 mA at 15
   * - OUTP, OUTN
     - output
     - 0.52 to 0.55 V DC
     - buffered tank, each to be AC-coupled into one divider input

Mid codes are B = 16, T = 8 and VTUNE = 0.9 V.

Absolute limits
---------------

The core uses 1.8 V thin-oxide devices only. The supply must never exceed 1.98 V, and no input may
go below VSS or above VDD. At 1.98 V the tank's swing rides on the supply, so the design keeps
every thin-oxide terminal pair within 1.98 V over a cycle: the bank's off plates are held at
about VDD/2 and its on plates at about 70 mV, and a third of the swing reaches the varactor gates.
The oxide bench measures the largest gate-source, gate-drain or drain-source voltage of any
MOSFET over a cycle at T = 15 with VTUNE at 0 and 1.8 V (E):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest terminal voltage
     - Limit
   * - tt
     - 1.944 V
     - 1.98 V
   * - slow_cold
     - 1.936 V
     - 1.98 V
   * - fast_hot
     - 1.980 V (1.9804 V unrounded)
     - 1.98 V

At fast_hot every device between the rails already sees the 1.98 V supply; the bench prints to the
millivolt, and the 0.4 mV above the supply is ripple at f0 and 2 f0 on the slow enable node inside
the tail, with 0.3 mV on EN at the buffers' enable gates. The core filters EN and T3 to T0 (2.1
kohm and a MIM to VSS on each) and screens its logic from the tank spine. Drive EN, B and T from
CMOS outputs; the bench drives them through 1 kohm.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Reference current into IREF
     -
     - 200 uA
     -
   * - VTUNE
     - 0 V
     - 0.9 V
     - 1.8 V

The corners simulated are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The crossings of
those ranges (ss and ff at both temperatures and supplies, with passives against transistors) are
in doc/crossings.rst.

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners unless the row says otherwise. The limit column is
the specification's, or the project's own where marked.

.. include:: characteristics.rst

The band rows hold at every corner. The least overlap of adjacent codes is 33.84 to 33.89 MHz in
five fixed-seed mismatch samples at tt (E). At the crossings of the ranges (doc/crossings.rst,
outside CI) the untrimmed macro is weakest at 85 C with high passives, where the trim still
returns codes with at least 0.5 V on the tank and the divider stage toggling.

The phase-noise rows are Leeson estimates with frequency-modulation terms, taken with the core
extracted (L on E). At mid codes the estimate is -117.1 dBc/Hz at tt, -120.1 at slow_cold and
-118.1 at fast_hot, against the specification's -108 and the stretch goal of -116 at tt. At the
codes that the trim returns it is -115.8 to -117.2 dBc/Hz over the corners, and -114.3 dBc/Hz at
ss, 85 C, 1.62 V with high passives, where the trim needs T = 10. The pair's NMOS gates are biased
at 0.54 of the supply, so that they follow the tank common mode and the pair stays out of deep
triode (least NMOS drain-source voltage over a cycle 59 mV at slow_cold, 195 mV at tt), and the
mirror's fixed units take their gates through a 27 kHz filter.

Curves
------

.. image:: tuning.png

Frequency against VTUNE for all 32 bank codes at T = 8 from the Verilog-A model (M), with the
model bench's own transistor points (E) at B = 0, 8, 16, 24 and 31 and VTUNE 0, 0.9 and 1.8 V.
The table behind it is doc/model_curves.csv, written by `make model-curves`.

.. image:: startup.png

Start-up envelope at mid codes from a 1 mV imbalance (E): EN rises at 5 ns, falls for 30 ns at
115 ns and rises again at 145 ns.

.. image:: phase_noise.png

Phase noise against offset at mid codes (L on E), at tt and at the worst other corner, with each
term of the estimate: Leeson's (tank, core, tail near 2 f0), the tune line and the varactor gate
bias through Kvco, and the tail devices, the reference and the pair gate bias through the
pushing.

.. image:: vco_core.png

The drawn core, rendered from the GDS that `make layout` builds.

Trim procedure
--------------

Each part is trimmed once at test, at 85 C and 1.62 V, where a code gives the least amplitude, so
that the tank keeps at least 0.5 V over the whole supply and temperature range. A part trimmed at
27 C and 1.8 V falls under 0.5 V on the tank at 85 C. The 0.5% holds at the supply and temperature
of the trim. At fixed codes the frequency moves by more than that over the ranges.

doc/trim.rst is the production procedure. In brief: with VTUNE at 0.9 V, the tester measures the
frequency and the OUTP - OUTN peak under the divider load at the codes that the procedure asks for.
The bank code is found by successive approximation at T = 8, then the least T that reaches the
target on the pins (0.44 V, which is 0.55 V on the tank at the highest pin-to-tank ratio, 0.80),
then the neighbouring bank codes are read again after each change of B or T until both are
stable. A part that lands more than 0.5% from 2.44 GHz or short of the target gets an error and
no codes. It takes 10 to 15 measurements. The codes must be held for 1 us before each measurement.
On the extracted macro at slow_cold, the
frequency after a bank step that turns 15 cells off is within 0.05% of a part started at the new
codes 220 ns after the step and within 0.0002% at 1 us; after a tail code step it is within 0.05%
within 10 ns at every corner (E, runs outside CI that doc/trim.rst describes).

Behavioural model
-----------------

model/dioptra_lc.va is a Verilog-A view of the macro with the same pins, for OpenVAF and
ngspice (`make model` compiles it; load it with `osdi build/model/dioptra_lc.osdi` in .spiceinit).
It is a tank (the coil's series L and R with shunt C and G, the capacitance against B and VTUNE,
the loss against B and VTUNE) with a saturating negative conductance i = -Isat tanh(gm v / Isat),
whose gm and Isat scale with the tail code and the reference current. The buffers are a linear
gain to OUTP - OUTN. The model starts from a small charge that each rising EN edge puts into the
tank. Its parameters are fitted at each corner by the model bench from block simulations of the
extracted core: the coil's admittance, the AC admittance of the rest of the macro against code,
VTUNE and tail code, and its describing function against amplitude and VTUNE. The capacitance is
the large-signal value at the amplitude where the describing function meets the coil's loss.

The parameter defaults in model/dioptra_lc.va are placeholders, not a fit, and put the frequency
several percent off. The fitted card of a corner is the .model line that the model bench writes to
model_params.txt in its run folder (build/signoff/dioptra_lc/spec/model/CORNER after `signoff
run`). Use that card.

At each corner the model bench compares the model with transients of the extracted macro at
B = 0, 8, 16, 24 and 31 and VTUNE = 0, 0.9 and 1.8 V (T = 8):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest frequency error
     - Largest amplitude error
   * - tt
     - 0.11%
     - 1.9%
   * - slow_cold
     - 0.21%
     - 2.7%
   * - fast_hot
     - 0.14%
     - 5.5%

The specification allows 1% in frequency. The model holds the pair's large-signal capacitance at
its value for the mid-code amplitude, while the amplitude at slow_cold falls from 0.91 V at B = 0
to 0.63 V at B = 31, so its error there grows with the bank code (largest, -0.21%, at B = 31).
The amplitude is a second figure and is not judged. Over all 32 codes the model gives a band of 2.104
to 2.565 GHz at slow_cold, 2.209 to 2.655 GHz at tt and 2.323 to 2.748 GHz at fast_hot, with
adjacent codes overlapping by at least 31.8 MHz (M).

Application notes
-----------------

Coil
   The macro expects a symmetric differential coil of 2.0 nH with Q of 8 at 2.44 GHz between its
   tank terminals, with about 140 fF of oxide capacitance to the substrate at each end, as in
   circuits/coil.spice. The leads from the core's tank pads are part of the macro's wiring
   (res_generic_m5 of 60 um by 30 um a side) and count towards the budget of 0.3 ohm a side of
   series resistance. A coil of lower Q lowers the amplitude and the start-up margin; a larger
   inductance moves the band down.

Reference current
   IREF must be a 200 uA current source into the pin. The frequency moves by +59 MHz per mA of
   IREF at tt, -14 at slow_cold and -4 at fast_hot (E). The mirror's fixed units take their gates
   through a 1.2 Mohm and 5 pF filter, so the reference's noise above about 30 kHz reaches the tail
   only through the switched legs that are on; the estimate counts the reference source as 1 Mohm of
   output resistance.

Loop filter
   VTUNE drives the sources, drains and channels of the two varactors, so its load is capacitive.
   Kvco at 0.9 V is 79 to 99 MHz/V at mid codes (E, tuning bench), and the pull from 0.9 V to
   either end is larger than half the largest bank step at every corner. A part trimmed at 85 C
   does not reach 2.44 GHz on its trimmed bank code at -40 C and 1.98 V, so the synthesizer must
   be able to select the bank code again. The harness models the filter as 1 kohm and 10 pF.

Enable sequencing
   Apply VDD, IREF and the codes, then raise EN. The tank reaches 90% of its amplitude within
   66 ns of the edge, and its frequency stays within 0.05% of its value 110 to 130 ns after the edge
   from 50 to 95 ns on (E, startup bench, first edge and re-enable). For about 30 ns after the
   edge an enable boost holds the pair's gate bias near VDD, and the mirror's filter is bypassed
   until 83 to 134 ns after the edge (S, bias bench); both timers are re-armed while EN is low, so
   a short low pulse of EN still gives a full start. The filtered line is then within 0.21 mV of
   its operating point (S) and the tail current within 0.1% of its own from 0.10 to 0.12 us after
   the edge (S, tail alone). Under the tank's swing the filtered line then relaxes over some
   microseconds, and the amplitude drifts by about 0.7% over 20 us at slow_cold while the frequency
   moves by under 0.001% (E, outside CI). After a change of T the frequency is within 0.05% of a
   fresh start at the new code within 10 ns (E, outside CI; doc/trim.rst). With EN low the macro draws under 1 uA
   besides the reference current.

Open items
----------

Every row of the specification and of the project is met with the core extracted, at every corner
(signoff run of 2026-12-25). The stretch goal of -116 dBc/Hz at tt is met with -117.06 dBc/Hz (L on
E). The macro is not signed off: its release run ends in SIGNOFF FAIL, because two entries of one
planted fault (the varactors at half their width) are not caught by the model's rows and
stand in signoff/pending. The drawn core (vco_core) is signed off.
