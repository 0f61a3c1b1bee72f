"""Largest voltage across the gate oxide and channel of every MOSFET in the macro over a cycle.

The bench runs the macro at T = 15 with VTUNE at each end, on signoff's models and cell netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and works out every device's gate-source, gate-drain and
drain-source voltage from its terminal nets, so that it serves an extracted core as well as the
schematic.
"""

import os
import pathlib
import sys

import numpy as np

from dioptra_lc import measure, netlist, spice

PORTS = ["vdd", "0", "en", "iref", "vtune", "b4", "b3", "b2", "b1", "b0", "t3", "t2", "t1", "t0", "outp", "outn"]
TUNES = (0.0, 1.8)
STOP = 20e-9
WINDOW = 8e-9
PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}


def devices(netlist_path):
    text = pathlib.Path(netlist_path).read_text() + (spice.ROOT / "circuits" / "dioptra_lc.spice").read_text()
    found = list(netlist.mosfets(netlist.read(text), "dioptra_lc", PORTS, "xdut"))
    if not found:
        raise netlist.NetlistError("the macro holds no MOSFET")
    return found


def body(nets):
    saves = [f"v({net})" for net in sorted(nets) if net != "0"]
    lines = ["* kick of 0.5 pC, so that the tank starts at once",
             "ikick xdut.tankn xdut.tankp pulse(0 5m 0.2n 20p 20p 100p)"]
    lines += [".save " + " ".join(saves[i:i + 20]) for i in range(0, len(saves), 20)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for volts in TUNES:
        lines += [f"alter vtune dc = {volts}", f"tran 4p {STOP} 0 4p",
                  f"wrdata oxide_{int(volts * 1000)}.txt " + " ".join(saves), "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def stress(table, found, start):
    inside = table["time"] >= start
    worst = {name: (0.0, "") for name in PAIRS}

    def wave(net):
        if net == "0":
            return np.zeros(int(inside.sum()))
        key = f"v({net})"
        if key not in table:
            raise measure.MeasureError(f"the run saved no {key}")
        return table[key][inside]

    for path, _, nodes in found:
        for name, (first, second) in PAIRS.items():
            value = float(np.max(np.abs(wave(nodes[first]) - wave(nodes[second]))))
            if value > worst[name][0]:
                worst[name] = (value, path)
    return worst


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"oxide bench: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    try:
        found = devices(cells)
        nets = {net for _, _, nodes in found for net in nodes.values()}
        deck = spice.macro_deck("* oxide and channel voltage at T = 15", header, cells,
                                {"bank": 16, "tail": 15, "tune": 0, "enable": 1}, body(nets))
        (folder / "oxide.sp").write_text(deck)
        spice.run(folder / "oxide.sp", minutes=20, log=folder / "oxide.log")
        worst = {name: (0.0, "") for name in PAIRS}
        for volts in TUNES:
            names = ["time"] + [f"v({net})" for net in nets if net != "0"]
            table = measure.read_table(folder / f"oxide_{int(volts * 1000)}.txt", names)
            for name, (value, path) in stress(table, found, STOP - WINDOW).items():
                print(f"at VTUNE = {volts} V: largest {name} {value:.4f} V in {path}")
                if value > worst[name][0]:
                    worst[name] = (value, path)
    except (netlist.NetlistError, measure.MeasureError, RuntimeError) as error:
        print(f"oxide bench failed: {error}", file=sys.stderr)
        return 1
    print(f"devices = {len(found)}")
    # figures to the millivolt, finer than the 10 mV step of the limit
    for name, (value, _) in worst.items():
        print(f"{name}_max_v = {value:.3f}")
    print(f"oxide_max_v = {max(value for value, _ in worst.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
