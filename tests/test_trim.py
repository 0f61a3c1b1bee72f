import math

import pytest

from conftest import CASES
from dioptra_lc import trim
from dioptra_lc.trim import TrimError

# uneven LSB steps, as a carry or mismatch gives, in fF of differential tank capacitance
STEPS = [25 * (1 + 0.3 * math.sin(1.7 * n)) for n in range(31)]


def synthetic(fixed_pf=1.62, amp_at_16=0.50, lsb_scale=1.0):
    """A VCO whose frequency falls unevenly with B and whose amplitude falls with B and rises with T."""

    def measure(bank, tail):
        capacitance = fixed_pf * 1e-12 + lsb_scale * 1e-15 * sum(STEPS[:bank])
        freq = 1 / (2 * math.pi * math.sqrt(2e-9 * capacitance))
        current = 1 + 2 * tail / 15
        rp = 1 - 0.012 * (bank - 16)
        return freq, amp_at_16 * rp * current / (1 + 2 * 8 / 15)

    return measure


def brute_force(measure, target_hz=trim.TARGET_HZ):
    best = min(range(32), key=lambda bank: abs(measure(bank, 8)[0] - target_hz))
    return best


@pytest.mark.parametrize("fixed_pf", [1.45, 1.62, 1.78])
def test_trim_lands_within_the_limit(fixed_pf):
    measure = synthetic(fixed_pf)
    result = trim.trim(measure)
    assert abs(result.error_pct) <= trim.LIMIT_PCT
    assert result.amp_vpk >= trim.TARGET_VPK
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
    assert result.amp_vpk >= trim.TARGET_VPK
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
    # but at the searched tail code it gives 0.547 V; one code more current brings it over 0.55 V
    table = {
        (16, 8): (2.2913e9, 0.708), (8, 8): (2.4107e9, 0.783), (4, 8): (2.4777e9, 0.827),
        (6, 8): (2.4435e9, 0.804), (7, 8): (2.4269e9, 0.793), (6, 15): (2.4319e9, 1.118),
        (6, 7): (2.4454e9, 0.756), (6, 3): (2.4529e9, 0.555), (6, 1): (2.4546e9, 0.446),
        (6, 2): (2.4542e9, 0.502), (5, 3): (2.4700e9, 0.563), (7, 3): (2.4360e9, 0.547),
        (7, 4): (2.4355e9, 0.600),
    }
    result = trim.trim(lambda bank, tail: table[bank, tail])
    assert (result.bank, result.tail) == (7, 4)
    assert result.error_pct == pytest.approx(100 * (2.4355e9 - 2.44e9) / 2.44e9)
