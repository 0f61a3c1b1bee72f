import io
import math
import pathlib
import subprocess
import sys

import pytest

from conftest import CASES
from dioptra_lc import trim
from dioptra_lc.trim import TrimError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# uneven LSB steps, as a carry or mismatch gives, in fF of differential tank capacitance
STEPS = [25 * (1 + 0.3 * math.sin(1.7 * n)) for n in range(31)]


def synthetic(fixed_pf=1.62, amp_at_16=0.50, lsb_scale=1.0, pull_pct=0.0):
    """A VCO whose frequency falls unevenly with B and whose amplitude falls with B and rises with T.

    amp_at_16 is the tank amplitude at B = 16, T = 8; the part returns the amplitude at the pins, the
    tank's scaled by trim.PIN_RATIO. pull_pct is the frequency's rise for each step of T below 8.
    """

    def measure(bank, tail):
        capacitance = fixed_pf * 1e-12 + lsb_scale * 1e-15 * sum(STEPS[:bank])
        freq = 1 / (2 * math.pi * math.sqrt(2e-9 * capacitance)) * (1 + pull_pct / 100 * (8 - tail))
        current = 1 + 2 * tail / 15
        rp = 1 - 0.012 * (bank - 16)
        return freq, trim.PIN_RATIO * amp_at_16 * rp * current / (1 + 2 * 8 / 15)

    return measure


def brute_force(measure, target_hz=trim.TARGET_HZ):
    best = min(range(32), key=lambda bank: abs(measure(bank, 8)[0] - target_hz))
    return best


@pytest.mark.parametrize("fixed_pf", [1.45, 1.62, 1.78])
def test_trim_lands_within_the_limit(fixed_pf):
    measure = synthetic(fixed_pf)
    result = trim.trim(measure)
    assert abs(result.error_pct) <= trim.LIMIT_PCT
    assert result.out_vpk >= trim.TARGET_VPK
    # nearest code in frequency at the chosen tail code
    nearest = min(range(32), key=lambda bank: abs(measure(bank, result.tail)[0] - trim.TARGET_HZ))
    if measure(nearest, result.tail)[1] >= trim.TARGET_VPK:
        assert result.bank == nearest
    # least tail code that reaches the target amplitude at that bank code
    assert measure(result.bank, result.tail)[1] >= trim.TARGET_VPK
    if result.tail > 0:
        assert measure(result.bank, result.tail - 1)[1] < trim.TARGET_VPK or result.bank != brute_force(measure)
    assert result.measurements <= 16


def test_bank_is_trimmed_before_current():
    # at B = 16 the amplitude is 0.57 V at T = 8, but the bank lands near 28, where Rp is 14% lower;
    # a current trimmed first would stop at T = 8 and leave 0.49 V
    measure = synthetic(fixed_pf=1.45, amp_at_16=0.57)
    result = trim.trim(measure)
    assert result.bank >= 24
    assert result.tail > 8
    assert result.out_vpk >= trim.TARGET_VPK
    assert measure(result.bank, 8)[1] < trim.TARGET_VPK


def test_trim_reports_the_error_with_its_sign():
    result = trim.trim(synthetic(1.62))
    assert result.error_pct == pytest.approx(100 * (result.freq_hz - trim.TARGET_HZ) / trim.TARGET_HZ)


def test_out_of_range_part_is_refused():
    with pytest.raises(TrimError, match="final check"):
        trim.trim(synthetic(fixed_pf=1.2))
    with pytest.raises(TrimError, match="final check"):
        trim.trim(synthetic(fixed_pf=2.3))


def test_weak_part_is_refused():
    with pytest.raises(TrimError, match="amplitude stays under"):
        trim.trim(synthetic(amp_at_16=0.3))


def test_nan_measurement_is_refused():
    good = synthetic()

    def measure(bank, tail):
        return (math.nan, 0.6) if bank == 16 else good(bank, tail)

    with pytest.raises(TrimError, match="not a number"):
        trim.trim(measure)


def test_dead_oscillator_is_refused():
    good = synthetic()

    def measure(bank, tail):
        return (good(bank, tail)[0], 0.002) if bank >= 24 else good(bank, tail)

    with pytest.raises(TrimError, match="no oscillation"):
        trim.trim(measure)


def test_frequency_rising_with_code_is_refused():
    good = synthetic()

    def measure(bank, tail):
        freq, amp = good(31 - bank, tail)
        return freq, amp

    with pytest.raises(TrimError, match="does not fall"):
        trim.trim(measure)


def test_a_measurement_that_raises_is_refused():
    def measure(bank, tail):
        raise ValueError("the simulation wrote no waveform")

    with pytest.raises(TrimError, match="unusable"):
        trim.trim(measure)


def test_command_line_on_a_file(tmp_path, capsys):
    measure = synthetic(1.62)
    path = tmp_path / "measured.txt"
    path.write_text("".join(f"{b} {t} {measure(b, t)[0]:.6e} {measure(b, t)[1]:.5f}\n"
                            for b in range(32) for t in range(16)))
    assert trim.main([str(path)]) == 0
    printed = capsys.readouterr().out
    expected = trim.trim(measure)
    assert f"bank_code = {expected.bank}" in printed and f"tail_code = {expected.tail}" in printed


def test_command_line_on_a_garbled_file(capsys):
    assert trim.main([str(CASES / "trim_garbled.txt")]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_command_line_on_a_short_file(capsys):
    assert trim.main([str(CASES / "trim_short.txt")]) == 1
    assert "no measurement at B = 16, T = 8" in capsys.readouterr().err


def test_command_line_on_a_missing_file(tmp_path, capsys):
    assert trim.main([str(tmp_path / "absent.txt")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_a_neighbour_short_of_amplitude_gets_more_current():
    # the tail pulls the frequency up as it falls, so the code below the searched one is closest,
    # but at the searched tail code it gives 0.547 V; one code more current brings it over 0.55 V.
    # The procedure now looks at the neighbours again once T has risen, so (6, 4) and (8, 4) were
    # added; (6, 15) and (6, 7) are no longer asked for, because T = 8 already meets the target.
    # Amplitudes are tank figures, scaled to the pins by the ratio that set the target.
    table = {
        (16, 8): (2.2913e9, 0.708), (8, 8): (2.4107e9, 0.783), (4, 8): (2.4777e9, 0.827),
        (6, 8): (2.4435e9, 0.804), (7, 8): (2.4269e9, 0.793), (6, 15): (2.4319e9, 1.118),
        (6, 7): (2.4454e9, 0.756), (6, 3): (2.4529e9, 0.555), (6, 1): (2.4546e9, 0.446),
        (6, 2): (2.4542e9, 0.502), (5, 3): (2.4700e9, 0.563), (7, 3): (2.4360e9, 0.547),
        (7, 4): (2.4355e9, 0.600), (6, 4): (2.4524e9, 0.610), (8, 4): (2.4190e9, 0.592),
    }
    result = trim.trim(lambda bank, tail: (table[bank, tail][0], trim.PIN_RATIO * table[bank, tail][1]))
    assert (result.bank, result.tail) == (7, 4)
    assert result.error_pct == pytest.approx(100 * (2.4355e9 - 2.44e9) / 2.44e9)


def test_pin_target_keeps_the_tank_above_its_limit():
    # pin over tank amplitude on the extracted core at mid codes: tt, slow_cold, fast_hot
    ratios = [0.770, 0.797, 0.732]
    assert trim.PIN_RATIO >= max(ratios)
    assert trim.TARGET_VPK == pytest.approx(trim.TANK_TARGET_VPK * trim.PIN_RATIO)
    for ratio in ratios:
        assert trim.TARGET_VPK / ratio >= trim.TANK_TARGET_VPK - 1e-12
    # the tank limit of the amplitude row, with the guard left for the ratio's spread over codes
    assert trim.TANK_TARGET_VPK / 0.5 >= 1.1 - 1e-12


# Design review D7 at slow_cold: (frequency error from 2.44 GHz in %, tank amplitude in V). The
# tail pulls the frequency up by about 0.02% a step as it falls.
D7 = {
    (16, 8): (+1.25, 0.600), (24, 8): (-4.40, 0.530), (20, 8): (-1.55, 0.560), (18, 8): (-0.13, 0.575),
    (17, 8): (+0.55, 0.583), (17, 3): (+0.65, 0.430), (17, 5): (+0.61, 0.490), (17, 6): (+0.59, 0.521),
    (17, 7): (+0.57, 0.552), (16, 7): (+1.27, 0.568), (18, 7): (-0.11, 0.544), (19, 8): (-0.82, 0.567),
}


def test_the_nearest_code_gets_the_tail_it_needs():
    # successive approximation stops at B = 17 (+0.55%), whose least T is 7; B = 18 is nearer in
    # frequency but gives 0.544 V at T = 7 and needs T = 8. The amplitudes are tank figures, scaled
    # to the pins by the ratio that set the target.
    def measure(bank, tail):
        error_pct, tank = D7[bank, tail]
        return trim.TARGET_HZ * (1 + error_pct / 100), trim.PIN_RATIO * tank

    assert abs(D7[17, 7][0]) > trim.LIMIT_PCT
    result = trim.trim(measure)
    assert (result.bank, result.tail) == (18, 8)
    assert result.error_pct == pytest.approx(-0.13)
    assert result.measurements <= 16


def test_neighbours_are_looked_at_again_when_the_tail_rises():
    # a weak part with a strong tail pull: B = 26 needs T = 15, which pulls its frequency down by
    # about 1%, so the nearest code at that current lies two steps away, at B = 24
    measure = synthetic(fixed_pf=1.475, amp_at_16=0.45, pull_pct=0.15)
    result = trim.trim(measure)
    assert (result.bank, result.tail) == (24, 15)
    assert abs(result.error_pct) <= trim.LIMIT_PCT
    assert result.out_vpk >= trim.TARGET_VPK
    for code in (result.bank - 1, result.bank + 1):
        assert abs(measure(code, result.tail)[0] - trim.TARGET_HZ) >= abs(result.freq_hz - trim.TARGET_HZ)
    assert result.measurements <= 16


def test_measurement_count_over_a_spread_of_parts():
    counts = []
    for fixed_pf in [1.45 + 0.01 * n for n in range(34)]:
        for amp_at_16 in (0.5, 0.6, 0.7):
            for pull_pct in (0.0, 0.1, 0.2):
                result = trim.trim(synthetic(fixed_pf, amp_at_16, pull_pct=pull_pct))
                assert abs(result.error_pct) <= trim.LIMIT_PCT
                counts.append(result.measurements)
    assert max(counts) <= 16


def session(monkeypatch, capsys, path, *options):
    monkeypatch.setattr("sys.stdin", io.StringIO(path.read_text()))
    code = trim.main(list(options))
    return code, capsys.readouterr()


def test_session_asks_for_each_code_and_prints_the_result(monkeypatch, capsys):
    # the D7 part as a tester reads it at the pins; the file's amplitudes are pin figures for a
    # target of 0.44 V, which is passed so that the case holds when PIN_RATIO is revised
    code, printed = session(monkeypatch, capsys, CASES / "trim_session_d7.txt", "--target-vpk", "0.44")
    assert code == 0, printed.err
    asked = [line for line in printed.out.splitlines() if line.startswith("measure ")]
    assert asked[:5] == ["measure B=16 T=8", "measure B=24 T=8", "measure B=20 T=8", "measure B=18 T=8",
                         "measure B=17 T=8"]
    assert len(asked) == 12
    assert "bank_code = 18" in printed.out and "tail_code = 8" in printed.out
    assert printed.err == ""


@pytest.mark.parametrize("case, message", [
    ("trim_session_garbled.txt", "expected 'frequency_hz amplitude_v' at B = 24, T = 8"),
    ("trim_session_text.txt", "not numbers at B = 20, T = 8"),
    ("trim_session_nan.txt", "at B = 24, T = 8 is not a number"),
    ("trim_session_infinite.txt", "at B = 16, T = 8 is not a number"),
    ("trim_session_ended.txt", "the input ended before the measurement at B = 18, T = 8"),
    ("trim_session_empty.txt", "the input ended before the measurement at B = 16, T = 8"),
])
def test_session_with_a_bad_measurement_gives_no_codes(monkeypatch, capsys, case, message):
    code, printed = session(monkeypatch, capsys, CASES / case)
    assert code == 1
    assert message in printed.err
    assert "bank_code" not in printed.out and "tail_code" not in printed.out


@pytest.mark.parametrize("option", ["--target-vpk", "--target-hz"])
def test_session_refuses_a_target_that_is_not_a_positive_number(option, capsys):
    for value in ("nan", "-0.44", "0"):
        with pytest.raises(SystemExit) as stopped:
            trim.main([option, value])
        assert stopped.value.code == 2
        assert "must be a positive number" in capsys.readouterr().err


def test_session_with_a_tester_on_the_other_end():
    # the command itself, answering each request as it comes, as a tester program would
    part = synthetic(1.62)
    process = subprocess.Popen([sys.executable, "-m", "dioptra_lc.trim"], cwd=ROOT, text=True,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    line = process.stdout.readline()
    while line.startswith("measure "):
        bank, tail = (int(word.split("=")[1]) for word in line.split()[1:])
        freq, amp = part(bank, tail)
        process.stdin.write(f"{freq:.6e} {amp:.5f}\n")
        process.stdin.flush()
        line = process.stdout.readline()
    printed = (line + process.stdout.read()).splitlines()
    process.stdin.close()
    assert process.wait(timeout=30) == 0, process.stderr.read()
    expected = trim.trim(part)
    assert f"bank_code = {expected.bank}" in printed
    assert f"tail_code = {expected.tail}" in printed
