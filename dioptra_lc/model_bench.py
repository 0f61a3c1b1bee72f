"""The Verilog-A model against the transistors at one corner.

Every parameter of model/dioptra_lc.va comes from block simulations run here on signoff's models
and cell netlists: the coil's admittance, the AC admittance of the rest of the macro against code,
VTUNE and tail code, and its describing function (the fundamental current under a sinusoidal drive)
against amplitude and VTUNE. The model then runs in the same harness as the transistors, and both
are compared at the same codes and VTUNE.

The tank capacitance of the model is the large-signal value at the amplitude where the describing
function meets the coil's loss. At that amplitude the pair's capacitance is about 1.5% below its
small-signal value, so the model's small-signal resonance sits about 0.8% above the transistors'.
"""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from dioptra_lc import measure, spice

ROOT = spice.ROOT
SOURCE = ROOT / "model" / "dioptra_lc.va"

CODES = (0, 8, 16, 24, 31)
TUNES = (0.0, 0.9, 1.8)
MID_BANK, MID_TAIL, MID_TUNE = 16, 8, 0.9
BIT_CODES = (0, 1, 2, 4, 8, 16, 31)
TUNE_GRID = (0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8)
TAIL_CODES = (0, 15)
AMPLITUDES = (0.02, 0.3, 0.5, 0.7, 0.9)
SWEEP = "lin 46 2.0g 2.9g"

# the describing function reads the last 5 ns of 15; the transistors' oscillation the last 5 ns of 30
DRIVE_STOP, DRIVE_WINDOW = 15e-9, 5e-9
STOP, WINDOW = 30e-9, 5e-9
MODEL_STOP, MODEL_WINDOW = 15e-9, 5e-9

PARTS = "\n".join([
    "* the macro without its coil, seen from the coil's terminals",
    "xcore tankp tankn vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 iref en nbias vdd 0 vco_core",
    "xbufferp tankp outp nbias en vdd 0 vco_buffer",
    "xbuffern tankn outn nbias en vdd 0 vco_buffer",
    "xwiring tankp tankn coilp coiln nbias 0 dioptra_lc_wiring",
])


class BenchError(RuntimeError):
    pass


def _simulate(folder, name, text, osdi=()):
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        spice.run(path, minutes=30, log=folder / f"{name}.log", osdi=osdi)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice failed on {name}; see {folder / name}.log") from error


def _control(lines):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"])


def _point(bank=MID_BANK, tail=MID_TAIL, tune=MID_TUNE):
    return [f"alterparam bank = {bank}", f"alterparam tail = {tail}", f"alterparam tune = {tune}", "reset"]


def _mv(volts):
    return int(round(volts * 1000))


# coil

def coil_admittance(folder, header):
    text = "\n".join([
        "* coil admittance",
        f'.include "{header}"',
        f".include {ROOT / 'circuits' / 'coil.spice'}",
        "xcoil coilp coiln 0 coil",
        "iinject coiln coilp dc 0 ac 1",
        _control([f"ac {SWEEP}", "let y = 1 / (v(coilp) - v(coiln))", "let g = real(y)", "let b = imag(y)",
                  "wrdata coil.txt g b"]),
        ".end",
    ]) + "\n"
    _simulate(folder, "coil", text)
    table = measure.read_table(folder / "coil.txt", ["frequency", "g", "b"])
    return table["frequency"], table["g"] + 1j * table["b"]


def fit_coil(frequency, admittance):
    """Series L and R with shunt C and G, by damped Gauss-Newton on the admittance."""
    omega = 2 * math.pi * frequency
    scale = np.array([1.0, 1e-9, 1e-3, 1e-15])

    def model(values):
        resistance, inductance, conductance, capacitance = values * scale
        return conductance + 1j * omega * capacitance + 1 / (resistance + 1j * omega * inductance)

    def residual(values):
        error = (model(values) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    impedance = 1 / admittance
    values = np.array([np.mean(impedance.real), np.mean(impedance.imag / omega) / 1e-9, 0.0, 0.0])
    damping = 1e-3
    for _ in range(200):
        base = residual(values)
        jacobian = np.column_stack([(residual(values + step) - base) / 1e-6
                                    for step in np.eye(4) * 1e-6])
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ base)
        if np.sum(residual(values + move) ** 2) < np.sum(base ** 2):
            values, damping = values + move, damping / 3
        else:
            damping *= 10
        if np.max(np.abs(move)) < 1e-9:
            break
    resistance, inductance, conductance, capacitance = values * scale
    error = float(np.max(np.abs(model(values) - admittance) / np.abs(admittance)))
    return {"coil_l": inductance, "coil_r": resistance, "coil_c": capacitance, "coil_g": conductance}, error


def coil_model(params, frequency):
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return (params["coil_g"] + 1j * omega * params["coil_c"]
            + 1 / (params["coil_r"] + 1j * omega * params["coil_l"]))


# small-signal admittance of the rest of the macro

def ac_points():
    points = [(bank, MID_TAIL, MID_TUNE) for bank in BIT_CODES]
    points += [(MID_BANK, MID_TAIL, tune) for tune in TUNE_GRID if tune != MID_TUNE]
    points += [(MID_BANK, tail, MID_TUNE) for tail in TAIL_CODES]
    return points


def core_admittance(folder, header, netlist):
    lines = []
    for bank, tail, tune in ac_points():
        lines += _point(bank, tail, tune)
        lines += ["op", "let dm = v(tankp) - v(tankn)", f"wrdata op_{bank}_{tail}_{_mv(tune)}.txt dm", "destroy all",
                  f"ac {SWEEP}", "let y = 1 / (v(coilp) - v(coiln))", "let g = real(y)", "let b = imag(y)",
                  f"wrdata ac_{bank}_{tail}_{_mv(tune)}.txt g b", "destroy all"]
    # The coil shorts the tank at DC. Without it the operating point has latched solutions (one side of
    # the PMOS pair high, the other low), on which this deck's points settled at tt and slow_cold as it
    # stepped through them; the 1 H feed stands in for the coil at DC and adds 0.07 nS at 2 GHz.
    body = "iinject coiln coilp dc 0 ac 1\nlfeed coilp coiln 1\n" + _control(lines)
    _simulate(folder, "core_ac", spice.macro_deck("* core admittance, small signal", header, netlist,
                                                  _params(), body, instances=PARTS))
    found = {}
    for point in ac_points():
        bank, tail, tune = point
        offset = float(measure.read_table(folder / f"op_{bank}_{tail}_{_mv(tune)}.txt", ["dm"])["dm"][0])
        if abs(offset) > 1e-3:
            raise BenchError(f"the operating point at B = {bank}, T = {tail}, VTUNE = {tune} V is latched: "
                             f"the tank nodes differ by {offset * 1e3:.1f} mV")
        table = measure.read_table(folder / f"ac_{bank}_{tail}_{_mv(tune)}.txt", ["frequency", "g", "b"])
        found[point] = (table["frequency"], table["g"] + 1j * table["b"])
    return found


def _params(bank=MID_BANK, tail=MID_TAIL, tune=MID_TUNE):
    return {"bank": bank, "tail": tail, "tune": tune, "enable": 1}


def resonance(frequency, admittance):
    """Lowest frequency where the susceptance crosses zero going up."""
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) == 0:
        raise BenchError("the tank has no resonance inside the sweep")
    i = rising[0]
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    return float(frequency[i] + share * (frequency[i + 1] - frequency[i]))


# describing function

def fundamental(t, values, freq, start, stop):
    """Complex amplitude of the fundamental, by least squares on the run's uneven steps."""
    inside = (t >= start) & (t <= stop)
    phase = 2 * math.pi * freq * t[inside]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(inside.sum())])
    sine, cosine, offset = np.linalg.lstsq(basis, values[inside], rcond=None)[0]
    return sine + 1j * cosine, offset


def drive(folder, header, netlist, name, runs):
    """Sinusoidal drive across the coil terminals; runs are (bank, tail, tune, amplitude, frequency)."""
    lines = []
    for index, (bank, tail, tune, amplitude, freq) in enumerate(runs):
        lines += _point(bank, tail, tune)
        lines += [f"alter vdrive sin = [ 0 {amplitude:.6g} {freq:.8g} 0 0 0 ]",
                  f"tran 2p {DRIVE_STOP:g} 0 10p",
                  "let vd = v(coilp) - v(coiln)", "let current = -i(vdrive)", "let od = v(outp) - v(outn)",
                  "let outp = v(outp)", "let common = (v(tankp) + v(tankn)) / 2", "let supply = -i(vsupply)",
                  "let reference = v(iref)",
                  f"wrdata {name}_{index}.txt vd current od outp common supply reference", "destroy all"]
    body = "\n".join([
        "vdrive coilp coiln dc 0 sin(0 0.1 2.4g)",
        ".save v(coilp) v(coiln) v(outp) v(outn) v(tankp) v(tankn) v(iref) i(vdrive) i(vsupply)",
        _control(lines),
    ])
    _simulate(folder, name, spice.macro_deck(f"* describing function, {name}", header, netlist, _params(), body,
                                             instances=PARTS))
    found = []
    for index, (bank, tail, tune, amplitude, freq) in enumerate(runs):
        table = measure.read_table(folder / f"{name}_{index}.txt",
                                   ["time", "vd", "current", "od", "outp", "common", "supply", "reference"])
        t = table["time"]
        start, stop = t[-1] - DRIVE_WINDOW, t[-1]
        voltage, _ = fundamental(t, table["vd"], freq, start, stop)
        current, _ = fundamental(t, table["current"], freq, start, stop)
        output, _ = fundamental(t, table["od"], freq, start, stop)
        inside = t >= start

        def mean(values):
            return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))

        found.append({
            "amplitude": abs(voltage), "freq": freq,
            "admittance": current / voltage,
            "out_gain": abs(output) / abs(voltage),
            "out_level": mean(table["outp"]), "common": mean(table["common"]),
            "supply": mean(table["supply"]), "reference": mean(table["reference"]),
        })
    return found


def tanh_describing(amplitude, gm, isat):
    """Fundamental conductance of i = isat tanh(gm v / isat) under v = A sin(wt)."""
    theta = np.linspace(0, math.pi, 721)
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    current = isat * np.tanh(gm * np.outer(amplitude, np.sin(theta)) / isat)
    return np.trapezoid(current * np.sin(theta), theta, axis=1) * 2 / math.pi / amplitude


def fit_conductance(amplitude, conductance):
    """loss - DF of isat tanh(gm v / isat): a grid in gm / isat, least squares for the rest."""
    best = None
    for ratio in np.geomspace(0.5, 50, 400):
        shape = tanh_describing(amplitude, ratio, 1.0)
        basis = np.column_stack([np.ones_like(shape), -shape])
        (loss, isat), *_ = np.linalg.lstsq(basis, conductance, rcond=None)
        error = float(np.max(np.abs(basis @ [loss, isat] - conductance)))
        if isat > 0 and (best is None or error < best[0]):
            best = (error, loss, isat * ratio, isat)
    if best is None:
        raise BenchError("the describing function shows no negative conductance")
    error, loss, gm, isat = best
    return loss, gm, isat, error


def fit_tune(tune, values):
    """a + b tanh((v - mid) / width): a grid in mid and width, least squares for a and b."""
    best = None
    for mid in np.linspace(0.3, 1.5, 121):
        for width in np.linspace(0.1, 1.5, 141):
            shape = np.tanh((np.asarray(tune) - mid) / width)
            basis = np.column_stack([np.ones_like(shape), shape])
            (level, span), *_ = np.linalg.lstsq(basis, values, rcond=None)
            error = float(np.max(np.abs(basis @ [level, span] - values)))
            if best is None or error < best[0]:
                best = (error, level, span, mid, width)
    return best


def oscillation_amplitude(loss, gm, isat, coil_loss):
    """Amplitude where the describing function of the core meets the coil's loss, by bisection."""
    def net(amplitude):
        return loss + coil_loss - float(tanh_describing(amplitude, gm, isat)[0])

    low, high = 1e-3, 5.0
    if net(low) >= 0:
        raise BenchError("the core's negative conductance does not exceed the tank's loss")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if net(middle) < 0 else (low, middle)
    return (low + high) / 2


# model parameters from the block simulations

def extract(folder, header, netlist, vdd):
    lines = []

    frequency, coil = coil_admittance(folder, header)
    params, coil_residual = fit_coil(frequency, coil)
    lines.append(f"coil fit: L {params['coil_l'] * 1e9:.4f} nH, R {params['coil_r']:.4f} ohm, "
                 f"C {params['coil_c'] * 1e15:.2f} fF, G {params['coil_g'] * 1e6:.2f} uS, "
                 f"largest error {coil_residual * 100:.3f}%")

    ac = core_admittance(folder, header, netlist)

    def at(point, freq):
        frequency, admittance = ac[point]
        return complex(np.interp(freq, frequency, admittance.real), np.interp(freq, frequency, admittance.imag))

    def small_signal_resonance(point):
        frequency, admittance = ac[point]
        return resonance(frequency, admittance + coil_model(params, frequency))

    mid = (MID_BANK, MID_TAIL, MID_TUNE)
    f_mid = small_signal_resonance(mid)

    # bank bits: capacitance and loss steps, small signal at mid-tune
    omega = 2 * math.pi * f_mid
    zero = at((0, MID_TAIL, MID_TUNE), f_mid)
    for bit in range(5):
        step = at((1 << bit, MID_TAIL, MID_TUNE), f_mid) - zero
        params[f"cap_bit{bit}"] = step.imag / omega
        params[f"loss_bit{bit}"] = step.real
    full = (at((31, MID_TAIL, MID_TUNE), f_mid) - zero).imag / omega
    summed = sum(params[f"cap_bit{bit}"] for bit in range(5))
    bits = ", ".join(f"{params['cap_bit%d' % bit] * 1e15:.2f}" for bit in range(5))
    lines.append(f"bank: bits {bits} fF; B = 31 gives {full * 1e15:.2f} fF against {summed * 1e15:.2f} fF summed")

    # conductance against amplitude at mid codes
    runs = [(MID_BANK, MID_TAIL, MID_TUNE, amplitude, f_mid) for amplitude in AMPLITUDES]
    swept = drive(folder, header, netlist, "drive_amplitude", runs)
    amplitude = np.array([run["amplitude"] for run in swept])
    conductance = np.array([run["admittance"].real for run in swept])
    loss_mid, gm, isat, g_error = fit_conductance(amplitude, conductance)
    coil_loss = float(coil_model(params, f_mid).real)
    a_mid = oscillation_amplitude(loss_mid, gm, isat, coil_loss)
    lines.append(f"conductance fit: loss {loss_mid * 1e3:.3f} mS, gm {gm * 1e3:.3f} mS, "
                 f"saturation {isat * 1e3:.3f} mA, largest error {g_error * 1e3:.3f} mS; coil loss "
                 f"{coil_loss * 1e3:.3f} mS; amplitude {a_mid:.3f} V")

    # the trapezoidal rule inflates a capacitor's current; scale by the small-signal drive against AC
    calibration = at(mid, f_mid).imag / swept[0]["admittance"].imag

    # large-signal capacitance and loss over VTUNE, each at its own small-signal resonance
    runs = []
    for tune in TUNE_GRID:
        freq = small_signal_resonance((MID_BANK, MID_TAIL, tune))
        runs.append((MID_BANK, MID_TAIL, tune, a_mid, freq))
    ends = [(bank, MID_TAIL, MID_TUNE, a_mid, small_signal_resonance((bank, MID_TAIL, MID_TUNE))) for bank in (0, 31)]
    *tuned, lowest, highest = drive(folder, header, netlist, "drive_tune", runs + ends)
    def large(run):
        return run["admittance"].imag / (2 * math.pi * run["freq"]) * calibration

    # the bank's switches conduct less at the peaks, so its steps shrink under a large swing
    small_bank = (at((31, MID_TAIL, MID_TUNE), highest["freq"]).imag / (2 * math.pi * highest["freq"])
                  - at((0, MID_TAIL, MID_TUNE), lowest["freq"]).imag / (2 * math.pi * lowest["freq"]))
    bank_scale = (large(highest) - large(lowest)) / small_bank
    for bit in range(5):
        params[f"cap_bit{bit}"] *= bank_scale
    lines.append(f"bank under a large swing: B = 0 to 31 spans {(large(highest) - large(lowest)) * 1e15:.2f} fF "
                 f"against {small_bank * 1e15:.2f} fF small signal, so the bits scale by {bank_scale:.4f}; "
                 f"trapezoidal calibration {calibration:.5f}")

    capacitance = np.array([large(run) for run in tuned])
    error, level, span, centre, width = fit_tune(TUNE_GRID, capacitance)
    params["cap_fixed"] = level - params["cap_bit4"]
    params["cap_tune"] = span
    params["tune_mid"] = centre
    params["tune_width"] = width
    lines.append(f"C-V fit, large signal at {a_mid:.3f} V: {level * 1e12:.4f} pF at mid, span "
                 f"{span * 1e15:.2f} fF, midpoint {centre:.3f} V, width {width:.3f} V, largest error "
                 f"{error * 1e15:.3f} fF")
    small = np.array([at((MID_BANK, MID_TAIL, tune), run["freq"]).imag / (2 * math.pi * run["freq"])
                      for tune, run in zip(TUNE_GRID, tuned)])
    lines.append("large-signal less small-signal capacitance: "
                 + ", ".join(f"{(big - little) * 1e15:.1f}" for big, little in zip(capacitance, small)) + " fF")

    shape = np.tanh((np.asarray(TUNE_GRID) - centre) / width)
    loss_run = np.array([run["admittance"].real for run in tuned])
    slope = float(np.polyfit(shape, loss_run, 1)[0])
    params["loss_tune"] = slope
    mid_shape = math.tanh((MID_TUNE - centre) / width)
    params["loss_fixed"] = loss_mid - params["loss_bit4"] - slope * mid_shape
    params["gm_neg"] = gm
    params["current_sat"] = isat

    # tail code: small-signal negative conductance at T = 0 and 15
    units = {tail: 15 + 2 * tail for tail in (0, 8, 15)}
    gm_tail = {tail: loss_mid - at((MID_BANK, tail, MID_TUNE), f_mid).real for tail in TAIL_CODES}
    exponent = math.log(gm_tail[15] / gm_tail[0]) / math.log(units[15] / units[0])
    params["gm_exponent"] = exponent
    lines.append(f"tail: small-signal gm {gm_tail[0] * 1e3:.3f} mS at T = 0, {gm * 1e3:.3f} mS at T = 8, "
                 f"{gm_tail[15] * 1e3:.3f} mS at T = 15; exponent {exponent:.3f}")

    # buffers, common mode, supply and reference at the oscillation amplitude
    at_mid = tuned[TUNE_GRID.index(MID_TUNE)]
    params["out_gain"] = at_mid["out_gain"]
    params["out_level"] = at_mid["out_level"]
    params["tank_drop"] = vdd - at_mid["common"]
    params["unit_current"] = 200e-6 / 3
    params["supply_fixed"] = at_mid["supply"] - 31 * params["unit_current"]
    params["ref_voltage"] = at_mid["reference"] - 1e3 * 200e-6
    params["ref_r"] = 1e3
    lines.append(f"buffers: gain {at_mid['out_gain']:.4f}, level {at_mid['out_level']:.4f} V; tank common mode "
                 f"{at_mid['common']:.4f} V; supply {at_mid['supply'] * 1e3:.3f} mA")
    return params, lines


# transistors and model in the same harness

def _kick_runs(lines, points, prefix, stop, probe):
    for bank, tune in points:
        lines += _point(bank, MID_TAIL, tune)
        lines += [f"tran 2p {stop:g} 0 10p", f"let vtank = {probe}", f"wrdata {prefix}_{bank}_{_mv(tune)}.txt vtank",
                  "destroy all"]


def transistors(folder, header, netlist, points):
    lines = []
    _kick_runs(lines, points, "macro", STOP, "v(xdut.tankp) - v(xdut.tankn)")
    body = "\n".join([
        "* kick of 1 pC, so that the tank starts near its final amplitude",
        "ikick xdut.tankn xdut.tankp pulse(0 10m 0.2n 20p 20p 100p)",
        ".save v(xdut.tankp) v(xdut.tankn)",
        _control(lines),
    ])
    _simulate(folder, "macro", spice.macro_deck("* transistors at the model's points", header, netlist, _params(),
                                                body))
    return _read_runs(folder, "macro", points, WINDOW)


def model_card(params, kick=1e-12):
    settings = " ".join(f"{name}={value:.8g}" for name, value in sorted(params.items()))
    return f".model vco_model dioptra_lc {settings} kick_charge={kick:g}"


def model_deck(header, params, body):
    """The model in the transistors' harness; EN rises at 50 ps through its 1 kohm driver."""
    return "\n".join([
        "* dioptra_lc model",
        f'.include "{header}"',
        f".include {ROOT / 'benches' / 'divider_load.spice'}",
        ".param bank=16 tail=8 tune=0.9 enable=0",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        "ienable 0 en pwl(0 0 50p 0 100p {vdd / 1k})",
        model_card(params),
        "ndut vdd 0 en iref vtune b4 b3 b2 b1 b0 t3 t2 t1 t0 outp outn vco_model",
        body,
        ".end",
    ]) + "\n"


def compile_model(folder):
    target = folder / "dioptra_lc.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf could not compile {SOURCE}; see {folder / 'openvaf.log'}")
    return target


def model_runs(folder, header, params, osdi, points, name="model"):
    lines = []
    _kick_runs(lines, points, name, MODEL_STOP, "v(ndut#tankp) - v(ndut#tankn)")
    _simulate(folder, name, model_deck(header, params, _control(lines)), osdi=[osdi])
    return _read_runs(folder, name, points, MODEL_WINDOW)


def _read_runs(folder, prefix, points, window):
    found = {}
    for bank, tune in points:
        table = measure.read_table(folder / f"{prefix}_{bank}_{_mv(tune)}.txt", ["time", "vtank"])
        try:
            found[bank, tune] = measure.oscillation(table["time"], table["vtank"], window=window, trapezoidal=True)
        except measure.MeasureError as error:
            raise BenchError(f"{prefix} at B = {bank}, VTUNE = {tune:g} V: {error}") from None
    return found


def model_figures(model):
    """Band, overlap and pull of every bank code, from the model at VTUNE 0, 0.9 and 1.8 V."""
    band = {bank: [model[bank, tune][0] for tune in TUNES] for bank in range(32)}
    figures = measure.tuning_figures(band)
    half_step = figures["largest_step_hz"] / 2
    pulls = {bank: measure.pull({tune: model[bank, tune][0] for tune in TUNES}) for bank in range(32)}
    weakest = min(pulls, key=lambda bank: min(pulls[bank]))
    return {
        "model_f_low_ghz": figures["f_low_hz"] / 1e9,
        "model_f_high_ghz": figures["f_high_hz"] / 1e9,
        "model_overlap_mhz": figures["overlap_hz"] / 1e6,
        "model_largest_step_mhz": figures["largest_step_hz"] / 1e6,
        "model_pull_ratio": min(pulls[weakest]) / half_step,
        "model_pull_weakest_code": weakest,
    }


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2

    points = [(bank, tune) for bank in CODES for tune in TUNES]
    every = [(bank, tune) for bank in range(32) for tune in TUNES]
    try:
        osdi = compile_model(folder)
        params, notes = extract(folder, header, netlist, vdd)
        (folder / "model_params.txt").write_text(model_card(params) + "\n")
        model = model_runs(folder, header, params, osdi, every)
        figures = model_figures(model)
        macro = transistors(folder, header, netlist, points)
    except (BenchError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    print("B    VTUNE   transistors          model                frequency  amplitude")
    freq_errors, amp_errors, rows = [], [], ["bank,vtune_v,transistors_ghz,transistors_vpk,model_ghz,model_vpk"]
    for point in points:
        (f_macro, a_macro), (f_model, a_model) = macro[point], model[point]
        freq_errors.append(100 * (f_model / f_macro - 1))
        amp_errors.append(100 * (a_model / a_macro - 1))
        rows.append(f"{point[0]},{point[1]:g},{f_macro / 1e9:.6f},{a_macro:.4f},{f_model / 1e9:.6f},{a_model:.4f}")
        print(f"{point[0]:<4} {point[1]:<7.2f} {f_macro / 1e9:.5f} GHz {a_macro:.3f} V  {f_model / 1e9:.5f} GHz "
              f"{a_model:.3f} V  {freq_errors[-1]:+.3f}%    {amp_errors[-1]:+.2f}%")
    (folder / "points.csv").write_text("\n".join(rows) + "\n")
    print("note: the tank amplitude is compared as a second figure; only frequency is judged")
    print(f"freq_error_pct = {max(abs(e) for e in freq_errors):.4f}")
    print(f"amp_error_pct = {max(abs(e) for e in amp_errors):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
