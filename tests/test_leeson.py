import math

import numpy as np
import pytest

from dioptra_lc import leeson, phase_noise
from dioptra_lc.leeson import EstimateError
from dioptra_lc.measure import MeasureError

KT4 = 4 * leeson.BOLTZMANN * 300


def test_phase_noise_known_answer():
    # F = 4, 0.54 V across 205 ohm, QL = 6, fc = 300 kHz, 1 MHz from 2.44 GHz at 300 K, worked by hand
    ps = leeson.signal_power(0.54, 205)
    assert ps == pytest.approx(7.1122e-4, rel=1e-4)
    assert leeson.phase_noise(1e6, 2.44e9, 4, 6, ps, 3e5, 300) == pytest.approx(-116.013, abs=0.01)


def test_phase_noise_moves_the_right_way():
    base = dict(offset=1e6, f0=2.44e9, factor=4, ql=6, ps=7e-4, fc=0, temp_k=300)
    level = leeson.phase_noise(**base)
    assert leeson.phase_noise(**base | {"factor": 8}) - level == pytest.approx(3.0103, abs=1e-3)
    assert leeson.phase_noise(**base | {"ps": 14e-4}) - level == pytest.approx(-3.0103, abs=1e-3)
    assert leeson.phase_noise(**base | {"ql": 3}) - level == pytest.approx(6.02, abs=0.01)
    assert leeson.phase_noise(**base | {"offset": 2e6}) - level == pytest.approx(-6.02, abs=0.01)
    assert leeson.phase_noise(**base | {"fc": 1e6}) - level == pytest.approx(3.0103, abs=1e-3)


def test_tank_sizing_of_the_reference_design():
    # Optimal Design of VCO Using Spiral Inductor, Section III: Rp = 282 ohm with a safety factor of
    # two asks -141 ohm, so gm = 14 mS, and W/L = 300 at 2 mA with mu Cox = 170 uA/V^2
    gm = leeson.required_gm(282, safety=2)
    assert 2 / gm == pytest.approx(141, rel=1e-3)
    assert gm == pytest.approx(14e-3, rel=0.02)
    assert leeson.aspect_ratio(14e-3, 2e-3, 170e-6) == pytest.approx(300, rel=0.05)


def test_tank_of_this_macro():
    rp = leeson.parallel_resistance(8, 2.44e9, 2e-9)
    assert rp == pytest.approx(245.3, abs=0.2)
    assert leeson.tank_capacitance(2.44e9, 2e-9) == pytest.approx(2.127e-12, rel=1e-3)


def test_loaded_q_of_an_ideal_parallel_tank():
    inductance, capacitance, resistance = 2e-9, 2.127e-12, 245.0
    w0 = 1 / math.sqrt(inductance * capacitance)
    slope = capacitance + 1 / (w0 ** 2 * inductance)
    assert leeson.loaded_q(w0 / (2 * math.pi), slope, 1 / resistance) == pytest.approx(
        resistance * w0 * capacitance, rel=1e-9)


def test_noise_factor_of_the_tank_alone_is_one():
    core, tail = leeson.noise_factor(KT4 * 4.9e-3, 4.9e-3, 300)
    assert core == pytest.approx(1.0) and tail == 0


def test_noise_factor_folds_the_tail_with_four_ninths():
    core, tail = leeson.noise_factor(2 * KT4 * 5e-3, 5e-3, 300, tail_density=KT4 * 9e-3)
    assert core == pytest.approx(2.0) and tail == pytest.approx(4 / 9 * 9 / 5)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(2, 9, 141)
    density = 1e-22 * (1 + 3e5 / frequency)
    assert leeson.flicker_corner(frequency, density, 1e-22) == pytest.approx(3e5, rel=0.02)
    assert leeson.flicker_corner(frequency, np.full_like(frequency, 1e-22), 1e-22) == 0.0


def test_bad_inputs_fail():
    with pytest.raises(EstimateError):
        leeson.signal_power(math.nan, 205)
    with pytest.raises(EstimateError):
        leeson.signal_power(0.5, -205)
    with pytest.raises(EstimateError, match="under 1"):
        leeson.phase_noise(1e6, 2.44e9, 0.5, 6, 7e-4, 0, 300)
    with pytest.raises(EstimateError):
        leeson.noise_factor(1e-22, 5e-3, 300, tail_density=-1e-22)
    with pytest.raises(EstimateError, match="never falls"):
        leeson.flicker_corner([1e3, 1e4], [1e-20, 1e-20], 1e-22)
    with pytest.raises(EstimateError, match="rising"):
        leeson.flicker_corner([1e4, 1e3], [1e-20, 1e-22], 1e-22)


def test_tune_line_fm_known_answer():
    # 1 kohm on the tune line at 300 K: Sv = 4 k T R = 1.6568e-17 V^2/Hz (single-sided); Kvco = 100 MHz/V
    # L(1 MHz) = 10 log10(1e16 * 1.6568e-17 / (2 * 1e12)) = 10 log10(8.284e-14) = -130.818 dBc/Hz, worked by hand
    density = KT4 * 1e3
    assert density == pytest.approx(1.6568e-17, rel=1e-4)
    assert leeson.modulation_noise(1e6, 100e6, density) == pytest.approx(-130.818, abs=0.01)
    assert leeson.modulation_noise(1e6, -100e6, density) == pytest.approx(-130.818, abs=0.01)


def test_varactor_gate_fm_known_answer():
    # two gates on 10 kohm each, uncorrelated, seen as their mean: Sv = 4 k T R / 2 = 8.284e-17 V^2/Hz at
    # 300 K; with Kvco = 110 MHz/V, 1.21e16 * 8.284e-17 / 2e12 = 5.012e-13, so -123.000 dBc/Hz, worked by hand
    assert leeson.modulation_noise(1e6, 110e6, KT4 * 10e3 / 2) == pytest.approx(-123.000, abs=0.01)


def test_fm_of_a_sine_matches_its_sidebands():
    # a tone of peak Vm at fm gives beta = K Vm / fm and sidebands of (beta / 2)^2 each; in 1 Hz it
    # carries Vm^2 / 2 = S, so K^2 S / (2 fm^2) is the same (beta / 2)^2
    sensitivity, peak, offset = 120e6, 1e-8, 1e6
    beta = sensitivity * peak / offset
    level = leeson.modulation_noise(offset, sensitivity, peak ** 2 / 2)
    assert level == pytest.approx(10 * math.log10((beta / 2) ** 2), abs=1e-9)


def test_current_pushing_known_answer():
    # 4 MHz/mA = 4e9 Hz/A of pushing and 10 pA/sqrt(Hz) of tail noise at 1 MHz:
    # 1.6e19 * 1e-22 / 2e12 = 8e-16, so -150.969 dBc/Hz, worked by hand
    assert leeson.modulation_noise(1e6, 4e9, (10e-12) ** 2) == pytest.approx(-150.969, abs=0.01)


def test_modulation_noise_moves_the_right_way():
    level = leeson.modulation_noise(1e6, 1e8, 1e-17)
    assert leeson.modulation_noise(1e6, 2e8, 1e-17) - level == pytest.approx(6.0206, abs=1e-3)
    assert leeson.modulation_noise(2e6, 1e8, 1e-17) - level == pytest.approx(-6.0206, abs=1e-3)
    assert leeson.modulation_noise(1e6, 1e8, 2e-17) - level == pytest.approx(3.0103, abs=1e-3)


def test_terms_add_as_powers():
    # -119.685 and -130.818 dBc/Hz: 1.0752e-12 + 8.284e-14 = 1.1580e-12, so -119.363 dBc/Hz, worked by hand
    assert leeson.combine([-119.685, -130.818]) == pytest.approx(-119.363, abs=0.01)
    assert leeson.combine([-120, -120]) == pytest.approx(-116.990, abs=0.01)
    assert leeson.combine([-110]) == pytest.approx(-110)


def test_bad_modulation_inputs_fail():
    with pytest.raises(EstimateError):
        leeson.modulation_noise(1e6, 0.0, 1e-17)
    with pytest.raises(EstimateError):
        leeson.modulation_noise(1e6, math.nan, 1e-17)
    with pytest.raises(EstimateError):
        leeson.modulation_noise(0, 1e8, 1e-17)
    with pytest.raises(EstimateError):
        leeson.modulation_noise(1e6, 1e8, -1e-17)
    with pytest.raises(EstimateError):
        leeson.combine([])
    with pytest.raises(EstimateError):
        leeson.combine([-120, math.inf])


CORE_PORTS = "TANKP TANKN VTUNE B4 B3 B2 B1 B0 T3 T2 T1 T0 IREF EN NBIAS VDD VSS"

# a flat core as extraction renumbers it: two mirror outputs, a leg switch, the diode behind its
# resistor, a pair device and a dummy on the tail node, and a varactor gate resistor
FLAT_CORE = f"""* vco_core, extracted
.subckt vco_core {CORE_PORTS}
X4 tail IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30
X9 VSS xtail_gate3 tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=32
X12 xtail_gate3 T3 IREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X15 xtail_diode IREF VSS sky130_fd_pr__res_high_po_1p41 l=8
X16 xtail_diode IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=6
X20 pairp pairgatep tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20
X21 tail tail tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X30 vargatep VSS VSS sky130_fd_pr__res_high_po_0p35 l=10.7
X31 tail VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
X40 xtail_repp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X41 VDD xtail_repp vbn VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 m=2
X42 vbn vbn xtail_reps VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15
X43 xtail_reps vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.5
X44 vbn pairgatep VSS sky130_fd_pr__res_high_po_0p35 l=20
.ends vco_core
"""


def test_noise_classes_of_a_renumbered_core():
    parts = phase_noise.classes(FLAT_CORE)
    assert parts["extracted"]
    assert sorted(parts["tail"]) == ["xcore.x12", "xcore.x4", "xcore.x9"]
    assert sorted(parts["reference"]) == ["xcore.x15", "xcore.x16"]
    assert parts["gate"] == ["xcore.x30"]
    # the replica behind VBN, found through VBN's channels and the gates of what conducts to it;
    # the reference device that feeds it is gated from IREF and belongs to the bias side
    assert sorted(parts["bias"]) == ["xcore.x40", "xcore.x41", "xcore.x42", "xcore.x43", "xcore.x44"]


def test_noise_classes_of_the_schematic_core():
    parts = phase_noise.classes((phase_noise.CIRCUITS / "vco_core.spice").read_text())
    assert not parts["extracted"]
    assert {f"xcore.xtail.{name}" for name in ("xfixed", "xleg0", "xleg1", "xleg2", "xleg3")} <= set(parts["tail"])
    assert {"xcore.xtail.xdiode", "xcore.xtail.xdrop"} <= set(parts["reference"])
    assert sorted(parts["gate"]) == ["xcore.xvaractor.xbiasn", "xcore.xvaractor.xbiasp"]
    assert {"xcore.xtail.xfilter", "xcore.xtail.xbypassn", "xcore.xtail.xbypassp"} <= set(parts["reference"])
    assert {f"xcore.xtail.{name}" for name in ("xvbnon", "xvbnhigh", "xvbnlow", "xboost")} <= set(parts["bias"])
    assert "xcore.xtail.xfixed" not in parts["reference"]


# the same core with its fixed units on a filtered line and VBN from a supply divider
FILTERED_CORE = (FLAT_CORE
                 .replace("X4 tail IREF VSS VSS", "X4 tail xtail_mirror VSS VSS")
                 .replace("X40 xtail_repp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5",
                          "X40 IREF xtail_mirror VSS sky130_fd_pr__res_high_po_0p35 l=1288")
                 .replace("X41 VDD xtail_repp vbn VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 m=2",
                          "X41 VDD vbn VSS sky130_fd_pr__res_high_po_0p35 l=3.9")
                 .replace("X42 vbn vbn xtail_reps VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15",
                          "X42 vbn VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.1")
                 .replace("X43 xtail_reps vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.5\n", ""))


def test_noise_classes_of_a_filtered_mirror_and_a_divider_bias():
    parts = phase_noise.classes(FILTERED_CORE)
    # the fixed units are tail devices gated from the filtered line; the filter belongs to the reference
    assert sorted(parts["tail"]) == ["xcore.x12", "xcore.x4", "xcore.x9"]
    assert sorted(parts["reference"]) == ["xcore.x15", "xcore.x16", "xcore.x40"]
    assert sorted(parts["bias"]) == ["xcore.x41", "xcore.x42", "xcore.x44"]


def test_a_core_without_its_tail_fails():
    with pytest.raises(MeasureError, match="tail mirror"):
        phase_noise.classes(FLAT_CORE.replace("X4 tail IREF", "X4 tailx IREF").replace("X9 VSS", "X9 VDD"))


def test_device_noise_is_summed_once_per_element(tmp_path):
    # a MOSFET total with two generators and a resistor in two elements with thermal parts:
    # 3^2 + 1^2 + 2^2 = 14 at the output, of which the resistor holds 5
    names = ["frequency", "inoise_spectrum",
             "onoise.m.xcore.x4.msky130_fd_pr__nfet_01v8", "onoise.m.xcore.x4.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xcore.x4.msky130_fd_pr__nfet_01v8.1overf",
             "onoise_r.xcore.x15.x0.rbody", "onoise_r.xcore.x15.x0.rbody_thermal",
             "onoise_r.xcore.x15.x0.rhead", "onoise_r.xcore.x15.x0.rhead_thermal",
             "onoise_rref", "onoise_rref_thermal", "onoise_spectrum"]
    row = [1e6, 1.0, 3.0, math.sqrt(5), 2.0, 1.0, 1.0, 2.0, 2.0, 0.0, 0.0, math.sqrt(14)]
    path = tmp_path / "noise.txt"
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.9e}" for value in row) + "\n")
    _, totals = phase_noise.read_noise(path)
    assert phase_noise.density(totals, ["xcore.x15"])[0] == pytest.approx(5.0)
    assert phase_noise.density(totals, ["xcore.x4", "xcore.x15"])[0] == pytest.approx(14.0)
    with pytest.raises(MeasureError, match="names no contribution"):
        phase_noise.density(totals, ["xcore.x1"])
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.9e}" for value in row[:-1] + [5.0]) + "\n")
    with pytest.raises(MeasureError, match="add up"):
        phase_noise.read_noise(path)


def shelf_spectrum(frequency, white=1e-20, corner=1e4, shelf=4.0, pole=19e6):
    """White noise with a 1/f part of the given corner, and a thermal shelf of shelf times the white
    level that a first-order pole removes, as behind a coupling capacitor."""
    return white * (1 + corner / frequency) + shelf * white / (1 + (frequency / pole) ** 2)


def test_flicker_fit_known_answer():
    frequency = np.logspace(3, 10, 71)
    density = 2e-21 * (1 + 2.5e4 / frequency)
    assert leeson.flicker_corner_fit(frequency, density, 1e3, 1e6) == pytest.approx(2.5e4, rel=1e-6)


def test_flicker_fit_reads_a_thermal_shelf_as_white():
    # the shelf holds five times the white level below 19 MHz, so the 1/f part meets it at a fifth of
    # the corner: 2 kHz; read against the level at 100 MHz, twice the white level lies near 30 MHz
    frequency = np.logspace(3, 10, 71)
    density = shelf_spectrum(frequency)
    assert leeson.flicker_corner_fit(frequency, density, 1e3, 1e6) == pytest.approx(2e3, rel=0.02)
    level = float(np.interp(1e8, frequency, density))
    assert leeson.flicker_corner(frequency, density, level) > 1e7


def test_flicker_fit_without_flicker_is_zero_and_order_matters_not():
    frequency = np.logspace(3, 7, 41)
    assert leeson.flicker_corner_fit(frequency, np.full_like(frequency, 3e-21), 1e3, 1e6) == pytest.approx(0, abs=1e-6)
    low = leeson.flicker_corner_fit(frequency, 1e-21 * (1 + 1e4 / frequency), 1e3, 1e6)
    high = leeson.flicker_corner_fit(frequency, 1e-21 * (1 + 4e4 / frequency), 1e3, 1e6)
    assert high / low == pytest.approx(4, rel=1e-6)


def test_flicker_fit_refuses_what_it_cannot_fit():
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(EstimateError):
        leeson.flicker_corner_fit(frequency, 1e-21 * (1 + 1e4 / frequency), 1e6, 1e3)
    with pytest.raises(EstimateError):
        leeson.flicker_corner_fit(frequency[::-1], 1e-21 * (1 + 1e4 / frequency[::-1]), 1e3, 1e6)
    with pytest.raises(EstimateError):
        leeson.flicker_corner_fit(frequency, -1e-21 * np.ones_like(frequency), 1e3, 1e6)
    # a resonance inside the band is neither white nor 1/f
    peaked = 1e-21 * (1 + 1e4 / frequency) * (1 + 30 / (1 + ((frequency - 1e5) / 1e4) ** 2))
    with pytest.raises(EstimateError):
        leeson.flicker_corner_fit(frequency, peaked, 1e3, 1e6)
