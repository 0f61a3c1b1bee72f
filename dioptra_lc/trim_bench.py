"""The production trim procedure, run on ngspice measurements of the macro at one corner.

Each measurement simulates the whole macro with the divider loads at the codes that the procedure
asks for, under the models and netlist that signoff hands over in $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. The procedure's measurements are 20 ns runs; at slow_cold the bias of the pair
gates still relaxes after the kick (about 30 ns), so they read up to 0.2% below the settled
frequency there. The figures are therefore taken again from an 80 ns run at the codes that the
procedure returns, whose last 5 ns lie within about 0.03% of the settled frequency.
"""

import os
import pathlib
import sys

from dioptra_lc import measure, spice, trim

STOP = "20n"
CHECK_STOP = "80n"
WINDOW = 5e-9


class SimulationError(RuntimeError):
    pass


def body(stop, wave):
    return "\n".join([
        "* kick of 1 pC, so that the tank starts near its final amplitude",
        "ikick xdut.tankn xdut.tankp pulse(0 10m 0.2n 20p 20p 100p)",
        ".save v(xdut.tankp) v(xdut.tankn) v(ndivp) v(ndivn)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop} 0 10p",
        "let vtank = v(xdut.tankp) - v(xdut.tankn)",
        "let ndivp = v(ndivp)",
        "let ndivn = v(ndivn)",
        f"wrdata {wave}.txt vtank ndivp ndivn",
        ".endc",
    ])


def simulate(bank, tail, folder, header, netlist, stop=STOP):
    name = f"trim_{bank}_{tail}" if stop == STOP else f"check_{bank}_{tail}"
    wave = f"tank_{bank}_{tail}" if stop == STOP else f"check_wave_{bank}_{tail}"
    deck = spice.macro_deck(f"* trim measurement at B = {bank}, T = {tail}, {stop}", header, netlist,
                            {"bank": bank, "tail": tail, "tune": 0.9, "enable": 1}, body(stop, wave))
    (folder / f"{name}.sp").write_text(deck)
    try:
        spice.run(folder / f"{name}.sp", minutes=30, log=folder / f"{name}.log")
    except RuntimeError:
        raise SimulationError(f"ngspice failed at B = {bank}, T = {tail}; see {folder / name}.log") from None
    return measure.read_table(folder / f"{wave}.txt", ["time", "vtank", "ndivp", "ndivn"])


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim bench: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    def measured(bank, tail):
        table = simulate(bank, tail, folder, header, netlist)
        try:
            freq, amp = measure.oscillation(table["time"], table["vtank"], window=WINDOW, trapezoidal=True)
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
    print(f"procedure: {result.report()}".replace("\n", ", "))
    try:
        final = simulate(result.bank, result.tail, folder, header, netlist, stop=CHECK_STOP)
        freq, amp = measure.oscillation(final["time"], final["vtank"], window=WINDOW, trapezoidal=True)
    except (SimulationError, measure.MeasureError) as error:
        print(f"check at the returned codes failed: {error}", file=sys.stderr)
        return 1
    error_pct = 100 * (freq - trim.TARGET_HZ) / trim.TARGET_HZ
    checked = trim.Result(result.bank, result.tail, freq, amp, error_pct, result.measurements)
    toggles = measure.divider_toggles(final["time"], final["ndivp"], final["ndivn"], vdd, freq, WINDOW)
    print(f"checked over {CHECK_STOP} at the returned codes: {freq / 1e9:.5f} GHz, {amp:.4f} V")
    print(checked.report())
    print(f"div_toggles = {toggles:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
