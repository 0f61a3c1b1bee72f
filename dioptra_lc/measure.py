"""Oscillator measurements on transient waveforms: frequency, amplitude, settling and start-up time."""

import math
import pathlib

import numpy as np

# settling gate of every oscillator bench
WINDOW = 10e-9
FLOOR = 0.25
TOLERANCE = 0.02


class MeasureError(ValueError):
    pass


def read_table(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing: the simulation wrote no waveform")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path} has {rows.shape[1]} columns under {len(header)} names")
    table = {name.lower(): rows[:, i] for i, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in table:
            raise MeasureError(f"{path} has no column {name} (it has {', '.join(header)})")
    return table


def collapse_repeats(table):
    """The table with each run of equal time stamps reduced to its last row.

    ngspice can write several rows at one time stamp where it cuts its step at a source's breakpoint;
    the last is the accepted solution. Time that goes backwards is left for _checked to refuse.
    """
    t = np.asarray(table["time"], dtype=float)
    keep = np.append(np.diff(t) != 0, True)
    return {name: np.asarray(values)[keep] for name, values in table.items()}


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and signal must be one-dimensional and of equal length")
    if len(t) < 3:
        raise MeasureError("a waveform needs at least three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def _window(t, v, start, stop):
    t, v = _checked(t, v)
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    inside = (t >= start) & (t <= stop)
    return t[inside], v[inside]


def crossings(t, v, start, stop, rising=True):
    """Times where v crosses zero in the window, by linear interpolation."""
    t, v = _window(t, v, start, stop)
    before, after = v[:-1], v[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = np.nonzero(found)[0]
    share = -before[index] / (after[index] - before[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, start, stop, trapezoidal=False):
    """Frequency in Hz from the rising zero crossings of a differential signal in the window.

    With trapezoidal=True the waveform is taken as ngspice's trapezoidal integration of the tank, which
    turns each step h by 2 atan(w h / 2) instead of w h and so reads low by about (w h)^2 / 12 (0.18%
    at 10 ps and 2.4 GHz). The frequency returned is then the w at which those turns, summed over the
    run's own steps between the first and last crossing, make the whole cycles counted.
    """
    times = crossings(t, v, start, stop)
    if len(times) < 3:
        raise MeasureError(f"only {len(times)} rising zero crossings between {start:g} and {stop:g} s")
    cycles, first, last = len(times) - 1, times[0], times[-1]
    counted = cycles / (last - first)
    if not trapezoidal:
        return counted
    t = np.asarray(t, dtype=float)
    steps = np.diff(np.concatenate(([first], t[(t > first) & (t < last)], [last])))
    omega = 2 * math.pi * counted
    for _ in range(50):
        excess = np.sum(2 * np.arctan(omega * steps / 2)) - 2 * math.pi * cycles
        slope = np.sum(steps / (1 + (omega * steps / 2) ** 2))
        omega -= excess / slope
        if abs(excess) < 1e-12 * cycles:
            break
    else:
        raise MeasureError("the trapezoidal correction of the frequency did not converge")
    return omega / (2 * math.pi)


def frequency_settling(t, v, start, stop, window, tolerance, reference=None):
    """Time after start from which the frequency of each window stays within tolerance of a reference.

    The windows have a fixed length and end at stop. Without a reference, the last window is the
    reference and the windows before it are judged; with one, every window is. A window with too few
    zero crossings to give a frequency counts as outside. The result is the end of the latest window
    outside the tolerance, so its resolution is one window. Each window is cut from the run by
    searchsorted, so that a long run costs the same per window as a short one.
    """
    t, v = _checked(t, v)
    if reference is None:
        if not stop - start >= 2 * window > 0:
            raise MeasureError(f"{start:g} to {stop:g} s holds fewer than two windows of {window:g} s")
        reference = frequency(t, v, stop - window, stop, trapezoidal=True)
        end = stop - window
    else:
        if not stop - start >= window > 0:
            raise MeasureError(f"{start:g} to {stop:g} s holds no window of {window:g} s")
        end = stop
    while end - window >= start - 1e-15:
        low, high = np.searchsorted(t, [end - window, end])
        part = slice(max(low - 1, 0), high + 1)
        try:
            found = frequency(t[part], v[part], end - window, end, trapezoidal=True)
            inside = abs(found / reference - 1) <= tolerance
        except MeasureError:
            inside = False
        if not inside:
            return end - start
        end -= window
    return 0.0


def amplitude(t, v, start, stop):
    """Differential peak amplitude: half the peak-to-peak in the window."""
    t, v = _window(t, v, start, stop)
    return (v.max() - v.min()) / 2


def least_channel_voltage(t, drains, source, start, stop):
    """The least of each drain's voltage above the source over the window, and the lesser of those."""
    if not drains:
        raise MeasureError("no drain waveform given")
    least = []
    for drain in drains:
        times, difference = _window(t, np.asarray(drain, dtype=float) - np.asarray(source, dtype=float), start, stop)
        least.append(float(difference.min()))
    return min(least)


def settled(t, v, window=WINDOW, floor=FLOOR, tolerance=TOLERANCE):
    """Whether the final amplitude exceeds floor and moved less than tolerance between the last two windows.

    Returns (ok, final amplitude, reason).
    """
    t, v = _checked(t, v)
    end = t[-1]
    if end - 2 * window < t[0]:
        raise MeasureError(f"the run ({t[-1] - t[0]:g} s) is shorter than two settling windows of {window:g} s")
    last = amplitude(t, v, end - window, end)
    previous = amplitude(t, v, end - 2 * window, end - window)
    if last < floor:
        return False, last, f"final amplitude {last:.4g} V is under {floor:g} V: the oscillator is dead or dying"
    change = abs(last - previous) / last
    if change > tolerance:
        return False, last, f"amplitude moved {100 * change:.3g}% between the last two windows: not settled"
    return True, last, "settled"


def cycle_peaks(t, v):
    """The time and the largest |v| of each half cycle between zero crossings."""
    t, v = _checked(t, v)
    sign = np.sign(v)
    edges = np.nonzero(sign[:-1] * sign[1:] < 0)[0] + 1
    bounds = np.concatenate(([0], edges, [len(v)]))
    times, peaks = [], []
    for low, high in zip(bounds[:-1], bounds[1:]):
        if high - low < 1:
            continue
        part = np.abs(v[low:high])
        best = low + int(np.argmax(part))
        times.append(t[best])
        peaks.append(part.max())
    return np.array(times), np.array(peaks)


def t90(t, v, edge, window=WINDOW, floor=FLOOR, tolerance=TOLERANCE):
    """Time from the enable edge until the differential amplitude first reaches 90% of its final value."""
    ok, final, reason = settled(t, v, window, floor, tolerance)
    if not ok:
        raise MeasureError(f"no start-up time: {reason}")
    times, peaks = cycle_peaks(t, v)
    after = times >= edge
    reached = np.nonzero(after & (peaks >= 0.9 * final))[0]
    if len(reached) == 0:
        raise MeasureError("the amplitude never reached 90% of its final value after the edge")
    return times[reached[0]] - edge


def settled_within(t, v, reference, start, stop, tolerance):
    """Time after start from which v stays within a relative tolerance of reference up to stop."""
    times, values = _window(t, v, start, stop)
    if not (math.isfinite(reference) and reference != 0):
        raise MeasureError(f"the reference {reference!r} must be finite and not zero")
    outside = np.nonzero(np.abs(values / reference - 1) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(values) - 1:
        raise MeasureError(f"still more than {tolerance:.3g} from {reference:.6g} at {stop:g} s")
    return float(times[outside[-1] + 1] - start)


def swings(t, v, low, high, start, stop):
    """Number of passages between under low and over high in the window."""
    inside = (t >= start) & (t <= stop)
    state, count = None, 0
    for value in v[inside]:
        if value < low and state != "low":
            count += state is not None
            state = "low"
        elif value > high and state != "high":
            count += state is not None
            state = "high"
    return count


def divider_toggles(t, outp, outn, vdd, freq, window=WINDOW):
    """1 when both divider stages pass 20% and 80% of their supply on every cycle of the last window, else 0."""
    t = np.asarray(t, dtype=float)
    stop = t[-1]
    counts = [swings(t, np.asarray(v, dtype=float), 0.2 * vdd, 0.8 * vdd, stop - window, stop) for v in (outp, outn)]
    # two passages a cycle, with one cycle of slack at the window's ends
    return float(min(counts) >= 2 * freq * window - 2)


def settling_time(t, v, start, stop, period, cycles=5, tolerance=0.01):
    """Time from start until the mean of v over each window stays within tolerance of its last window's.

    Each window holds a whole number of carrier periods, so that its mean takes out the carrier and a
    coupled gate's bias can be timed as well as a quiet node.
    """
    edges, means, window = window_means(t, v, start, stop, period, cycles)
    outside = np.nonzero(np.abs(means - means[-1]) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    return float(edges[outside[-1]] + window - start)


def window_means(t, v, start, stop, period, cycles=5):
    """Start times and means of v over consecutive windows of whole carrier periods from start to stop."""
    t, v = _checked(t, v)
    if not period > 0:
        raise MeasureError(f"the carrier period must be positive, not {period!r}")
    window = cycles * period
    if stop - start < 2 * window:
        raise MeasureError(f"{start:g} to {stop:g} s holds fewer than two windows of {window:g} s")
    edges = np.arange(start, stop - window / 2, window)
    means = []
    for low in edges:
        part_t, part_v = _window(t, v, low, min(low + window, stop))
        if len(part_t) < 2:
            raise MeasureError(f"the window at {low:g} s holds fewer than two points")
        means.append(np.trapezoid(part_v, part_t) / (part_t[-1] - part_t[0]))
    return edges, np.array(means), window


def code_edges(t, code, vdd):
    """Times where a code line crosses half the supply, as (falling, rising) arrays."""
    t, code = _checked(t, code)
    level = code - vdd / 2
    return crossings(t, level, t[0], t[-1], rising=False), crossings(t, level, t[0], t[-1], rising=True)


def plate_settling(t, plate, line, start, stop, period, tolerance, guard, cycles=10):
    """Time from a code edge until a bank plate stays within tolerance of the bias line it goes to.

    Both are averaged over windows of whole carrier periods, which take out the tank swing that the
    plate carries. The line's value is its mean over the last window before stop, and it must have
    held within a tenth of the tolerance over the last guard seconds; the plate must be settled by
    then too, or the run is too short to time it and no figure is given.
    """
    edges, lines, window = window_means(t, line, start, stop, period, cycles)
    _, plates, _ = window_means(t, plate, start, stop, period, cycles)
    target = lines[-1]
    late = edges >= stop - guard
    if late.sum() < 2:
        raise MeasureError(f"the guard of {guard:g} s holds fewer than two windows of {window:g} s")
    drift = np.abs(lines[late] - target).max()
    if drift > tolerance / 10:
        raise MeasureError(f"the bias line still moved {drift:.3g} V in the last {guard:g} s before {stop:g} s")
    outside = np.nonzero(np.abs(plates - target) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    settle = float(edges[outside[-1]] + window - start)
    if settle > stop - guard - start:
        raise MeasureError(f"the plate is {plates[-1] - target:+.3g} V from its line {stop - start:g} s after the "
                           f"edge at {start:g} s: not settled {guard:g} s before the end of the phase")
    return settle


def oscillation(t, v, window=WINDOW, floor=FLOOR, tolerance=TOLERANCE, trapezoidal=False):
    """Frequency and final amplitude from the last window, or an error if the tank has not settled."""
    ok, final, reason = settled(t, v, window, floor, tolerance)
    if not ok:
        raise MeasureError(reason)
    return frequency(t, v, t[-1] - window, t[-1], trapezoidal), final


def tuning_figures(table):
    """Band edges and the least overlap of adjacent bank codes.

    table maps each bank code to the frequencies (Hz) measured across the tune range. A higher code
    switches more capacitance in, so code b + 1 must reach above the lowest frequency of code b.
    """
    if not table:
        raise MeasureError("no bank code was measured")
    codes = sorted(table)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"bank codes are missing from the sweep: {codes}")
    spans = {}
    for code in codes:
        values = [float(f) for f in table[code]]
        if len(values) < 2 or not all(math.isfinite(f) and f > 0 for f in values):
            raise MeasureError(f"code {code} needs two finite, positive frequencies, not {values}")
        spans[code] = (min(values), max(values))
    overlaps = {code: spans[code + 1][1] - spans[code][0] for code in codes[:-1]}
    worst = min(overlaps, key=overlaps.get)
    # a bank step at each end of the tune range, so the largest bounds the step at mid-tune
    steps = [spans[code][end] - spans[code + 1][end] for code in codes[:-1] for end in (0, 1)]
    return {
        "f_low_hz": spans[codes[-1]][0],
        "f_high_hz": spans[codes[0]][1],
        "overlap_hz": overlaps[worst],
        "worst_code": worst,
        "largest_step_hz": max(steps),
    }


def pull(tune, at=0.9):
    """Frequency pull from one tune voltage to each end of the sweep: (towards the lowest voltage,
    towards the highest), both positive when frequency falls as the tune voltage rises."""
    if at not in tune or len(tune) < 3:
        raise MeasureError(f"the tune sweep needs {at} V and both ends, not {sorted(tune)}")
    low, high = min(tune), max(tune)
    if not low < at < high:
        raise MeasureError(f"{at} V does not lie inside the tune sweep")
    return tune[low] - tune[at], tune[at] - tune[high]


def kvco_ratio(vtune, freq, at=0.9):
    """|df/dV| at one tune voltage over its peak along the sweep, from central differences."""
    vtune, freq = np.asarray(vtune, dtype=float), np.asarray(freq, dtype=float)
    if vtune.shape != freq.shape or len(vtune) < 3:
        raise MeasureError("Kvco needs at least three tune points")
    order = np.argsort(vtune)
    vtune, freq = vtune[order], freq[order]
    if np.any(np.diff(vtune) <= 0) or not np.all(np.isfinite(freq)):
        raise MeasureError("tune points must differ and frequencies must be finite")
    slope = np.abs(np.gradient(freq, vtune))
    if not vtune[0] <= at <= vtune[-1]:
        raise MeasureError(f"{at} V lies outside the tune sweep")
    here = float(np.interp(at, vtune, slope))
    peak = float(slope.max())
    if peak <= 0:
        raise MeasureError("the frequency does not move with the tune voltage")
    return here, peak, here / peak
