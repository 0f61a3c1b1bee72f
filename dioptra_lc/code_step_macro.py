"""Frequency of the whole macro after a code step, against a fresh start at the new codes.

    python3 -m dioptra_lc.code_step_macro run --out build/code_step_macro [--corner slow_cold] [--code tail]
    python3 -m dioptra_lc.code_step_macro read --out build/code_step_macro [--code tail]

Runs outside CI. The bank step (B = 31 to 16 at T = 8) runs 20 us of the extracted macro, some hours
of one ngspice thread; the tail step (T = 8 to 7 at B = 16) runs 1 us, some minutes. The core is the
extracted netlist of make extract, the buffers are their schematics, and the models are those of the
corner with its passives, as signoff simulates them.
"""

import argparse
import pathlib
import sys


from dioptra_lc import measure, spice
from dioptra_lc.measure import MeasureError

EXTRACTED = spice.ROOT / "build" / "extracted" / "vco_core_folded.spice"
BUFFER = spice.ROOT / "circuits" / "vco_buffer.spice"
TUNE = 0.9
# the kick's bias disturbance relaxes over about 30 ns at slow_cold
STEP_AT = 200e-9
FRESH_STOP = 300e-9
WINDOW = 10e-9
MAX_STEP = "10p"
# the frequency is settled once every 5 ns window after the step stays within 0.05% of the fresh start
SETTLE_WINDOW = 5e-9
SETTLE_TOLERANCE = 5e-4

# each step: the code stepped, its value before and after, the other code's value, the hold and readings
STEPS = {
    "bank": {"from": 31, "to": 16, "held": ("tail", 8), "hold": 20e-6,
             "readings": (0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6),
             "macro": "xdut vdd 0 en iref vtune b4 step3 step2 step1 step0 t3 t2 t1 t0 outp outn dioptra_lc"},
    "tail": {"from": 8, "to": 7, "held": ("bank", 16), "hold": 1e-6,
             "readings": (0.05e-6, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6),
             "macro": "xdut vdd 0 en iref vtune b4 b3 b2 b1 b0 step3 step2 step1 step0 outp outn dioptra_lc"},
}
KICK = "ikick xdut.tankn xdut.tankp pulse(0 10m 0.2n 20p 20p 100p)"
SAVES = ".save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.voff) v(xdut.xcore.von)"


def drivers(vdd, step):
    """The four low bits of the stepped code through 1 kohm, from its old to its new value, with 100 ps edges."""
    lines = []
    for bit in range(4):
        high = vdd * ((step["from"] >> bit) & 1)
        low = vdd * ((step["to"] >> bit) & 1)
        lines.append(f"vstep{bit} step{bit}_drive 0 pwl(0 {high} {STEP_AT:g} {high} {STEP_AT + 100e-12:g} {low})")
        lines.append(f"rstep{bit} step{bit}_drive step{bit} 1k")
    return lines


def body(stop, wave, extra=()):
    return "\n".join([
        *extra,
        "* kick of 1 pC, so that the tank starts near its final amplitude",
        KICK,
        SAVES,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:g} 0 {MAX_STEP}",
        "let vtank = v(xdut.tankp) - v(xdut.tankn)",
        "let voff = v(xdut.xcore.voff)",
        "let von = v(xdut.xcore.von)",
        f"wrdata {wave}.txt vtank voff von",
        ".endc",
    ])


def write_decks(folder, corner, code):
    folder.mkdir(parents=True, exist_ok=True)
    if not EXTRACTED.exists():
        raise RuntimeError(f"{EXTRACTED} is missing: run make extract")
    header = folder / "header.spice"
    header.write_text(spice.corner_header(corner) + ".option seed=1\n")
    cells = folder / "cells.spice"
    cells.write_text(f".include {EXTRACTED}\n.include {BUFFER}\n")
    vdd = spice.CORNERS[corner]["vdd"]
    step = STEPS[code]
    held, value = step["held"]
    params = {held: value, "tune": TUNE, "enable": 1}
    # the stepped code's bit 4 stays at its value throughout: both steps keep it
    title = f"{code} code step from {step['from']} to {step['to']} at {held} code {value}, {corner}"
    (folder / "step.sp").write_text(spice.macro_deck(
        f"* {title}", header, cells, {code: step["from"], **params},
        body(STEP_AT + step["hold"], "step", drivers(vdd, step)), step["macro"]))
    (folder / "fresh.sp").write_text(spice.macro_deck(
        f"* fresh start at {code} code {step['to']}, {held} code {value}, {corner}",
        header, cells, {code: step["to"], **params}, body(FRESH_STOP, "fresh")))


def frequency_at(table, end):
    t, v = table["time"], table["vtank"]
    return measure.frequency(t, v, end - WINDOW, end, trapezoidal=True)


def amplitude_at(table, end):
    return measure.amplitude(table["time"], table["vtank"], end - WINDOW, end)


def read(folder, code):
    readings = STEPS[code]["readings"]
    columns = ["time", "vtank", "voff", "von"]
    fresh = measure.collapse_repeats(measure.read_table(folder / "fresh.txt", columns))
    step = measure.collapse_repeats(measure.read_table(folder / "step.txt", columns))
    ok, amplitude, reason = measure.settled(fresh["time"], fresh["vtank"])
    if not ok:
        raise MeasureError(f"fresh start: {reason}")
    reference = frequency_at(fresh, fresh["time"][-1])
    # the fresh start's own drift over the second half of its run
    figures = {"fresh_ghz": reference / 1e9, "fresh_amp_vpk": amplitude,
               "fresh_drift_pct": 100 * (frequency_at(fresh, fresh["time"][-1] / 2) / reference - 1)}
    if step["time"][-1] < STEP_AT + readings[-1] - 1e-12:
        raise MeasureError(f"the step run ends at {step['time'][-1]:g} s, before its last reading")
    figures["before_ghz"] = frequency_at(step, STEP_AT) / 1e9
    for after in readings:
        name = f"{after * 1e6:g}".replace(".", "p")
        figures[f"error_{name}us_pct"] = 100 * (frequency_at(step, STEP_AT + after) / reference - 1)
        figures[f"amp_error_{name}us_pct"] = 100 * (amplitude_at(step, STEP_AT + after) / amplitude - 1)
    figures["settle_0p05pct_ns"] = 1e9 * measure.frequency_settling(
        step["time"], step["vtank"], STEP_AT, step["time"][-1], SETTLE_WINDOW, SETTLE_TOLERANCE, reference)
    for line in ("voff", "von"):
        inside = step["time"] >= step["time"][-1] - WINDOW
        figures[f"{line}_end_v"] = float(step[line][inside].mean())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "read"])
    parser.add_argument("--out", default="build/code_step_macro")
    parser.add_argument("--corner", default="slow_cold", choices=sorted(spice.CORNERS))
    parser.add_argument("--only", choices=["step", "fresh"], help="run one of the two decks")
    parser.add_argument("--code", default="bank", choices=sorted(STEPS), help="the code that steps")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out).resolve()
    try:
        if args.action == "run":
            write_decks(folder, args.corner, args.code)
            for name in ("fresh", "step"):
                if args.only in (None, name):
                    spice.run(folder / f"{name}.sp", minutes=24 * 60, log=folder / f"{name}.log")
        else:
            read(folder, args.code)
    except (MeasureError, RuntimeError) as error:
        print(f"code step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
