"""Phase noise of the macro at any codes, a Leeson estimate with frequency-modulation terms.

ngspice has no periodic noise analysis, so every figure here is an estimate. It rests on transient,
AC and .noise runs of the macro taken apart at the core's tank ports, whose parts and run sequence are
in benches/phase_noise_macro.spice: benches/phase_noise.sp runs them at mid codes under signoff, and
run_codes() runs them at other codes for a command bench.
"""

import math
import pathlib
import re

import numpy as np

from dioptra_lc import leeson, measure, netlist, spice
from dioptra_lc.measure import MeasureError

MACRO = spice.ROOT / "benches" / "phase_noise_macro.spice"
CIRCUITS = spice.ROOT / "circuits"
KIT = "sky130_fd_pr__"

OFFSET = 1e6
WHITE = 100e6
# highest first frequency of the tail noise runs that still counts as the reference's static gain
LOW_GAIN = 1e3
# band of the flicker fit, below the pair gates' coupling corner near 19 MHz, under which the gate
# resistors' thermal noise makes a white shelf that a differential offset cannot turn into phase noise
FLICKER_BAND = (1e3, 1e6)

CORE = "xcore"
TAIL_NET = f"{CORE}.tail"
REFERENCE_NET = "iref"
VARACTOR_GATES = {f"{CORE}.vargatep", f"{CORE}.vargaten"}
BIAS_NET = f"{CORE}.vbn"
SUPPLIES = {"0", "vdd"}

# harness resistors: the reference source's output resistance and the loop filter's
REFERENCE_RESISTOR = "rref"
TUNE_RESISTOR = "rtune"


def deck(header, cells, bank, tail, tune=0.9):
    return spice.macro_deck(f"* dioptra-lc phase noise at B = {bank}, T = {tail}, VTUNE = {tune:g} V", header, cells,
                            {"bank": bank, "tail": tail, "tune": tune, "enable": 1}, f".include {MACRO}",
                            instances="")


def run_codes(folder, header, cells, temp_c, bank, tail, tune=0.9, white=WHITE):
    """Run the sequence at the given codes in a folder of its own and return the estimate."""
    where = pathlib.Path(folder) / f"phase_noise_{bank}_{tail}_{round(tune * 1000)}"
    where.mkdir(parents=True, exist_ok=True)
    path = where / "phase_noise.sp"
    path.write_text(deck(pathlib.Path(header).resolve(), pathlib.Path(cells).resolve(), bank, tail, tune))
    spice.run(path, minutes=30, log=where / "phase_noise.log")
    return from_run(where, cells, temp_c + 273.15, white)


# device selection

def _core_nodes():
    for line in netlist.lines(MACRO.read_text()):
        words = line.split()
        if words[0] == CORE:
            return words[1:-1]
    raise MeasureError(f"{MACRO} places no {CORE}")


def core_devices(text):
    """(path, kind, nets) of every kit device of the core, and whether the core is extracted.

    ngspice keeps a subcircuit's first definition, so the cell netlist's come first and the project's
    schematics only add the blocks of a schematic core.
    """
    try:
        subcircuits = netlist.read(text)
        if "vco_core" not in subcircuits:
            raise MeasureError("the cell netlist holds no vco_core")
        for path in sorted(CIRCUITS.glob("*.spice")):
            for name, subcircuit in netlist.read(path.read_text()).items():
                subcircuits.setdefault(name, subcircuit)
    except netlist.NetlistError as error:
        raise MeasureError(f"the netlists cannot be read: {error}") from None
    extracted = all(kind.startswith(KIT) for _, _, kind in subcircuits["vco_core"].instances)
    try:
        found = list(netlist.leaves(subcircuits, "vco_core", _core_nodes(), CORE))
    except netlist.NetlistError as error:
        raise MeasureError(f"the core cannot be flattened: {error}") from None
    for where, kind, _ in found:
        if not kind.startswith(KIT):
            raise MeasureError(f"{where} is an instance of {kind}, which no netlist defines")
    return found, extracted


def _ends(kind, nets):
    """The two nets between which a device's noise current flows; None for a device without noise."""
    if netlist.MOSFET.match(kind):
        return nets[0], nets[2]
    if kind.startswith(KIT + "res_"):
        return nets[0], nets[1]
    return None


def classes(text):
    """Paths of the core's devices behind each noise term, found by their nets.

    Extraction renumbers the devices, so the tail's are found by what they connect: the mirror outputs
    run from the tail node to VSS, the tail side adds whatever sits on their gate lines, and the
    reference side is what hangs on the reference pin or on nets joined to it through resistors.
    """
    found, extracted = core_devices(text)
    devices = []
    for path, kind, nets in found:
        ends = _ends(kind, nets)
        if ends and ends[0] != ends[1]:
            devices.append((path, kind, nets, set(ends)))

    reference_nets = {REFERENCE_NET}
    growing = True
    while growing:
        growing = False
        for _, kind, _, ends in devices:
            if kind.startswith(KIT + "res_") and ends & reference_nets and not ends <= reference_nets:
                added = ends - reference_nets - SUPPLIES
                reference_nets |= added
                growing = growing or bool(added)

    outputs = [(path, nets) for path, kind, nets, ends in devices
               if netlist.MOSFET.match(kind) and ends == {TAIL_NET, "0"}]
    if not outputs:
        raise MeasureError(f"no MOSFET of the core runs from {TAIL_NET} to VSS, so the tail mirror is not found")
    gates = {nets[1] for _, nets in outputs}
    if not gates & reference_nets:
        raise MeasureError(f"no mirror output of the tail is gated from {REFERENCE_NET} or a line fed from it")
    lines = gates - reference_nets
    tail = [path for path, _ in outputs]
    tail += [path for path, _, _, ends in devices if ends & lines and path not in tail]
    reference = [path for path, _, _, ends in devices if ends & reference_nets and path not in tail]

    gate = [path for path, kind, _, ends in devices if kind.startswith(KIT + "res_") and ends & VARACTOR_GATES]

    # the pair's gate bias: what conducts to VBN, and what drives those devices' gates, short of the
    # reference and the tail, whose noise the reference pushing already counts
    counted = set(tail) | set(reference) | set(gate)
    bias_nets, bias = {BIAS_NET}, []
    growing = True
    while growing:
        growing = False
        for path, kind, nets, ends in devices:
            if path in counted or path in bias or not ends & bias_nets:
                continue
            bias.append(path)
            reached = ends | ({nets[1]} if netlist.MOSFET.match(kind) else set())
            added = reached - bias_nets - SUPPLIES - reference_nets - lines
            bias_nets |= added
            growing = True

    for name, paths in (("tail", tail), ("reference", reference), ("varactor gate", gate), ("bias", bias)):
        if not paths:
            raise MeasureError(f"no {name} device found in the core")
    return {"tail": tail, "reference": reference, "gate": gate, "bias": bias, "extracted": extracted}


# noise tables

def read_noise(path):
    table = measure.read_table(path, ["frequency", "onoise_spectrum"])
    names = {name for name in table if name.startswith("onoise") and name != "onoise_spectrum"}
    if not names:
        raise MeasureError(f"{path} holds no device's noise: the noise run needs its points per summary")

    # an element's total is the name that no other name extends by a generator suffix
    def extends(name):
        return any(name[:i] in names for i, char in enumerate(name) if char in "._" and i > len("onoise"))

    totals = {name: table[name] ** 2 for name in names if not extends(name)}
    added = sum(totals.values())
    if not np.allclose(added, table["onoise_spectrum"] ** 2, rtol=1e-3, atol=0):
        raise MeasureError(f"the devices' noise in {path} does not add up to its total")
    return table, totals


def density(totals, paths):
    """Summed output density (V^2/Hz) of the devices at these paths; each must make noise."""
    summed = 0
    for path in paths:
        if "." in path:
            mark = re.compile(rf"onoise[._][a-z]\.{re.escape(path)}\.")
            parts = [value for name, value in totals.items() if mark.match(name)]
        else:
            parts = [totals[name] for name in totals if name == f"onoise_{path}"]
        if not parts:
            raise MeasureError(f"the noise run names no contribution of {path}")
        summed = summed + sum(parts)
    return summed


def _gain(table):
    return table["onoise_spectrum"] / table["inoise_spectrum"]


def _at(frequency, values, point):
    """Log-log interpolation, which a density falling as a power of frequency needs on a coarse grid."""
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:.4g} Hz lies outside the noise run ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return float(np.exp(np.interp(math.log(point), np.log(frequency), np.log(values))))


# transient figures

def _carrier(path):
    wave = measure.read_table(path, ["time", "vtank"])
    try:
        return measure.oscillation(wave["time"], wave["vtank"], trapezoidal=True)
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None


def _slope(folder, prefix, unit):
    """Frequency change per unit step between the runs PREFIX_-N.txt and PREFIX_N.txt."""
    runs = {int(path.stem.rsplit("_", 1)[1]): path for path in folder.glob(f"{prefix}_*.txt")}
    steps = sorted(runs)
    if len(steps) != 2 or steps[0] != -steps[1] or steps[1] <= 0:
        raise MeasureError(f"{prefix} needs one run on each side of its bias, not steps {steps}")
    low, high = (_carrier(runs[step])[0] for step in steps)
    return (high - low) / ((steps[1] - steps[0]) * unit)


def _bias_slope(folder):
    """Frequency change per volt of VBN between the runs pn_bias_-N.txt and pn_bias_N.txt."""
    points = []
    for sign in (-1, 1):
        found = sorted(folder.glob(f"pn_bias_{'-' if sign < 0 else ''}[0-9]*.txt"))
        if len(found) != 1:
            raise MeasureError(f"the VBN pushing needs one run on each side of its bias in {folder}")
        wave = measure.read_table(found[0], ["time", "vtank", "vbn"])
        freq, _ = _carrier(found[0])
        late = wave["time"] >= wave["time"][-1] - measure.WINDOW
        points.append((float(np.mean(wave["vbn"][late])), freq))
    (low_v, low_f), (high_v, high_f) = points
    if abs(high_v - low_v) < 1e-3:
        raise MeasureError("the current steps into VBN moved it by less than 1 mV")
    return (high_f - low_f) / (high_v - low_v)


def _scaled(folder, prefix, column):
    """{bias scale: (frequency, column)} from the files PREFIX_PERMILLE.txt of the bias sweep."""
    found = {}
    for path in sorted(folder.glob(f"{prefix}_*.txt")):
        table = measure.read_table(path, ["frequency", column])
        found[int(path.stem.split("_")[-1]) / 1000] = (table["frequency"], table[column])
    if not found:
        raise MeasureError(f"the deck wrote no {prefix}_*.txt in {folder}")
    return found


# the estimate

def from_run(folder, cells, temp_k, white=WHITE, offset=OFFSET):
    """The phase-noise terms and their total at the offset, from the files of one run in folder."""
    folder = pathlib.Path(folder)
    parts = classes(pathlib.Path(cells).read_text())
    f0, vpk = _carrier(folder / "pn_tran.txt")

    # tank with every load on it: loss with the pair cut, susceptance with the core biased
    on = measure.read_table(folder / "pn_ac_on.txt", ["frequency", "gload", "bload", "bcore"])
    off = measure.read_table(folder / "pn_ac_off.txt", ["frequency", "goff"])
    frequency = on["frequency"]
    if not np.array_equal(frequency, off["frequency"]):
        raise MeasureError("the two AC runs of the tank do not share their frequencies")
    if not frequency[0] < f0 < frequency[-1]:
        raise MeasureError(f"the carrier at {f0 / 1e9:.4g} GHz lies outside the AC sweep")
    conductance = float(np.interp(f0, frequency, on["gload"] + off["goff"]))
    slope = np.gradient(on["bload"] + on["bcore"], 2 * math.pi * frequency)
    ql = leeson.loaded_q(f0, float(np.interp(f0, frequency, slope)), conductance)
    rp = 1 / conductance
    ps = leeson.signal_power(vpk, rp)

    # bias scale where the core's negative conductance equals the tank's loss
    net = _scaled(folder, "pn_net", "gnet")
    scales = sorted(net)
    gnet = np.array([float(np.interp(f0, *net[scale])) for scale in scales])
    change = np.nonzero(np.diff(np.sign(gnet)))[0]
    if len(change) != 1:
        raise MeasureError(f"the net conductance must change sign once over the bias sweep, not {len(change)} times")
    low, high = scales[change[0]], scales[change[0] + 1]
    share = -gnet[change[0]] / (gnet[change[0] + 1] - gnet[change[0]])
    balance = low + share * (high - low)
    diff = _scaled(folder, "pn_diff", "inoise")
    ends = [float(np.interp(f0, diff[scale][0], diff[scale][1] ** 2)) for scale in (low, high)]
    core_density = ends[0] + share * (ends[1] - ends[0])
    spectrum_frequency, spectrum = diff[low if share < 0.5 else high]
    fc = leeson.flicker_corner_fit(spectrum_frequency, spectrum ** 2, *FLICKER_BAND)
    fc_white = leeson.flicker_corner(spectrum_frequency, spectrum ** 2,
                                     float(np.interp(white, spectrum_frequency, spectrum ** 2)))

    # the tail's own noise near 2 f0 at full bias, as a current into the tail node
    table, totals = read_noise(folder / "pn_tail_2f0.txt")
    mirror = parts["tail"] + parts["reference"]
    tail_2f0 = _at(table["frequency"], density(totals, mirror) / _gain(table) ** 2, 2 * f0)
    f_core, f_tail = leeson.noise_factor(core_density, conductance, temp_k, tail_2f0)
    factor = f_core + f_tail

    # mirror noise at the offset, as current into the tail node
    # The pushing steps are slow, so they move the tail by the reference's low-frequency gain, which
    # a filter on the mirror's gates does not reduce; the noise at the offset sees the filter. So the
    # pushing per ampere of tail current is the pushing over the gain at the sweep's lowest frequency,
    # which must lie below the filter's pole. A reference step also moves NBIAS, which the tail side
    # does not. The tail side stays well below the reference side, whose noise the diode's flicker
    # sets, so one pushing serves both.
    table, totals = read_noise(folder / "pn_tail_low.txt")
    reference_gain = measure.read_table(folder / "pn_reference_gain.txt", ["frequency", "inoise", "onoise"])
    if not np.allclose(reference_gain["frequency"], table["frequency"]):
        raise MeasureError("the two noise runs of the tail node do not share their frequencies")
    if table["frequency"][0] > LOW_GAIN:
        raise MeasureError(f"the tail noise runs start at {table['frequency'][0]:.4g} Hz, above {LOW_GAIN:g} Hz")
    to_tail = _gain(table) ** 2
    to_reference = (reference_gain["onoise"] / reference_gain["inoise"]) ** 2
    tail_noise = _at(table["frequency"], density(totals, parts["tail"]) / to_tail, offset)
    mirror_gain = math.sqrt(float(to_reference[0] / to_tail[0]))
    offset_gain = math.sqrt(_at(table["frequency"], to_reference / to_tail, offset))
    reference_paths = parts["reference"] + [REFERENCE_RESISTOR]
    reference_noise = _at(table["frequency"], density(totals, reference_paths) / to_tail, offset)

    # varactor gate bias and tune line, as the mean gate-to-channel voltage of the varactors
    table, totals = read_noise(folder / "pn_gate_low.txt")
    gate_noise = _at(table["frequency"], density(totals, parts["gate"]), offset)
    tune_noise = _at(table["frequency"], density(totals, [TUNE_RESISTOR]), offset)

    # the pair's gate bias at the mean of its two gates, pushing as VBN does
    table, totals = read_noise(folder / "pn_bias_low.txt")
    bias_noise = _at(table["frequency"], density(totals, parts["bias"]), offset)

    kvco = _slope(folder, "pn_tune", 1e-3)
    pushing = _slope(folder, "pn_push", 1e-6)
    bias_pushing = _bias_slope(folder)

    terms = {
        "pn_leeson_1mhz_dbc": leeson.phase_noise(offset, f0, factor, ql, ps, fc, temp_k),
        "pn_tune_fm_1mhz_dbc": leeson.modulation_noise(offset, kvco, tune_noise),
        "pn_gate_fm_1mhz_dbc": leeson.modulation_noise(offset, kvco, gate_noise),
        "pn_tail_pushing_1mhz_dbc": leeson.modulation_noise(offset, pushing / mirror_gain, tail_noise),
        "pn_reference_pushing_1mhz_dbc": leeson.modulation_noise(offset, pushing / mirror_gain, reference_noise),
        "pn_bias_pushing_1mhz_dbc": leeson.modulation_noise(offset, bias_pushing, bias_noise),
    }
    figures = {"pn_1mhz_dbc": leeson.combine(terms.values()), **terms}
    figures |= {
        "f0_ghz": f0 / 1e9,
        "vpk": vpk,
        "ps_dbm": 10 * math.log10(ps * 1e3),
        "rp_ohm": rp,
        "ql": ql,
        "noise_factor": factor,
        "f_core": f_core,
        "f_tail": f_tail,
        "fc_khz": fc / 1e3,
        "fc_100mhz_khz": fc_white / 1e3,
        "balance_scale": balance,
        "kvco_mhz_v": abs(kvco) / 1e6,
        "pushing_mhz_ma": pushing / 1e9,
        "bias_pushing_mhz_v": bias_pushing / 1e6,
        "bias_noise_nv": math.sqrt(bias_noise) * 1e9,
        "mirror_gain": mirror_gain,
        "mirror_gain_offset": offset_gain,
        "tune_noise_nv": math.sqrt(tune_noise) * 1e9,
        "gate_noise_nv": math.sqrt(gate_noise) * 1e9,
        "tail_noise_pa": math.sqrt(tail_noise) * 1e12,
        "reference_noise_pa": math.sqrt(reference_noise) * 1e12,
        "tail_2f0_pa": math.sqrt(tail_2f0) * 1e12,
        "tail_devices": len(parts["tail"]),
        "reference_devices": len(parts["reference"]),
        "gate_devices": len(parts["gate"]),
        "bias_devices": len(parts["bias"]),
    }
    return figures, ("extracted layout" if parts["extracted"] else "schematic")
