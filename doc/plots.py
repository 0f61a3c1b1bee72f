"""Datasheet plots from a signoff run's folders (make plots after signoff run signoff/dioptra_lc.toml)."""

import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dioptra_lc import measure, phase_noise  # noqa: E402

RUN = pathlib.Path("build/signoff/dioptra_lc/spec")
CURVES = pathlib.Path("doc/model_curves.csv")
OUT = pathlib.Path("doc")
CORNERS = {"slow_cold": "tab:blue", "tt": "tab:green", "fast_hot": "tab:red"}


def tuning():
    """Frequency against VTUNE for every bank code from the model, with the transistors' points."""
    rows = [line.split(",") for line in CURVES.read_text().split("\n")
            if line and not line.startswith(("#", "corner,"))]
    figure, panels = plt.subplots(1, 3, figsize=(9, 3.6), dpi=100, sharey=True)
    for axes, (corner, colour) in zip(panels, CORNERS.items()):
        for bank in range(32):
            curve = [(float(r[3]), float(r[4])) for r in rows if r[0] == corner and r[1] == "model" and int(r[2]) == bank]
            curve.sort()
            axes.plot([v for v, _ in curve], [f for _, f in curve], color=colour, linewidth=0.6)
        points = [(float(r[3]), float(r[4])) for r in rows if r[0] == corner and r[1] == "transistors"]
        axes.plot([v for v, _ in points], [f for _, f in points], "k.", markersize=4,
                  label="extracted transistors, B = 0, 8, 16, 24, 31")
        axes.axhspan(2.36, 2.52, color="0.9", zorder=0)
        axes.axhline(2.44, color="0.5", linewidth=0.8)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("VTUNE (V)")
    panels[0].set_ylabel("frequency (GHz), T = 8")
    panels[0].legend(fontsize=7, loc="lower left")
    figure.suptitle("Tuning curves of all 32 bank codes, Verilog-A model", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "tuning.png")


def startup():
    figure, axes = plt.subplots(figsize=(6, 3.0), dpi=100)
    for corner, colour in CORNERS.items():
        table = measure.collapse_repeats(measure.read_table(RUN / "startup" / corner / "startup.txt", ["time", "vtank"]))
        times, peaks = measure.cycle_peaks(table["time"], table["vtank"])
        axes.plot(times * 1e9, peaks, color=colour, label=corner)
    axes.axvline(5, color="0.5", linewidth=0.8)
    axes.axvspan(115, 145, color="0.9", zorder=0)
    axes.axvline(145, color="0.5", linewidth=0.8)
    axes.set_xlim(0, 275)
    axes.set_xlabel("time (ns): EN rises at 5 ns, is low from 115 to 145 ns, rises again")
    axes.set_ylabel("differential peak (V)")
    axes.set_title("Start-up and re-enable from a 1 mV imbalance, mid codes, extracted core")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "startup.png")


TERMS = {"pn_1mhz_dbc": "total", "pn_leeson_1mhz_dbc": "Leeson (tank, core, tail at 2 f0)",
         "pn_tune_fm_1mhz_dbc": "tune line through Kvco", "pn_gate_fm_1mhz_dbc": "varactor gate bias through Kvco",
         "pn_tail_pushing_1mhz_dbc": "tail devices through pushing",
         "pn_reference_pushing_1mhz_dbc": "reference through pushing",
         "pn_bias_pushing_1mhz_dbc": "pair gate bias through pushing"}
TEMPS = {"tt": 27, "slow_cold": -40, "fast_hot": 85}


def noise():
    """Phase noise against offset at typical and at the worst corner, each term of the estimate and the total."""
    offsets = np.unique(np.append(np.geomspace(1.2e5, 9e6, 25), 1e6))
    curves, sources, totals = {}, {}, {}
    for corner, temp in TEMPS.items():
        folder = RUN / "phase_noise" / corner
        terms = {}
        for offset in offsets:
            figures, sources[corner] = phase_noise.from_run(folder, folder / "cells.spice", temp + 273.15, offset=offset)
            for name in TERMS:
                terms.setdefault(name, []).append(figures[name])
        curves[corner] = terms
        totals[corner] = float(np.interp(1e6, offsets, terms["pn_1mhz_dbc"]))
    worst = max((corner for corner in TEMPS if corner != "tt"), key=lambda corner: totals[corner])
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.8), dpi=100, sharey=True)
    for axes, corner in zip(panels, ("tt", worst)):
        for name, label in TERMS.items():
            axes.semilogx(offsets, curves[corner][name], linewidth=2 if name == "pn_1mhz_dbc" else 1, label=label)
        axes.plot([1e6], [-108], "kv", label="limit at 1 MHz")
        axes.set_xlabel("offset (Hz)")
        axes.set_title(f"{corner}: {totals[corner]:.1f} dBc/Hz at 1 MHz", fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("L (dBc/Hz)")
    panels[1].legend(fontsize=6.5)
    figure.suptitle(f"Phase noise at mid codes, Leeson estimate with FM terms, {sources['tt']}", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "phase_noise.png")


if __name__ == "__main__":
    if not RUN.exists():
        sys.exit(f"{RUN} is missing: run signoff run signoff/dioptra_lc.toml first")
    if not CURVES.exists():
        sys.exit(f"{CURVES} is missing: run make model-curves first")
    tuning()
    startup()
    noise()
