"""Datasheet plots from a signoff run's folders (make plots after signoff run signoff/dioptra_lc.toml)."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dioptra_lc import measure  # noqa: E402

RUN = pathlib.Path("build/signoff/dioptra_lc/spec")
OUT = pathlib.Path("doc")
CORNERS = {"slow_cold": "tab:blue", "tt": "tab:green", "fast_hot": "tab:red"}


def tuning():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, colour in CORNERS.items():
        folder = RUN / "tuning" / corner
        for millivolts, style in (("0", "-"), ("1800", "--")):
            codes, freqs = [], []
            for code in range(32):
                table = measure.read_table(folder / f"tune_{code}_{millivolts}.txt", ["time", "vtank"])
                freqs.append(measure.oscillation(table["time"], table["vtank"], window=2e-9, trapezoidal=True)[0] / 1e9)
                codes.append(code)
            axes.plot(codes, freqs, style, color=colour, label=f"{corner}, VTUNE {int(millivolts) / 1000:g} V")
    axes.axhspan(2.36, 2.52, color="0.9", zorder=0)
    axes.axhline(2.44, color="0.5", linewidth=0.8)
    axes.set_xlabel("bank code B (T = 8)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning range, extracted core")
    axes.legend(fontsize=7, ncol=2)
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


if __name__ == "__main__":
    if not RUN.exists():
        sys.exit(f"{RUN} is missing: run signoff run signoff/dioptra_lc.toml first")
    tuning()
    startup()
