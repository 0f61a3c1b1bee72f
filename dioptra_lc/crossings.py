"""Each block's shortest bench at the crossings of process, supply, temperature and passives.

    python3 -m dioptra_lc.crossings --out doc/crossings.rst [--jobs N]

Runs outside CI, one ngspice thread a bench, and writes the table of doc/crossings.rst.
"""

import argparse
import concurrent.futures
import pathlib
import re
import shutil
import sys
import tempfile

from dioptra_lc import spice
from dioptra_lc.trim import PIN_RATIO

CROSSINGS = {
    "ss, -40 C, 1.62 V, typical passives": dict(process="ss", temp=-40, vdd=1.62, passives="nom"),
    "ff, 85 C, 1.62 V, typical passives": dict(process="ff", temp=85, vdd=1.62, passives="nom"),
    "ss, 85 C, 1.62 V, typical passives": dict(process="ss", temp=85, vdd=1.62, passives="nom"),
    "ff, -40 C, 1.98 V, typical passives": dict(process="ff", temp=-40, vdd=1.98, passives="nom"),
    "ff, -40 C, 1.98 V, high passives": dict(process="ff", temp=-40, vdd=1.98, passives="high"),
    "ff, 85 C, 1.98 V, high passives": dict(process="ff", temp=85, vdd=1.98, passives="high"),
    "ss, -40 C, 1.62 V, low passives": dict(process="ss", temp=-40, vdd=1.62, passives="low"),
    "ss, 85 C, 1.62 V, low passives": dict(process="ss", temp=85, vdd=1.62, passives="low"),
    "ss, 85 C, 1.62 V, high passives": dict(process="ss", temp=85, vdd=1.62, passives="high"),
}

# each bench with the figures shown and what counts as met: (figure, lowest, highest)
BENCHES = {
    "benches/blocks/pair_tail.sp": [("gm_ratio", 2, None), ("tail_margin", 0, None), ("itail_t8_ma", 1.86, 2.28)],
    "benches/blocks/bank.sp": [("worst_step_error_lsb", None, 0.15), ("off_reverse_min_v", 0, None),
                               ("on_forward_max_v", None, 0.3)],
    "benches/blocks/varactor.sp": [("range_ff", 44, None), ("midpoint_v", None, None), ("slope_ratio", 0.5, None)],
    "benches/blocks/buffer.sp": [("toggles_p", 1, None), ("toggles_n", 1, None), ("sink_margin", 0, None)],
    "benches/margin.sp": [("gm_ratio", 2, None), ("fres_ghz", None, None)],
    "benches/whole.sp": [("f_ghz", None, None), ("div_vpk", 0.2, None), ("div_toggles", 1, None),
                         ("out_ratio", None, PIN_RATIO)],
}
POST = {"benches/whole.sp": "whole"}
# benches of the whole macro, run on the extracted core (make extract)
MACRO = ("benches/margin.sp", "benches/whole.sp")
EXTRACTED = spice.ROOT / "build" / "extracted" / "vco_core_folded.spice"
# the trim, where the untrimmed macro is weakest
TRIMMED = ("ss, 85 C, 1.62 V, high passives", "ff, 85 C, 1.98 V, high passives")
TRIM = [("amp_vpk", 0.5, None), ("freq_error_pct", None, 0.5), ("div_toggles", 1, None), ("out_ratio", None, PIN_RATIO),
        ("pn_1mhz_dbc", None, -108)]


def macro(folder):
    """The macro's file with the extracted core in place of the core's schematic."""
    if not EXTRACTED.exists():
        raise RuntimeError(f"{EXTRACTED} is missing: run make extract")
    source = spice.ROOT / "circuits" / "dioptra_lc.spice"
    text = source.read_text().replace(".include vco_core.spice", f".include {EXTRACTED}")
    text = re.sub(r"(?m)^\.include (vco_buffer|coil)\.spice", lambda m: f".include {source.parent / m[1]}.spice", text)
    (folder / "dioptra_lc.spice").write_text(text)
    return folder / "dioptra_lc.spice"


def run(deck, setting):
    folder = pathlib.Path(tempfile.mkdtemp(prefix="crossing_"))
    try:
        if deck == "trim":
            return trim(folder, setting)
        source = spice.ROOT / deck
        text = source.read_text()
        text = re.sub(r"(?im)^(\.include\s+)(?![/$])(\S+)",
                      lambda m: m[1] + str((source.parent / m[2]).resolve()), text)
        if deck in MACRO:
            text = text.replace(str(spice.ROOT / "circuits" / "dioptra_lc.spice"), str(macro(folder)))
        (folder / source.name).write_text(spice.at_corner(text, None, **setting))
        output = spice.run(folder / source.name, minutes=60)
        if deck in POST:
            from dioptra_lc import post
            import contextlib
            import io
            buffer = io.StringIO()
            with contextlib.redirect_stdout(buffer):
                code = post.main([POST[deck], "--dir", str(folder), "--vdd", str(setting["vdd"]),
                                  "--temp", str(setting["temp"])])
            if code:
                raise RuntimeError(f"{deck}: the waveform gave no figures")
            output += buffer.getvalue()
        return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", output)
                if re.fullmatch(r"[-+0-9.eE]+", value)}
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def trim(folder, setting):
    """The trim bench, with the header and netlists that signoff would hand it."""
    import os
    import subprocess
    header = folder / "header.spice"
    header.write_text(spice.corner_header(None, **setting))
    if not EXTRACTED.exists():
        raise RuntimeError(f"{EXTRACTED} is missing: run make extract")
    cells = folder / "cells.spice"
    cells.write_text(EXTRACTED.read_text() + (spice.ROOT / "circuits" / "vco_buffer.spice").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(cells), SIGNOFF_VDD=str(setting["vdd"]),
                       SIGNOFF_TEMP=str(setting["temp"]))
    done = subprocess.run([sys.executable, "-m", "dioptra_lc.trim_bench"], cwd=spice.ROOT, env=environment,
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"trim: {(done.stderr or done.stdout).strip().splitlines()[-1]}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)}


def judge(figures, wanted):
    shown, met = [], True
    for name, low, high in wanted:
        if name not in figures:
            return f"{name} missing", False
        value = figures[name]
        shown.append(f"{name} {value:.4g}")
        if (low is not None and value < low) or (high is not None and value > high):
            met = False
    return ", ".join(shown), met


def criteria():
    lines = []
    for deck, wanted in [*BENCHES.items(), ("trim (dioptra_lc.trim_bench)", TRIM)]:
        bounds = [f"{name} {'>= ' + str(low) if low is not None else ''}{' and ' if low is not None and high is not None else ''}"
                  f"{'<= ' + str(high) if high is not None else ''}" for name, low, high in wanted
                  if low is not None or high is not None]
        lines.append(f"   * - {deck}\n     - {'; '.join(bounds)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for crossing, setting in CROSSINGS.items():
            for deck in [*BENCHES, *(["trim"] if crossing in TRIMMED else [])]:
                jobs[crossing, deck] = pool.submit(run, deck, dict(setting))
    rows = []
    for (crossing, deck), job in jobs.items():
        try:
            shown, met = judge(job.result(), TRIM if deck == "trim" else BENCHES[deck])
        except RuntimeError as error:
            shown, met = f"no figures: {str(error).splitlines()[0]}", False
        rows.append(f"   * - {crossing}\n     - {deck}\n     - {shown}\n     - {'met' if met else 'not met'}")
    text = TEMPLATE.format(command="python3 -m dioptra_lc.crossings --out doc/crossings.rst",
                           criteria=criteria(), rows="\n".join(rows))
    pathlib.Path(args.out).write_text(text)
    print(text)
    return 0


TEMPLATE = """Crossings
=========

.. generated by dioptra_lc/crossings.py; do not edit

Each block's shortest bench was run once, outside CI, at the crossings of process, supply,
temperature and passives that the specification's ranges allow. The block benches simulate each
block's schematic; the margin, whole and trim benches simulate the whole macro on the extracted
core (make extract), with the buffers and the macro's wiring on their schematics. The table was
written by::

    {command}

The margin bench's bound is the start-up factor of two, which the specification sets at the slow,
cold corner at 1.62 V. At 85 C it is held against the same bound to show how far the untrimmed
core falls there, and the whole bench is run at untrimmed mid codes. The trim bench shows the codes
that production trim returns at two of the weakest crossings.

A bench counts as met when every bounded figure holds:

.. list-table::
   :header-rows: 1

   * - Bench
     - Bounds
{criteria}

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - Result
{rows}
"""


if __name__ == "__main__":
    sys.exit(main())
