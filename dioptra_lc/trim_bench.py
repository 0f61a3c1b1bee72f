import os
import pathlib
import subprocess
import sys

from dioptra_lc import leeson, measure, phase_noise, spice, trim

STOP = "20n"
# At slow_cold the pair-gate bias and VBN relax for about 30 ns after the kick, so the 20 ns
# readings sit up to 0.2% low there. The figures at the returned codes come from a run of 80 ns,
# whose last window lies within about 0.03% of the settled frequency.
CHECK_STOP = "80n"
WINDOW = 5e-9
COLUMNS = ["time", "vtank", "vout", "ndivp", "ndivn"]


class SimulationError(RuntimeError):
    pass


def body(stop, wave):
    return "\n".join([
        "* kick of 1 pC, so that the tank starts near its final amplitude",
        "ikick xdut.tankn xdut.tankp pulse(0 10m 0.2n 20p 20p 100p)",
        ".save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(ndivp) v(ndivn)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop} 0 10p",
        "let vtank = v(xdut.tankp) - v(xdut.tankn)",
        "let vout = v(outp) - v(outn)",
        "let ndivp = v(ndivp)",
        "let ndivn = v(ndivn)",
        f"wrdata {wave}.txt vtank vout ndivp ndivn",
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
    return measure.read_table(folder / f"{wave}.txt", COLUMNS)


def last_window(table, name):
    end = table["time"][-1]
    return measure.amplitude(table["time"], table[name], end - WINDOW, end)


def tester(folder, header, netlist):
    """The procedure's measurement: frequency and OUTP - OUTN peak, as a tester reads them."""

    def measured(bank, tail):
        table = simulate(bank, tail, folder, header, netlist)
        try:
            freq, out = measure.oscillation(table["time"], table["vout"], window=WINDOW, floor=trim.FLOOR_VPK,
                                            trapezoidal=True)
        except measure.MeasureError as error:
            print(f"measured at bank {bank}, tail {tail}: {error}")
            raise
        tank = last_window(table, "vtank")
        print(f"measured at bank {bank}, tail {tail}: {freq / 1e9:.5f} GHz, "
              f"{out:.4f} V at the pins, {tank:.4f} V on the tank")
        return freq, out

    return measured


def check(bank, tail, folder, header, netlist, vdd):
    """Figures at the returned codes from the long run: the tank is judged, the pins are shown beside it."""
    final = simulate(bank, tail, folder, header, netlist, stop=CHECK_STOP)
    freq, amp = measure.oscillation(final["time"], final["vtank"], window=WINDOW, trapezoidal=True)
    out = last_window(final, "vout")
    toggles = measure.divider_toggles(final["time"], final["ndivp"], final["ndivn"], vdd, freq, WINDOW)
    print(f"checked over {CHECK_STOP} at the returned codes: {freq / 1e9:.5f} GHz, {amp:.4f} V on the tank, "
          f"{out:.4f} V at the pins")
    return {
        "freq_error_pct": abs(100 * (freq - trim.TARGET_HZ) / trim.TARGET_HZ),
        "amp_vpk": amp,
        "out_vpk": out,
        "out_ratio": out / amp,
        "div_toggles": toggles,
    }


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"trim bench: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2

    try:
        result = trim.trim(tester(folder, header, netlist))
    except (SimulationError, trim.TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"procedure returned B = {result.bank}, T = {result.tail}: {result.freq_hz / 1e9:.5f} GHz, "
          f"{result.error_pct:+.3f}%, {result.out_vpk:.4f} V at the pins, {result.measurements} measurements")

    # runs at the returned codes
    figures = {"bank_code": result.bank, "tail_code": result.tail, "measurements": result.measurements}
    try:
        figures.update(check(result.bank, result.tail, folder, header, netlist, vdd))
    except (SimulationError, measure.MeasureError) as error:
        print(f"check at the returned codes failed: {error}", file=sys.stderr)
        return 1

    # the shipped part's phase noise
    try:
        estimate, source = phase_noise.run_codes(folder, header, netlist, temp, result.bank, result.tail)
        figures.update(estimate)
    except (RuntimeError, subprocess.TimeoutExpired, measure.MeasureError, leeson.EstimateError) as error:
        print(f"phase-noise estimate at the returned codes failed: {error}", file=sys.stderr)
        return 1
    print(f"note: phase noise at the returned codes is a Leeson estimate with frequency-modulation terms, "
          f"with the core as the {source}")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
