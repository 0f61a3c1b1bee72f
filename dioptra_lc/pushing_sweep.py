"""Pushing by the reference current and the least nmos channel voltage against the tail code.

    python3 -m dioptra_lc.pushing_sweep --corner slow_cold --label NAME [--cells NETLIST] [--jobs N]

Runs outside CI. Each tail code is two 80 ns runs of the whole macro at B = 16 and VTUNE = 0.9 V,
with IREF 10 uA below and above its 200 uA, and the figures come from the last 10 ns. The rows are
added to doc/pushing_sweep.csv under the label given.
"""

import argparse
import concurrent.futures
import datetime
import pathlib
import sys
import tempfile

from dioptra_lc import measure, spice

CODES = (0, 2, 4, 6, 8, 10, 12, 15)
STEP = 10e-6
STOP = 80e-9
OUT = spice.ROOT / "doc" / "pushing_sweep.csv"
COLUMNS = ("label", "corner", "tail_code", "f_ghz", "amp_vpk", "pushing_mhz_ma", "nmos_vds_min_mv", "tail_v")


def default_cells(folder):
    """The folded extracted core of `make extract` and the buffer's schematic, as signoff gives them."""
    core = spice.ROOT / "build" / "extracted" / "vco_core_folded.spice"
    if not core.exists():
        raise RuntimeError(f"{core} is missing: run make extract")
    path = pathlib.Path(folder) / "cells.spice"
    path.write_text(core.read_text() + "\n" + (spice.ROOT / "circuits" / "vco_buffer.spice").read_text())
    return path


def body(step):
    return "\n".join([
        "* kick of 1 pC, so that the tank starts near its final amplitude",
        "ikick xdut.tankn xdut.tankp pulse(0 10m 0.2n 20p 20p 100p)",
        ".save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.pairp) v(xdut.xcore.pairn) v(xdut.xcore.tail)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let current = @iref[dc] + {step:g}",
        "alter iref dc = $&current",
        f"tran 2p {STOP:g} 0 10p",
        "let vtank = v(xdut.tankp) - v(xdut.tankn)",
        "let pairp = v(xdut.xcore.pairp)",
        "let pairn = v(xdut.xcore.pairn)",
        "let tail = v(xdut.xcore.tail)",
        "wrdata push.txt vtank pairp pairn tail",
        ".endc",
    ])


def point(header, cells, code, step, folder):
    where = pathlib.Path(folder) / f"t{code}_{'up' if step > 0 else 'down'}"
    where.mkdir(parents=True, exist_ok=True)
    deck = spice.macro_deck(f"* pushing at T = {code}", header, cells,
                            {"bank": 16, "tail": code, "tune": 0.9, "enable": 1}, body(step))
    (where / "push.sp").write_text(deck)
    spice.run(where / "push.sp", minutes=30, log=where / "push.log")
    table = measure.read_table(where / "push.txt", ["time", "vtank", "pairp", "pairn", "tail"])
    t = table["time"]
    freq, amp = measure.oscillation(t, table["vtank"], trapezoidal=True)
    start = t[-1] - measure.WINDOW
    least = measure.least_channel_voltage(t, [table["pairp"], table["pairn"]], table["tail"], start, t[-1])
    tail = float(table["tail"][t >= start].mean())
    return freq, amp, least, tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold", choices=sorted(spice.CORNERS))
    parser.add_argument("--label", required=True, help="name of the netlist in the table")
    parser.add_argument("--cells", help="cell netlist holding vco_core and vco_buffer (default: make extract's)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="pushing_"))
    try:
        cells = pathlib.Path(args.cells).resolve() if args.cells else default_cells(folder)
        header = folder / "header.spice"
        header.write_text(spice.corner_header(args.corner) + "\n")
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            runs = {(code, step): pool.submit(point, header, cells, code, step, folder)
                    for code in CODES for step in (-STEP, STEP)}
            rows = []
            for code in CODES:
                low, high = runs[code, -STEP].result(), runs[code, STEP].result()
                pushing = (high[0] - low[0]) / (2 * STEP) / 1e9
                rows.append((args.label, args.corner, code, (low[0] + high[0]) / 2e9, (low[1] + high[1]) / 2,
                             pushing, min(low[2], high[2]) * 1e3, (low[3] + high[3]) / 2))
    except (RuntimeError, measure.MeasureError) as error:
        print(f"pushing sweep failed: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    lines = out.read_text().splitlines() if out.exists() else [
        "# written by python3 -m dioptra_lc.pushing_sweep, outside CI; each label is one netlist",
        ",".join(COLUMNS)]
    lines = [line for line in lines if not line.startswith(f"{args.label},{args.corner},")]
    lines.append(f"# {args.label} at {args.corner}: run on {datetime.date.today()}")
    lines += [f"{label},{corner},{code},{f:.5f},{a:.4f},{p:.1f},{v:.1f},{tail:.4f}"
              for label, corner, code, f, a, p, v, tail in rows]
    out.write_text("\n".join(lines) + "\n")
    for row in rows:
        print(", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                        for name, value in zip(COLUMNS, row)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
