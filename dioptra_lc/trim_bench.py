"""The production trim procedure, run on ngspice measurements of the macro at one corner.

Each measurement simulates the whole bench's circuit at the codes that the procedure asks for, under
the models and netlist that signoff hands over in $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import os
import pathlib
import re
import sys

from dioptra_lc import measure, spice, trim

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "whole.sp"
STOP = "30n"


class SimulationError(RuntimeError):
    pass


def deck(bank, tail, header, netlist):
    text = TEMPLATE.read_text()
    body = text.split("\n", 1)[1].split(".save")[0]
    body = re.sub(r"(?im)^\.(lib|temp|param vdd)\b.*$", "", body)
    body = re.sub(r"(?im)^\.include\s+(\S+)", lambda m: f".include {(TEMPLATE.parent / m[1]).resolve()}", body)
    for bit in range(5):
        level = "{vdd}" if bank >> bit & 1 else "0"
        body = re.sub(rf"(?im)^vb{bit} (\S+) 0 .*$", rf"vb{bit} \1 0 {level}", body)
    for bit in range(4):
        level = "{vdd}" if tail >> bit & 1 else "0"
        body = re.sub(rf"(?im)^vt{bit} (\S+) 0 .*$", rf"vt{bit} \1 0 {level}", body)
    lines = [
        f"* trim measurement at B = {bank}, T = {tail}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        body,
        ".save v(xdut.tankp) v(xdut.tankn)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {STOP} 0 4p",
        "let vtank = v(xdut.tankp) - v(xdut.tankn)",
        f"wrdata tank_{bank}_{tail}.txt vtank",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(bank, tail, folder, header, netlist):
    name = f"trim_{bank}_{tail}"
    (folder / f"{name}.sp").write_text(deck(bank, tail, header, netlist))
    try:
        spice.run(folder / f"{name}.sp", minutes=30, log=folder / f"{name}.log")
    except RuntimeError:
        raise SimulationError(f"ngspice failed at B = {bank}, T = {tail}; see {folder / name}.log") from None
    table = measure.read_table(folder / f"tank_{bank}_{tail}.txt", ["time", "vtank"])
    return table["time"], table["vtank"]


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"trim bench: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2

    def measured(bank, tail):
        t, v = simulate(bank, tail, folder, header, netlist)
        try:
            freq, amp = measure.oscillation(t, v)
        except measure.MeasureError as error:
            print(f"measured at bank {bank}, tail {tail}: {error}")
            return float("nan"), 0.0
        print(f"measured at bank {bank}, tail {tail}: {freq / 1e9:.5f} GHz, {amp:.4f} V")
        return freq, amp

    try:
        result = trim.trim(measured)
    except (SimulationError, trim.TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
