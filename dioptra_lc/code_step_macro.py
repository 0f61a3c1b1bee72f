"""Frequency of the whole macro after a bank code step, against a fresh start at the new codes.

    python3 -m dioptra_lc.code_step_macro run --out build/code_step_macro [--corner slow_cold]
    python3 -m dioptra_lc.code_step_macro read --out build/code_step_macro

Runs outside CI: the step run is about 20 us of the extracted macro, some hours of one ngspice
thread. The core is the extracted netlist of make extract, the buffers are their schematics, and the
models are those of the corner with its passives, as signoff simulates them.
"""

import argparse
import pathlib
import sys

from dioptra_lc import measure, spice
from dioptra_lc.measure import MeasureError

EXTRACTED = spice.ROOT / "build" / "extracted" / "vco_core_folded.spice"
BUFFER = spice.ROOT / "circuits" / "vco_buffer.spice"
FROM_CODE, TO_CODE, TAIL, TUNE = 31, 16, 8, 0.9
# the kick's bias disturbance relaxes over about 30 ns at slow_cold
STEP_AT = 200e-9
HOLD = 20e-6
FRESH_STOP = 300e-9
WINDOW = 10e-9
READINGS = (0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6)
MAX_STEP = "10p"

MACRO = "xdut vdd 0 en iref vtune b4 step3 step2 step1 step0 t3 t2 t1 t0 outp outn dioptra_lc"
KICK = "ikick xdut.tankn xdut.tankp pulse(0 10m 0.2n 20p 20p 100p)"
SAVES = ".save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.voff) v(xdut.xcore.von)"


def drivers(vdd):
    """B3 to B0 through 1 kohm, high until the step and low after it, with 100 ps edges."""
    lines = []
    for bit in range(4):
        high = vdd * ((FROM_CODE >> bit) & 1)
        low = vdd * ((TO_CODE >> bit) & 1)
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


def write_decks(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    if not EXTRACTED.exists():
        raise RuntimeError(f"{EXTRACTED} is missing: run make extract")
    header = folder / "header.spice"
    header.write_text(spice.corner_header(corner) + ".option seed=1\n")
    cells = folder / "cells.spice"
    cells.write_text(f".include {EXTRACTED}\n.include {BUFFER}\n")
    vdd = spice.CORNERS[corner]["vdd"]
    params = {"tail": TAIL, "tune": TUNE, "enable": 1}
    step = spice.macro_deck(f"* bank code step from B = {FROM_CODE} to {TO_CODE} at T = {TAIL}, {corner}",
                            header, cells, {"bank": FROM_CODE, **params},
                            body(STEP_AT + HOLD, "step", drivers(vdd)), MACRO)
    fresh = spice.macro_deck(f"* fresh start at B = {TO_CODE}, T = {TAIL}, {corner}", header, cells,
                             {"bank": TO_CODE, **params}, body(FRESH_STOP, "fresh"))
    (folder / "step.sp").write_text(step)
    (folder / "fresh.sp").write_text(fresh)


def frequency_at(table, end):
    t, v = table["time"], table["vtank"]
    return measure.frequency(t, v, end - WINDOW, end, trapezoidal=True)


def amplitude_at(table, end):
    return measure.amplitude(table["time"], table["vtank"], end - WINDOW, end)


def read(folder):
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
    if step["time"][-1] < STEP_AT + READINGS[-1] - 1e-12:
        raise MeasureError(f"the step run ends at {step['time'][-1]:g} s, before its last reading")
    figures["before_ghz"] = frequency_at(step, STEP_AT) / 1e9
    for after in READINGS:
        name = f"{after * 1e6:g}".replace(".", "p")
        figures[f"error_{name}us_pct"] = 100 * (frequency_at(step, STEP_AT + after) / reference - 1)
        figures[f"amp_error_{name}us_pct"] = 100 * (amplitude_at(step, STEP_AT + after) / amplitude - 1)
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
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out).resolve()
    try:
        if args.action == "run":
            write_decks(folder, args.corner)
            for name in ("fresh", "step"):
                if args.only in (None, name):
                    spice.run(folder / f"{name}.sp", minutes=24 * 60, log=folder / f"{name}.log")
        else:
            read(folder)
    except (MeasureError, RuntimeError) as error:
        print(f"code step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
