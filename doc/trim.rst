Production trim
===============

Each part is trimmed once at test, at 85 C and 1.62 V, where a code gives the least amplitude, so
that the tank keeps at least 0.5 V over the whole supply and temperature range. A part trimmed at
27 C and 1.8 V falls under 0.5 V on the tank at 85 C. The bank code B (B4 to B0) sets the tank
capacitance in 31 equal steps and the tail code T (T3 to T0) sets the tail current at 1 + 2T/15 mA.
Trim chooses both so that the macro, with VTUNE at mid-tune (0.9 V), runs within 0.5% of 2.44 GHz
with at least 0.5 V peak differential on the tank. The 0.5% holds at the supply and temperature of
the trim. At fixed codes the frequency moves by more than that over the ranges. The procedure is
dioptra_lc/trim.py. It names the codes to measure one pair at a time, takes a frequency and an
amplitude for each, and returns the codes or an error.

The tank is not a pin, so the procedure reads its amplitude at OUTP - OUTN and holds that to a pin
target. The buffers pass a share of the tank amplitude to the pins that varies over corners, and the
target is set with the highest share, so that the tank keeps its own target of 0.55 V wherever the
pins read most of it. The 0.05 V between the tank target and the 0.5 V limit is left for the spread
of the ratio over codes and for measurement error.

.. list-table::
   :header-rows: 1

   * - Constant in trim.py
     - Value
     - Meaning
   * - TARGET_HZ, LIMIT_PCT
     - 2.44 GHz, 0.5%
     - frequency target and the largest error accepted
   * - TANK_TARGET_VPK
     - 0.55 V
     - tank amplitude target
   * - PIN_RATIO
     - 0.80
     - highest ratio of OUTP - OUTN amplitude to tank amplitude over the corners and crossings
   * - TARGET_VPK
     - 0.44 V
     - amplitude target at the pins, TANK_TARGET_VPK times PIN_RATIO
   * - FLOOR_VPK
     - 0.2 V
     - amplitude at the pins below which the part counts as not oscillating

The ratio was measured on the extracted core at mid codes with the whole bench (30 ns) on
2026-12-25. At the crossings (doc/crossings.rst) it reads at most 0.791, so 0.80 lies above
every corner and crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - OUTP - OUTN over tank, mid codes
     - At the divider inputs, after the coupling capacitors
   * - tt
     - 0.770
     - 0.709
   * - slow_cold
     - 0.792
     - 0.750
   * - fast_hot
     - 0.733
     - 0.661

Measurement
-----------

Both figures are taken between OUTP and OUTN while each output drives its divider input stage,
because the ratio above was measured under that load and an unloaded or differently loaded pin reads
a different share of the tank. EN is high, IREF carries 200 uA, VTUNE is held at 0.9 V from a stiff
source with the loop open, and B and T are those that the procedure names.

The frequency is that of OUTP - OUTN, in Hz. An error in the reading counts in full against the
0.5% limit. The amplitude is the peak of OUTP - OUTN, half its peak-to-peak value, in V.

The codes must be held for at least 1 us before each reading. A change of B moves the plates of
the cells that switch, which their local inverters pull to VOFF or VON, and a change of T switches
tail legs on the unfiltered reference line. The times below come from runs of the whole macro with
the extracted core, made outside the signoff configuration with dioptra_lc/code_step_macro.py
(``make code-step-macro`` for the bank, ``--code tail`` for the tail) on 2026-12-25. Each steps the
codes 200 ns after a kicked start and reads the frequency over 10 ns windows (5 ns windows for
the time to 0.05%) against a fresh start at the new codes, 300 ns after its own kick; the fresh start itself drifts by under 0.002% between
150 and 300 ns.

After a bank code step from B = 31 to B = 16 at T = 8 at slow_cold, which turns 15 cells off, the
frequency against the fresh start at B = 16 reads:

.. list-table::
   :header-rows: 1

   * - After the step
     - Frequency error
     - Amplitude error
   * - 0.1 us
     - -0.194%
     - -0.42%
   * - 0.2 us
     - -0.071%
     - -0.24%
   * - 0.5 us
     - -0.0000%
     - -0.04%
   * - 1 us (the hold)
     - +0.0002%
     - -0.09%
   * - 2 us
     - +0.0001%
     - -0.18%
   * - 5 us
     - +0.0002%
     - -0.38%
   * - 10 us
     - +0.0005%
     - -0.57%
   * - 20 us
     - +0.0006%
     - -0.71%

The frequency is within 0.05% of the fresh start from 220 ns after the step, and within 0.001% from
0.5 us to 20 us, so the 1 us hold leaves the frequency reading 0.0002% from that of a part started
at the new codes. VOFF ends at 0.842 V and VON at 0.064 V. The amplitude does not settle within
the run: it falls by about 0.7% over 20 us, while the fresh start is read 300 ns after its kick.
This is the fixed units' filtered gate line (1.2 Mohm and 5 pF) relaxing under the tank's swing
after each start, not the bank, and it is well inside the 0.05 V between the tank target of 0.55 V
and the 0.5 V limit. The step run is 20.2 us of the extracted macro, about 2.4 hours of one
ngspice thread.

After a tail code step from T = 8 to T = 7 at B = 16, the frequency is within 0.05% of the fresh
start 10 ns after the step at slow_cold, 5 ns at tt and at once at fast_hot, and stays within
0.005% of it up to 1 us. The amplitude reads about 1% below the fresh start's (0.77% at
fast_hot) and creeps up by 0.03 to 0.06% over the microsecond: the fixed units' filtered gate
line relaxes over microseconds after each start, and the fresh start is read 300 ns after its own,
the stepped run 1.2 us after its own.

The bank bench of the signoff configuration (benches/code_step.sp, row code_step_settle) turns 15
cells off and on again with the tank driven at each corner's amplitude and frequency, and times the
plates to within 0.1 V of their line: 95 ns at tt, 225 ns at slow_cold and 67 ns at fast_hot.

Procedure
---------

The bank is trimmed before the tail, because a higher bank code lowers the tank's Rp: a tail trimmed
first would be left short of amplitude once the bank moves. No code pair is measured twice.

1. B is found by successive approximation at T = 8, from B4 down to B0. A bit is kept when the
   frequency is at or above 2.44 GHz. This takes five measurements.
2. T is set to the least code that gives the pin target at that B, by bisection from the reading
   at T = 8. When that falls short, T = 15 is measured first and must meet the target.
3. B - 1 and B + 1 are measured at the present T, and the code nearest 2.44 GHz is taken. If that
   code falls short of the target, T is raised one step at a time until it meets it. The tail current
   can pull the frequency (it moved it by nearly one bank step at slow_cold before the pair's gate
   bias followed the supply; design review D10), so step 3 is repeated after every change of B or
   T, until neither changes. A neighbour that falls short even at T = 15 is passed over.
4. The final check requires the chosen codes to lie within 0.5% of 2.44 GHz and to meet the pin
   target. If either fails, the procedure returns an error and no codes.

T is never lowered in step 3, which bounds the search. A part takes 10 to 15 measurements on the
trim bench (below), and at most 15 over the spread of synthetic parts in tests/test_trim.py, which
asserts a bound of 16.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - bank_code
     - B to be programmed
   * - tail_code
     - T to be programmed
   * - freq_hz
     - frequency measured at those codes (Hz)
   * - freq_error_pct
     - magnitude of its error from 2.44 GHz (%)
   * - out_vpk
     - OUTP - OUTN amplitude measured at those codes (V)
   * - measurements
     - number of code pairs measured

Errors
------

On an error the command prints one line starting with ``trim error:`` on standard error, prints no
codes and exits with status 1. The part must not be programmed.

.. list-table::
   :header-rows: 1

   * - Message
     - Cause
   * - no oscillation at B = b, T = t
     - a frequency of zero or less, or an amplitude under FLOOR_VPK
   * - measurement at B = b, T = t is not a number
     - a reading that is NaN or infinite
   * - measurement at B = b, T = t is unusable
     - the measurement itself failed (in the trim bench, a waveform that did not settle)
   * - frequency does not fall with bank code at T = t
     - two readings at one T whose frequencies do not fall as B rises, which points to a bank fault or
       a bad reading
   * - the amplitude stays under 0.440 V at B = b even at T = 15
     - a part too weak at the code that step 1 found
   * - final check failed
     - the band does not reach 2.44 GHz within 0.5%, or a bank step is too large
   * - the input ended before the measurement at B = b, T = t
     - the tester closed its input before the search was done
   * - expected 'frequency_hz amplitude_v', not numbers
     - a line that is not two numbers
   * - the file has no measurement at B = b, T = t
     - a table (file mode) that lacks a code pair the search asks for

Command
-------

::

    python3 -m dioptra_lc.trim [TABLE] [--target-hz HZ] [--target-vpk V]

Without TABLE the command serves a tester that does not know the codes in advance. It prints one
line such as ``measure B=16 T=8`` on standard output, flushed, and waits for one line on standard
input holding the frequency in Hz and the amplitude in V, separated by white space. After the last
measurement it prints the outputs as ``name = value`` lines. A line that starts with ``measure B=``
is always a request, so a tester program can read until a line that does not.

With TABLE the measurements come from a file of ``bank tail frequency_hz amplitude_v`` rows, one a
line, where ``#`` starts a comment. The file must hold every code pair that the search asks for.

--target-vpk replaces the pin target, for example after the ratio has been measured on a new
product variant. --target-hz replaces the frequency target.

A session with the readings of the trim bench at tt on the extracted core (below), with the
tester's lines shown after ``<``::

    $ python3 -m dioptra_lc.trim
    measure B=16 T=8
    < 2.41507e9 0.5937
    measure B=8 T=8
    < 2.52246e9 0.6447
    measure B=12 T=8
    < 2.46688e9 0.6186
    measure B=14 T=8
    < 2.44036e9 0.6058
    measure B=15 T=8
    < 2.42743e9 0.5997
    measure B=14 T=3
    < 2.43487e9 0.3884
    measure B=14 T=5
    < 2.43768e9 0.4805
    measure B=14 T=4
    < 2.43635e9 0.4352
    measure B=13 T=5
    < 2.45089e9 0.4867
    measure B=15 T=5
    < 2.42473e9 0.4747
    bank_code = 14
    tail_code = 5
    freq_hz = 2.437680e+09
    freq_error_pct = 0.0951
    out_vpk = 0.4805
    measurements = 10

Trim bench
----------

The trim bench (dioptra_lc/trim_bench.py, bench trim of signoff/dioptra_lc.toml) runs the procedure
on ngspice measurements of the macro with its divider loads. Each measurement is a 20 ns transient
at the codes asked for, with VTUNE at 0.9 V and a kick at the start. Frequency and amplitude come
from OUTP - OUTN over the last 5 ns. At the returned codes an 80 ns transient gives the judged
figures on the tank (freq_error_pct, amp_vpk, div_toggles) and, beside them, the amplitude at the
pins (out_vpk) and its ratio to the tank (out_ratio).

Each measurement starts the macro afresh at its codes, so the bench does not see the settling after
a code change that a tester must wait for. The fresh starts of the tail-step runs above (B = 16,
T = 7) read, against their own frequency at 300 ns, +0.019%, +0.060% and +0.027% at 20 ns and
+0.003%, +0.003% and +0.001% at 80 ns after the kick at slow_cold, tt and fast_hot (5 ns
windows), so a 20 ns measurement carries up to 0.06% of start-up error and the 80 ns check at the
returned codes a few thousandths of a percent.

These figures come from the trim bench in ``signoff run signoff/dioptra_lc.toml --release -j 6``
on 2026-12-25 on the extracted core, with the buffers on their schematics. signoff also runs
slow_cold at 85 C, the crossing of slow transistors, low supply and high passives that the
project's trim rows name. The error is signed, from the 80 ns check at the returned codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - B
     - T
     - Error
     - Tank
     - Pins
     - Pins over tank
     - Measurements
   * - tt
     - 12
     - 5
     - +0.15%
     - 0.621 V
     - 0.480 V
     - 0.773
     - 10
   * - slow_cold
     - 7
     - 3
     - -0.18%
     - 0.567 V
     - 0.449 V
     - 0.792
     - 11
   * - fast_hot
     - 21
     - 5
     - -0.08%
     - 0.628 V
     - 0.467 V
     - 0.743
     - 11
   * - slow_cold at 85 C
     - 4
     - 10
     - -0.21%
     - 0.586 V
     - 0.460 V
     - 0.784
     - 13
