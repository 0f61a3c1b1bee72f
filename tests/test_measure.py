import math

import numpy as np
import pytest

from conftest import CASES
from dioptra_lc import measure
from dioptra_lc.measure import MeasureError

F0 = 2.44e9


def uneven_time(stop, step=2e-12, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step) + 10))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - step / 4], stop)


def test_frequency_of_a_sine_on_uneven_steps():
    t = uneven_time(20e-9)
    v = 0.6 * np.sin(2 * math.pi * F0 * t)
    assert measure.frequency(t, v, 10e-9, 20e-9) == pytest.approx(F0, rel=2e-4)


def test_frequency_ignores_a_dc_free_offset_of_phase():
    t = uneven_time(20e-9)
    v = 0.6 * np.sin(2 * math.pi * 2.36e9 * t + 1.0)
    assert measure.frequency(t, v, 5e-9, 20e-9) == pytest.approx(2.36e9, rel=2e-4)


def trapezoidal_tank(t, f0):
    """An undamped LC tank integrated by the trapezoidal rule on the time points t, as ngspice does."""
    omega = 2 * math.pi * f0
    state, out = np.array([0.0, 0.6]), [0.0]
    system = np.array([[0.0, omega], [-omega, 0.0]])
    for h in np.diff(t):
        step = np.linalg.solve(np.eye(2) - h / 2 * system, np.eye(2) + h / 2 * system)
        state = step @ state
        out.append(state[0])
    return np.array(out)


def test_trapezoidal_tank_reads_low_and_is_corrected():
    t = np.arange(0, 20e-9 + 5e-12, 10e-12)
    v = trapezoidal_tank(t, F0)
    counted = measure.frequency(t, v, 5e-9, 20e-9)
    assert counted == pytest.approx(F0 * (1 - (2 * math.pi * F0 * 10e-12) ** 2 / 12), rel=2e-4)
    assert measure.frequency(t, v, 5e-9, 20e-9, trapezoidal=True) == pytest.approx(F0, rel=5e-5)


def test_trapezoidal_correction_follows_uneven_steps():
    t = uneven_time(20e-9, step=8e-12, seed=3)
    v = trapezoidal_tank(t, 2.36e9)
    assert measure.frequency(t, v, 5e-9, 20e-9, trapezoidal=True) == pytest.approx(2.36e9, rel=5e-5)


def test_rising_and_falling_crossings_are_half_a_period_apart():
    t = np.linspace(0, 5e-9, 50001)
    v = np.sin(2 * math.pi * F0 * t)
    rising = measure.crossings(t, v, 0.1e-9, 5e-9, rising=True)
    falling = measure.crossings(t, v, 0.1e-9, 5e-9, rising=False)
    assert rising[0] == pytest.approx(1 / F0, abs=1e-13)
    assert falling[0] == pytest.approx(0.5 / F0, abs=1e-13)


def test_amplitude_is_half_the_peak_to_peak():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.1 + 0.6 * np.sin(2 * math.pi * F0 * t)
    assert measure.amplitude(t, v, 0, 10e-9) == pytest.approx(0.6, rel=1e-3)


def test_steady_oscillation_is_settled():
    t = uneven_time(40e-9)
    v = 0.55 * np.sin(2 * math.pi * F0 * t)
    ok, final, _ = measure.settled(t, v)
    assert ok and final == pytest.approx(0.55, rel=2e-3)
    freq, amp = measure.oscillation(t, v)
    assert freq == pytest.approx(F0, rel=2e-4) and amp == pytest.approx(0.55, rel=2e-3)


def test_a_decaying_ring_is_refused():
    # a kicked tank with no gain rings at f0 and dies away
    t = uneven_time(40e-9)
    v = 1.0 * np.exp(-t / 5e-9) * np.sin(2 * math.pi * F0 * t)
    ok, final, reason = measure.settled(t, v)
    assert not ok and final < 0.25 and "dead" in reason
    with pytest.raises(MeasureError):
        measure.oscillation(t, v)


def test_a_slow_ring_above_the_floor_is_refused():
    t = uneven_time(40e-9)
    v = 2.0 * np.exp(-t / 60e-9) * np.sin(2 * math.pi * F0 * t)
    ok, final, reason = measure.settled(t, v)
    assert not ok and final > 0.25 and "not settled" in reason


def test_a_growing_oscillation_is_refused():
    t = uneven_time(40e-9)
    v = 0.3 * np.exp(t / 100e-9) * np.sin(2 * math.pi * F0 * t)
    assert not measure.settled(t, v)[0]


def start_up(edge, kick, tau, final=0.6, stop=120e-9):
    t = uneven_time(stop, step=4e-12)
    envelope = np.where(t > kick, final / (1 + (final / 1e-3 - 1) * np.exp(-(t - kick) / tau)), 1e-3)
    return t, envelope * np.sin(2 * math.pi * F0 * t)


def test_t90_is_timed_from_the_edge():
    edge, kick, tau = 5e-9, 25e-9, 1.5e-9
    t, v = start_up(edge, kick, tau)
    # logistic envelope from 1 mV: 90% of 0.6 V at kick + tau * ln(0.9 / 0.1 * (600 - 1))
    expected = kick + tau * math.log(9 * 599) - edge
    assert measure.t90(t, v, edge) == pytest.approx(expected, abs=0.25e-9)


def test_t90_moves_with_the_edge_not_against_it():
    t, v = start_up(5e-9, 25e-9, 1.5e-9)
    early, late = measure.t90(t, v, 2e-9), measure.t90(t, v, 8e-9)
    assert early - late == pytest.approx(6e-9, abs=1e-12)


def test_t90_of_a_dead_oscillator_fails():
    t = uneven_time(120e-9)
    v = 1e-3 * np.exp(-t / 1e-9) * np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasureError, match="dead"):
        measure.t90(t, v, 5e-9)


def test_windows_outside_the_run_fail():
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasureError, match="outside"):
        measure.frequency(t, v, 5e-9, 15e-9)
    with pytest.raises(MeasureError, match="shorter"):
        measure.settled(t, v)


def test_too_few_crossings_fail():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="crossings"):
        measure.frequency(t, np.full_like(t, 0.3), 0, 10e-9)


def test_bad_samples_fail():
    t = np.linspace(0, 10e-9, 1001)
    v = np.sin(2 * math.pi * F0 * t)
    v[500] = math.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.amplitude(t, v, 0, 10e-9)
    with pytest.raises(MeasureError, match="rise"):
        measure.amplitude(t[::-1], np.sin(2 * math.pi * F0 * t), 0, 10e-9)


def test_read_table_of_a_good_file():
    table = measure.read_table(CASES / "wave_good.txt", ["time", "vdiff"])
    assert table["time"][-1] == pytest.approx(3e-12)
    assert table["vdiff"][1] == pytest.approx(0.0125)


def test_read_table_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_of_a_garbled_file_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        measure.read_table(CASES / "wave_garbled.txt")


def test_read_table_without_the_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        measure.read_table(CASES / "wave_good.txt", ["time", "vtankp"])


def band(spans):
    return {code: list(values) for code, values in enumerate(spans)}


def test_tuning_figures_pick_the_worst_overlap():
    spans = [(2.60e9, 2.70e9), (2.58e9, 2.65e9), (2.56e9, 2.585e9), (2.50e9, 2.59e9)]
    figures = measure.tuning_figures(band(spans))
    assert figures["f_high_hz"] == pytest.approx(2.70e9)
    assert figures["f_low_hz"] == pytest.approx(2.50e9)
    # code 1 to 2 overlaps by 2.585 - 2.58 = 5 MHz, the least of 50, 5 and 30 MHz
    assert figures["overlap_hz"] == pytest.approx(5e6)
    assert figures["worst_code"] == 1


def test_largest_step_is_taken_at_either_end_of_the_tune_range():
    # steps at the high-frequency end: 50, 70, 0 MHz; at the low end: 20, 20, 60 MHz
    spans = [(2.60e9, 2.70e9), (2.58e9, 2.65e9), (2.56e9, 2.58e9), (2.50e9, 2.58e9)]
    assert measure.tuning_figures(band(spans))["largest_step_hz"] == pytest.approx(70e6)
    spans = [(2.60e9, 2.70e9), (2.58e9, 2.69e9), (2.50e9, 2.68e9)]
    assert measure.tuning_figures(band(spans))["largest_step_hz"] == pytest.approx(80e6)


def test_pull_from_mid_tune_to_each_end():
    tune = {0.0: 2.450e9, 0.9: 2.440e9, 1.8: 2.405e9, 0.3: 2.449e9}
    up, down = measure.pull(tune)
    assert up == pytest.approx(10e6)
    assert down == pytest.approx(35e6)


def test_pull_needs_mid_tune_inside_the_sweep():
    with pytest.raises(MeasureError):
        measure.pull({0.0: 2.45e9, 1.8: 2.40e9})
    with pytest.raises(MeasureError):
        measure.pull({0.9: 2.45e9, 1.2: 2.44e9, 1.8: 2.40e9})


def test_tuning_figures_do_not_depend_on_the_order_of_tune_ends():
    spans = [(2.60e9, 2.70e9), (2.58e9, 2.65e9), (2.56e9, 2.585e9), (2.50e9, 2.59e9)]
    flipped = band([(high, low) for low, high in spans])
    assert measure.tuning_figures(flipped) == measure.tuning_figures(band(spans))


def test_tuning_figures_find_a_gap_as_negative_overlap():
    spans = [(2.60e9, 2.70e9), (2.50e9, 2.59e9)]
    assert measure.tuning_figures(band(spans))["overlap_hz"] == pytest.approx(-10e6)
    spans = [(2.50e9, 2.59e9), (2.60e9, 2.70e9)]
    assert measure.tuning_figures(band(spans))["overlap_hz"] == pytest.approx(2.70e9 - 2.50e9)


def test_tuning_figures_refuse_a_missing_code_or_a_dead_point():
    with pytest.raises(MeasureError, match="missing"):
        measure.tuning_figures({0: [2.6e9, 2.7e9], 2: [2.5e9, 2.6e9]})
    with pytest.raises(MeasureError, match="finite"):
        measure.tuning_figures({0: [2.6e9, math.nan], 1: [2.5e9, 2.6e9]})


def test_kvco_ratio_at_the_midpoint_and_off_it():
    vtune = np.round(np.arange(0, 1.801, 0.05), 3)
    centred = 2.44e9 - 40e6 * np.tanh((vtune - 0.9) / 0.3)
    assert measure.kvco_ratio(vtune, centred)[2] == pytest.approx(1.0, abs=0.02)
    shifted = 2.44e9 - 40e6 * np.tanh((vtune - 0.5) / 0.3)
    expected = 1 / math.cosh(0.4 / 0.3) ** 2
    assert measure.kvco_ratio(vtune, shifted)[2] == pytest.approx(expected, rel=0.05)
    assert measure.kvco_ratio(vtune[::-1], shifted[::-1])[2] == pytest.approx(expected, rel=0.05)


def test_settling_time_of_an_exponential_under_a_carrier():
    t = np.linspace(0, 200e-9, 200001)
    tau = 20e-9
    v = 0.8 * (1 - np.exp(-t / tau)) + 0.3 * np.sin(2 * np.pi * 2.44e9 * t)
    expected = tau * np.log(0.8 / 0.01)
    found = measure.settling_time(t, v, 0, 200e-9, 1 / 2.44e9)
    assert found == pytest.approx(expected, abs=2.5e-9)


def test_settling_time_counts_from_the_start_given():
    t = np.linspace(0, 200e-9, 200001)
    v = np.where(t < 50e-9, 0.0, 0.5 * (1 - np.exp(-(t - 50e-9) / 10e-9)))
    early = measure.settling_time(t, v, 0, 200e-9, 1 / 2.44e9)
    late = measure.settling_time(t, v, 50e-9, 200e-9, 1 / 2.44e9)
    assert early - late == pytest.approx(50e-9, abs=2.5e-9)
    assert late == pytest.approx(10e-9 * np.log(50), abs=2.5e-9)


def test_settling_time_of_a_quiet_node_is_zero():
    t = np.linspace(0, 100e-9, 10001)
    assert measure.settling_time(t, np.full_like(t, 0.9), 0, 100e-9, 1 / 2.44e9) == 0.0


def test_settling_time_needs_two_windows():
    t = np.linspace(0, 3e-9, 301)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, np.zeros_like(t), 0, 3e-9, 1 / 2.44e9)


def test_divider_toggles_on_every_cycle():
    t = np.linspace(0, 30e-9, 30001)
    vdd, freq = 1.8, 2.44e9
    outp = vdd / 2 + 0.8 * np.sin(2 * np.pi * freq * t)
    outn = vdd / 2 - 0.8 * np.sin(2 * np.pi * freq * t)
    assert measure.divider_toggles(t, outp, outn, vdd, freq) == 1.0


def test_divider_short_of_a_threshold_does_not_toggle():
    t = np.linspace(0, 30e-9, 30001)
    vdd, freq = 1.8, 2.44e9
    outp = vdd / 2 + 0.8 * np.sin(2 * np.pi * freq * t)
    # swings from 0.5 to 1.3 V, never under 20% of the supply
    outn = vdd / 2 + 0.4 - 0.8 * np.sin(2 * np.pi * freq * t) / 2
    assert measure.divider_toggles(t, outp, outn, vdd, freq) == 0.0


def test_divider_toggling_at_half_the_rate_fails():
    t = np.linspace(0, 30e-9, 30001)
    vdd, freq = 1.8, 2.44e9
    half = vdd / 2 + 0.8 * np.sin(np.pi * freq * t)
    assert measure.divider_toggles(t, half, half, vdd, freq) == 0.0


def test_repeated_time_stamps_keep_their_last_row():
    table = {"time": np.array([0.0, 1.0, 1.0, 1.0, 2.0]), "v": np.array([0.0, 0.5, 0.6, 0.7, 1.0])}
    found = measure.collapse_repeats(table)
    assert list(found["time"]) == [0.0, 1.0, 2.0]
    assert list(found["v"]) == [0.0, 0.7, 1.0]


def test_time_going_back_is_still_refused_after_collapsing_repeats():
    table = measure.collapse_repeats({"time": np.array([0.0, 2.0, 1.0, 3.0]), "v": np.zeros(4)})
    with pytest.raises(MeasureError, match="rise strictly"):
        measure.amplitude(table["time"], table["v"], 0.0, 3.0)


def test_least_channel_voltage_of_two_drains_in_antiphase():
    # drains at 0.7 V +- 0.36 V in antiphase over a tail at 0.3 V +- 0.02 V at 2 f0: at each drain's
    # trough the tail sits at its crest, so the least is 0.7 - 0.36 - 0.3 - 0.02 = 0.02 V
    t = np.linspace(0, 10e-9, 40001)
    phase = 2 * math.pi * F0 * t
    drain_p = 0.7 + 0.36 * np.sin(phase)
    drain_n = 0.7 - 0.36 * np.sin(phase)
    tail = 0.3 - 0.02 * np.cos(2 * phase)
    assert measure.least_channel_voltage(t, [drain_p, drain_n], tail, 2e-9, 10e-9) == pytest.approx(0.02, abs=1e-4)


def test_least_channel_voltage_takes_the_worse_drain_in_either_order():
    t = np.linspace(0, 10e-9, 20001)
    high = 0.9 + 0.1 * np.sin(2 * math.pi * F0 * t)
    low = 0.6 + 0.1 * np.sin(2 * math.pi * F0 * t)
    tail = np.full_like(t, 0.3)
    assert measure.least_channel_voltage(t, [high, low], tail, 0, 10e-9) == pytest.approx(0.2, abs=1e-4)
    assert measure.least_channel_voltage(t, [low, high], tail, 0, 10e-9) == pytest.approx(0.2, abs=1e-4)
    # a drain below its source reads negative, not zero
    assert measure.least_channel_voltage(t, [tail - 0.05], tail, 0, 10e-9) == pytest.approx(-0.05, abs=1e-9)


def test_least_channel_voltage_refuses_bad_input():
    t = np.linspace(0, 10e-9, 2001)
    tail = np.full_like(t, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.least_channel_voltage(t, [], tail, 0, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.least_channel_voltage(t, [tail + 0.1], tail, 0, 20e-9)
    broken = tail + 0.1
    broken[5] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.least_channel_voltage(t, [broken], tail, 0, 10e-9)


def test_frequency_settling_of_a_chirp():
    """A tone whose frequency relaxes from 1% high with a 20 ns time constant reaches 0.05% after
    20 ns * ln(20) = 59.9 ns; the answer is the end of a 5 ns window, so it lies within one window."""
    t = np.linspace(0, 200e-9, 40001)
    f0 = 2.4e9
    f = f0 * (1 + 0.01 * np.exp(-t / 20e-9))
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    found = measure.frequency_settling(t, np.sin(phase), 0, 200e-9, 5e-9, 5e-4)
    assert 55e-9 <= found <= 70e-9


def test_frequency_settling_counts_a_silent_window_as_outside():
    t = np.linspace(0, 100e-9, 20001)
    v = np.where(t < 30e-9, 0.0, np.sin(2 * np.pi * 2.4e9 * t))
    assert measure.frequency_settling(t, v, 0, 100e-9, 5e-9, 5e-4) == pytest.approx(30e-9, abs=5.1e-9)


def test_frequency_settling_refuses_a_short_run():
    t = np.linspace(0, 8e-9, 1601)
    with pytest.raises(measure.MeasureError):
        measure.frequency_settling(t, np.sin(2 * np.pi * 2.4e9 * t), 0, 8e-9, 5e-9, 5e-4)


def test_frequency_settling_against_a_given_reference_judges_every_window():
    """With a reference 0.1% off the tone, even the last window is outside, so the whole run is."""
    t = np.linspace(0, 50e-9, 10001)
    v = np.sin(2 * np.pi * 2.4e9 * t)
    assert measure.frequency_settling(t, v, 0, 50e-9, 5e-9, 5e-4, reference=2.4e9) == 0.0
    assert measure.frequency_settling(t, v, 0, 50e-9, 5e-9, 5e-4, reference=2.4024e9) == pytest.approx(50e-9)
