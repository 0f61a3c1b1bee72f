"""The datasheet's table of electrical characteristics, from a signoff run's folders.

Minimum and maximum are over the three corners, typical is tt.

    PYTHONPATH=. python3 doc/characteristics.py DATE > doc/characteristics.rst

DATE names the run in the table's header. Every figure is printed from the run's own logs.
"""

import pathlib
import re
import sys

RUN = pathlib.Path("build/signoff/dioptra_lc/spec")
CORNERS = ("slow_cold", "tt", "fast_hot")

# (parameter, bench, log, figure, unit, format, source, limit, corners)
ROWS = [
    ("Lowest frequency, B = 31, VTUNE = 1.8 V", "tuning", "post.log", "f_low_ghz", "GHz", "{:.3f}", "E",
     "at most 2.36", CORNERS),
    ("Highest frequency, B = 0, VTUNE = 0 V", "tuning", "post.log", "f_high_ghz", "GHz", "{:.3f}", "E",
     "at least 2.52", CORNERS),
    ("Least overlap of adjacent bank codes", "tuning", "post.log", "overlap_mhz", "MHz", "{:.1f}", "E",
     "at least 0", CORNERS),
    ("Largest bank step", "tuning", "post.log", "largest_step_mhz", "MHz", "{:.1f}", "E", "", CORNERS),
    ("Kvco at VTUNE = 0.9 V, mid codes", "tuning", "post.log", "kvco_mhz_v", "MHz/V", "{:.0f}", "E", "",
     CORNERS),
    ("Pull from 0.9 V to VTUNE = 0 V, mid codes", "tuning", "post.log", "pull_up_mhz", "MHz", "{:.1f}", "E",
     "", CORNERS),
    ("Pull from 0.9 V to VTUNE = 1.8 V, mid codes", "tuning", "post.log", "pull_down_mhz", "MHz", "{:.1f}", "E",
     "", CORNERS),
    ("Frequency at mid codes, untrimmed", "whole", "post.log", "f_ghz", "GHz", "{:.3f}", "E", "2.36 to 2.52 at tt",
     CORNERS),
    ("Tank amplitude at mid codes", "whole", "post.log", "amp_vpk", "V", "{:.3f}", "E", "", CORNERS),
    ("OUTP - OUTN peak at mid codes", "whole", "post.log", "out_vpk", "V", "{:.3f}", "E", "", CORNERS),
    ("OUTP - OUTN over tank amplitude", "whole", "post.log", "out_ratio", "", "{:.3f}", "E", "", CORNERS),
    ("Divider input peak at mid codes", "whole", "post.log", "div_vpk", "V", "{:.3f}", "E", "at least 0.2",
     CORNERS),
    ("OUTP DC level", "whole", "post.log", "outp_dc", "V", "{:.3f}", "E", "", CORNERS),
    ("Power at mid codes, core and buffers", "whole", "post.log", "power_mw", "mW", "{:.2f}", "E",
     "at most 9 at tt", CORNERS),
    ("Phase noise at 1 MHz, mid codes", "phase_noise", "post.log", "pn_1mhz_dbc", "dBc/Hz", "{:.1f}", "L",
     "at most -108", CORNERS),
    ("Frequency pushing by IREF, mid codes", "phase_noise", "post.log", "pushing_mhz_ma", "MHz/mA", "{:.0f}", "E",
     "", CORNERS),
    ("Start-up, EN edge to 90% amplitude", "startup", "post.log", "t90_ns", "ns", "{:.1f}", "E", "at most 200",
     CORNERS),
    ("Frequency within 0.05%, after the first EN edge", "startup", "post.log", "freq_settle_first_ns", "ns",
     "{:.0f}", "E", "", CORNERS),
    ("Frequency within 0.05%, after a re-enable", "startup", "post.log", "freq_settle_reenable_ns", "ns",
     "{:.0f}", "E", "", CORNERS),
    ("Tail current within 1% after EN, bias network alone", "bias", "post.log", "settle_en_ns", "ns", "{:.0f}",
     "S", "at most 200 (project)", CORNERS),
    ("Tail current within 0.1% after EN, bias network alone", "bias", "post.log", "settle_en_fine_us", "us",
     "{:.2f}", "S", "", CORNERS),
    ("Tail current within 1% after T = 8 to 7, bias network alone", "bias", "post.log", "settle_code_ns", "ns",
     "{:.1f}", "S", "at most 200 (project)", CORNERS),
    ("Mirror filter bypass open, after EN", "bias", "post.log", "bypass_ns", "ns", "{:.0f}", "S", "", CORNERS),
    ("Bank plates within 0.1 V after 15 cells step", "code_step", "post.log", "plate_settle_ns", "ns", "{:.0f}",
     "S", "at most 1000 (project)", CORNERS),
    ("Least NMOS drain-source voltage over a cycle, mid codes", "whole", "post.log", "nmos_vds_min_v", "V",
     "{:.3f}", "E", "at least 0.05 (project)", CORNERS),
    ("Start-up margin, gneg over tank loss", "margin", "run.log", "gm_ratio", "", "{:.2f}", "E",
     "at least 2 at slow_cold", CORNERS),
    ("Supply current with EN low", "off", "run.log", "idd_off_ua", "uA", "{:.3g}", "E", "at most 1 (project)",
     CORNERS),
    ("Largest MOSFET terminal voltage, T = 15", "oxide", "command.log", "oxide_max_v", "V", "{:.3f}", "E",
     "at most 1.98 (project)", CORNERS),
    ("Trim error after trim", "trim", "command.log", "freq_error_pct", "%", "{:.2f}", "E",
     "at most 0.5", CORNERS),
    ("Tank amplitude after trim", "trim", "command.log", "amp_vpk", "V", "{:.3f}", "E", "at least 0.5", CORNERS),
    ("OUTP - OUTN peak after trim", "trim", "command.log", "out_vpk", "V", "{:.3f}", "E", "", CORNERS),
    ("Phase noise at 1 MHz after trim", "trim", "command.log", "pn_1mhz_dbc", "dBc/Hz", "{:.1f}", "L",
     "at most -108 (project)", CORNERS),
    ("Trim measurements", "trim", "command.log", "measurements", "", "{:.0f}", "E", "", CORNERS),
    ("Model frequency error, 15 points", "model", "command.log", "freq_error_pct", "%", "{:.2f}", "M against E",
     "at most 1", CORNERS),
    ("Model amplitude error, 15 points", "model", "command.log", "amp_error_pct", "%", "{:.1f}", "M against E", "",
     CORNERS),
    ("Series resistance, coil lead and spine", "margin", "run.log", "tank_series_ohm", "ohm", "{:.3f}", "E",
     "at most 0.3 (project)", CORNERS),
    ("Coil Q at 2.44 GHz", "coil", "run.log", "q", "", "{:.2f}", "S", "7.8 to 8.2", ("tt",)),
]


def figure(bench, corner, log, name):
    path = RUN / bench / corner / log
    if not path.exists():
        raise SystemExit(f"{path} is missing: run signoff run signoff/dioptra_lc.toml first")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text())
    if not found:
        raise SystemExit(f"{path} prints no {name}")
    return float(found[-1])


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: characteristics.py DATE")
    lines = [
        f".. generated by doc/characteristics.py from the signoff run of {argv[0]}; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Minimum",
        "     - Typical",
        "     - Maximum",
        "     - Unit",
        "     - Source",
        "     - Limit",
    ]
    for parameter, bench, log, name, unit, form, source, limit, corners in ROWS:
        values = [figure(bench, corner, log, name) for corner in corners]
        typical = figure(bench, "tt", log, name)
        values = [form.format(min(values)), form.format(typical), form.format(max(values))] if len(values) > 1 \
            else ["", form.format(typical), ""]
        lines += [f"   * - {parameter}", *(f"     - {value}" for value in values), f"     - {unit}",
                  f"     - {source}", f"     - {limit}"]
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
