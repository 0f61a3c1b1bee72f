import math

import numpy as np
import pytest

from dioptra_lc import leeson
from dioptra_lc.leeson import EstimateError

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
