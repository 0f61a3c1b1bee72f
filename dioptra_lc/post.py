"""Figures of the oscillator benches, from the waveforms and tables that each deck writes.

A bench whose tank has not settled prints no figure and exits non-zero, so that a dead or ringing
tank never passes. Every deck integrates with ngspice's default trapezoidal rule, so frequencies are
corrected for its phase error at the run's own time steps (measure.frequency).
"""

import argparse
import os
import pathlib
import sys

import numpy as np

from dioptra_lc import leeson, measure
from dioptra_lc import phase_noise as pn
from dioptra_lc.measure import MeasureError

WINDOW = measure.WINDOW
MID_CODE = 16


def _folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or run under signoff, which sets SIGNOFF_DIR")
    return pathlib.Path(folder)


def _vdd(args):
    value = args.vdd or os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("no supply voltage: give --vdd or run under signoff, which sets SIGNOFF_VDD")
    return float(value)


def _temp(args):
    value = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise MeasureError("no temperature: give --temp or run under signoff, which sets SIGNOFF_TEMP")
    return float(value)


def _show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def whole(args):
    table = measure.read_table(_folder(args) / "whole.txt",
                               ["time", "vtank", "vdivp", "vdivn", "outp", "outn", "ndivp", "ndivn", "isupply",
                                "pairp", "pairn", "tail"])
    t, vdd = table["time"], _vdd(args)
    freq, amp = measure.oscillation(t, table["vtank"], trapezoidal=True)
    end = t[-1]
    start = end - WINDOW
    inside = t >= start

    # the run's steps are uneven, so averages are integrals over the window
    def mean(name):
        return np.trapezoid(table[name][inside], t[inside]) / (t[inside][-1] - t[inside][0])

    out_vpk = measure.amplitude(t, table["outp"] - table["outn"], start, end)
    figures = {
        "f_ghz": freq / 1e9,
        "amp_vpk": amp,
        "div_vpk": measure.amplitude(t, table["vdivp"] - table["vdivn"], start, end),
        "outp_dc": mean("outp"),
        "outn_dc": mean("outn"),
        "out_vpk": out_vpk,
        "out_ratio": out_vpk / amp,
        "power_mw": abs(mean("isupply")) * vdd * 1e3,
        "div_toggles": measure.divider_toggles(t, table["ndivp"], table["ndivn"], vdd, freq),
        "nmos_vds_min_v": measure.least_channel_voltage(t, [table["pairp"], table["pairn"]], table["tail"], start, end),
    }
    _show(figures)


FREQ_WINDOW = 5e-9
FREQ_TOLERANCE = 5e-4
BIAS_NODES = ["vcommon", "vbn", "nbias", "buffer_bias", "pair_gate", "varactor_gate", "bank_off", "bank_on",
              "divider_input", "tail", "mirror"]


def startup(args):
    # the enable edges are breakpoints, where ngspice may write a time stamp more than once
    table = measure.collapse_repeats(measure.read_table(_folder(args) / "startup.txt", ["time", "vtank", *BIAS_NODES]))
    t, v = table["time"], table["vtank"]
    if not args.edge < args.low < args.again < t[-1]:
        raise MeasureError(f"edges at {args.edge:g}, {args.low:g} and {args.again:g} s do not fit the run")
    first = t < args.low
    figures, amplitude = {}, {}
    for name, edge, part in (("first", args.edge, first), ("reenable", args.again, ~first)):
        freq, amplitude[name] = measure.oscillation(t[part], v[part], trapezoidal=True)
        figures[f"t90_{name}_ns"] = measure.t90(t[part], v[part], edge) * 1e9
        for node in BIAS_NODES:
            stop = args.low if name == "first" else t[-1]
            figures[f"settle_{node}_{name}_ns"] = measure.settling_time(
                t, table[node], edge, stop, 1 / freq, tolerance=args.settle) * 1e9
    # time until the frequency stays within 0.05% of its value over the last window before EN falls
    # or the run ends, in windows of FREQ_WINDOW
    for name, edge, stop in (("first", args.edge, args.low), ("reenable", args.again, t[-1])):
        figures[f"freq_settle_{name}_ns"] = 1e9 * measure.frequency_settling(
            t, v, edge, stop, FREQ_WINDOW, FREQ_TOLERANCE)
    figures["t90_ns"] = max(figures["t90_first_ns"], figures["t90_reenable_ns"])
    figures["amp_vpk"] = amplitude["reenable"]

    # the filtered line at the end of the run, some 20 to 50 ns after its bypass opened, against its
    # operating point; its own relaxation takes microseconds, which the bias bench shows
    line = float(measure.read_table(_folder(args) / "startup_op.txt", ["line"])["line"][0])
    figures["mirror_error_mv"] = abs(float(table["mirror"][-1]) - line) * 1e3
    _show(figures)


def bias(args):
    folder = _folder(args)
    table = measure.read_table(folder / "bias_settle.txt", ["time", "itail", "line", "bypass"])
    before, after = (measure.read_table(folder / f"bias_op_{code}.txt", ["itail", "line"]) for code in args.codes)
    t, vdd = table["time"], _vdd(args)
    if not args.edge < args.step < t[-1]:
        raise MeasureError(f"the edge at {args.edge:g} s and the step at {args.step:g} s do not fit the run")

    # the bypass opens when its gate falls through half the supply after the edge
    falling = np.nonzero((t > args.edge) & (t < args.step) & (table["bypass"] < vdd / 2))[0]
    if len(falling) == 0:
        raise MeasureError("the filter bypass never opened after the enable edge")
    release = t[falling[0]]
    after_release = release + args.after
    line_error = float(np.interp(after_release, t, table["line"])) - float(before["line"][0])

    figures = {"bypass_ns": (release - args.edge) * 1e9, "line_release_mv": abs(line_error) * 1e3}
    for name, start, stop, reference in (("en", args.edge, args.step, before), ("code", args.step, t[-1], after)):
        for label, tolerance, scale in (("", 0.01, 1e9), ("_fine", 0.001, 1e6)):
            unit = "ns" if scale == 1e9 else "us"
            figures[f"settle_{name}{label}_{unit}"] = scale * measure.settled_within(
                t, table["itail"], float(reference["itail"][0]), start, stop, tolerance)
    figures["itail_ma"] = float(before["itail"][0]) * 1e3
    _show(figures)


def _points(folder, prefix):
    found = sorted(folder.glob(f"{prefix}_*.txt"))
    if not found:
        raise MeasureError(f"the deck wrote no {prefix}_*.txt in {folder}")
    return found


def tuning(args):
    folder = _folder(args)
    band, tune = {}, {}
    for path in _points(folder, "tune"):
        _, code, millivolts = path.stem.split("_")
        volts = int(millivolts) / 1000
        table = measure.read_table(path, ["time", "vtank"])
        try:
            freq, _ = measure.oscillation(table["time"], table["vtank"], window=args.window, trapezoidal=True)
        except MeasureError as error:
            raise MeasureError(f"bank code {code} at VTUNE {volts:g} V: {error}") from None
        if code != "mid":
            band.setdefault(int(code), []).append(freq)
        if code in ("mid", str(MID_CODE)):
            tune[volts] = freq
    figures = measure.tuning_figures(band)
    here, peak, ratio = measure.kvco_ratio(list(tune), list(tune.values()))
    pull_up, pull_down = measure.pull(tune)
    half_step = figures["largest_step_hz"] / 2
    _show({
        "f_low_ghz": figures["f_low_hz"] / 1e9,
        "f_high_ghz": figures["f_high_hz"] / 1e9,
        "overlap_mhz": figures["overlap_hz"] / 1e6,
        "worst_code": figures["worst_code"],
        "kvco_mhz_v": here / 1e6,
        "kvco_peak_mhz_v": peak / 1e6,
        "kvco_ratio": ratio,
        "pull_up_mhz": pull_up / 1e6,
        "pull_down_mhz": pull_down / 1e6,
        "largest_step_mhz": figures["largest_step_hz"] / 1e6,
        "pull_ratio": min(pull_up, pull_down) / half_step,
    })


# An off cell whose plates are 0.1 V short of VOFF reads 0.1 fF high at slow_cold, so 15 such cells
# put the frequency 0.033% low (benches/blocks/bank_plate.sp), and 0.15 V would take the whole 0.05%.
PLATE_TOLERANCE = 0.1
# the bias line and the plate must both be settled this long before the next edge
PLATE_GUARD = 100e-9
PLATES = [f"plate{bit}{side}" for bit in (3, 2, 1, 0) for side in "pn"]


def code_step(args):
    table = measure.collapse_repeats(measure.read_table(_folder(args) / "code_step.txt",
                                                        ["time", "vtank", "code", "voff", "von", *PLATES]))
    t, vdd = table["time"], _vdd(args)
    falling, rising = measure.code_edges(t, table["code"], vdd)
    if len(falling) != 1 or len(rising) != 1:
        raise MeasureError(f"the code line has {len(falling)} falling and {len(rising)} rising edges, not one of each")
    edges = sorted([(falling[0], "off", "voff"), (rising[0], "on", "von")])
    stops = [edges[1][0], t[-1]]
    period = 1 / measure.frequency(t, table["vtank"], t[0], t[-1])
    figures = {}
    for (edge, name, line), stop in zip(edges, stops):
        amplitude = measure.amplitude(t, table["vtank"], stop - WINDOW, stop)
        if amplitude < measure.FLOOR:
            raise MeasureError(f"the tank drive is {amplitude:.3g} V at {stop:g} s: dead")
        figures[f"plate_settle_{name}_ns"] = 1e9 * max(
            measure.plate_settling(t, table[plate], table[line], edge, stop, period, PLATE_TOLERANCE, PLATE_GUARD)
            for plate in PLATES)
        figures[f"{line}_v"] = float(np.mean(table[line][(t >= stop - WINDOW) & (t <= stop)]))
    figures["plate_settle_ns"] = max(figures["plate_settle_off_ns"], figures["plate_settle_on_ns"])
    _show(figures)


def _netlist(args):
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise MeasureError("no cell netlist: give --netlist or run under signoff, which sets SIGNOFF_NETLIST")
    return pathlib.Path(path)


def phase_noise(args):
    figures, view = pn.from_run(_folder(args), _netlist(args), _temp(args) + 273.15, args.white)
    print("note: phase noise is a Leeson estimate with frequency-modulation terms from transient, AC and "
          f".noise runs of the macro with its core as the {view}, not a periodic noise analysis")
    _show(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["whole", "startup", "tuning", "phase_noise", "bias", "code_step"])
    parser.add_argument("--dir")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--edge", type=float, default=5e-9, help="first enable edge of the startup bench, s")
    parser.add_argument("--low", type=float, default=115e-9, help="start of the short disable, s")
    parser.add_argument("--again", type=float, default=145e-9, help="re-enable edge, s")
    parser.add_argument("--settle", type=float, default=0.01, help="bias settling tolerance, V")
    parser.add_argument("--window", type=float, default=WINDOW, help="settling window of the tuning bench, s")
    parser.add_argument("--step", type=float, default=25e-6, help="tail code step of the bias bench, s")
    parser.add_argument("--after", type=float, default=20e-9, help="time after the bypass opens for its line error, s")
    parser.add_argument("--codes", type=int, nargs=2, default=(8, 7), help="tail codes before and after the step")
    parser.add_argument("--white", type=float, default=pn.WHITE, help="frequency of the white noise level, Hz")
    parser.add_argument("--netlist", help="cell netlist of the run (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        benches = {"whole": whole, "startup": startup, "tuning": tuning, "phase_noise": phase_noise,
                   "bias": bias, "code_step": code_step}
        benches[args.bench](args)
    except (MeasureError, leeson.EstimateError) as error:
        print(f"no figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
