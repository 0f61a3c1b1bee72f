import math
import pathlib
import re

import numpy as np
import pytest

from dioptra_lc import model_bench, spice

SOURCE = pathlib.Path(__file__).resolve().parents[1] / "model" / "dioptra_lc.va"


def test_model_is_continuous_time_only():
    text = re.sub(r"//.*", "", SOURCE.read_text())
    for banned in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "$abstime"):
        assert not re.search(rf"(?<![\w$]){re.escape(banned)}\s*\(", text), banned


def test_tanh_describing_function_limits():
    gm, isat = 10e-3, 2e-3
    assert model_bench.tanh_describing(1e-4, gm, isat)[0] == pytest.approx(gm, rel=1e-4)
    # a hard limiter's fundamental is 4/pi of its current
    assert model_bench.tanh_describing(50.0, gm, isat)[0] == pytest.approx(4 / math.pi * isat / 50, rel=2e-3)


def test_coil_fit_recovers_its_elements():
    frequency = np.linspace(2.0e9, 2.9e9, 46)
    known = {"coil_l": 2.0e-9, "coil_r": 3.3, "coil_c": 8.4e-15, "coil_g": 0.51e-3}
    params, error = model_bench.fit_coil(frequency, model_bench.coil_model(known, frequency))
    assert error < 1e-6
    for name, value in known.items():
        assert params[name] == pytest.approx(value, rel=1e-3)


def test_conductance_fit_recovers_loss_and_saturation():
    amplitude = np.array(model_bench.AMPLITUDES)
    conductance = 0.2e-3 - model_bench.tanh_describing(amplitude, 10.5e-3, 2.7e-3)
    loss, gm, isat, error = model_bench.fit_conductance(amplitude, conductance)
    assert loss == pytest.approx(0.2e-3, abs=0.02e-3)
    assert gm == pytest.approx(10.5e-3, rel=0.02)
    assert isat == pytest.approx(2.7e-3, rel=0.02)
    assert error < 0.02e-3


def test_tune_fit_recovers_a_tanh():
    tune = np.array(model_bench.TUNE_GRID)
    values = 2.14e-12 + 47e-15 * np.tanh((tune - 0.92) / 0.24)
    error, level, span, mid, width = model_bench.fit_tune(tune, values)
    assert (level, span, mid, width) == pytest.approx((2.14e-12, 47e-15, 0.92, 0.24), rel=1e-3)


def test_oscillation_amplitude_of_a_hard_limiter():
    # gm far above the loss: the amplitude is (4/pi) isat / G
    amplitude = model_bench.oscillation_amplitude(0.0, 1.0, 2e-3, 4e-3)
    assert amplitude == pytest.approx(4 / math.pi * 2e-3 / 4e-3, rel=1e-3)


def test_dead_core_is_refused():
    with pytest.raises(model_bench.BenchError, match="does not exceed"):
        model_bench.oscillation_amplitude(0.0, 3e-3, 2e-3, 4e-3)


def test_resonance_of_an_ideal_tank():
    frequency = np.linspace(2.0e9, 2.9e9, 91)
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * 2.1e-12 + 1 / (1j * omega * 2e-9)
    assert model_bench.resonance(frequency, admittance) == pytest.approx(1 / (2 * math.pi * math.sqrt(4.2e-21)),
                                                                         rel=1e-4)
    with pytest.raises(model_bench.BenchError, match="no resonance"):
        model_bench.resonance(frequency, 1j * omega * 2.1e-12)


def test_model_figures_of_an_even_band():
    # 32 codes 10 MHz apart, each pulled 8 MHz up and 9 MHz down from 0.9 V
    model = {}
    for bank in range(32):
        mid = 2.7e9 - 10e6 * bank
        model[bank, 0.0], model[bank, 0.9], model[bank, 1.8] = (mid + 8e6, 0.6), (mid, 0.6), (mid - 9e6, 0.6)
    figures = model_bench.model_figures(model)
    assert figures["model_overlap_mhz"] == pytest.approx(7, abs=1e-6)
    assert figures["model_largest_step_mhz"] == pytest.approx(10, abs=1e-6)
    assert figures["model_pull_ratio"] == pytest.approx(8 / 5, rel=1e-9)


def test_model_oscillates_where_its_equations_say(tmp_path):
    # an ideal coil and a hard-limiting core: f = 1 / (2 pi sqrt(L C)), amplitude (4/pi) isat / G
    osdi = model_bench.compile_model(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header("tt"))
    params = {"coil_l": 2e-9, "coil_r": 0.0, "coil_c": 0.0, "coil_g": 4e-3, "cap_fixed": 2.0e-12,
              "cap_tune": 0.0, "cap_bit4": 0.1e-12, "loss_fixed": 0.0, "gm_neg": 0.2, "current_sat": 2e-3,
              "gm_exponent": 0.0}
    found = model_bench.model_runs(tmp_path, header, params, osdi, [(16, 0.9)])
    freq, amp = found[16, 0.9]
    assert freq == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 2.1e-12)), rel=2e-3)
    assert amp == pytest.approx(4 / math.pi * 2e-3 / 4e-3, rel=0.05)
