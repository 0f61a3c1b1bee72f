import math

import numpy as np
import pytest

from dioptra_lc import code_step_macro as macro

F_OLD, F_NEW, SHIFT = 2.12e9, 2.31e9, 0.0025
STEP_AT = 30e-9


@pytest.fixture
def short(monkeypatch):
    monkeypatch.setattr(macro, "STEP_AT", STEP_AT)
    monkeypatch.setitem(macro.STEPS["bank"], "readings", (40e-9, 100e-9))


def write(path, t, frequency, amplitude=0.7):
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(t))))
    columns = [t, amplitude * np.sin(phase), np.full_like(t, 0.84), np.full_like(t, 0.07)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header="time vtank voff von", comments="")


def runs(folder, fresh_amplitude=0.7):
    t = np.arange(0, 60e-9 + 0.5e-12, 1e-12)
    write(folder / "fresh.txt", t, np.full_like(t, F_NEW), fresh_amplitude)
    t = np.arange(0, STEP_AT + 100e-9 + 0.5e-12, 1e-12)
    # the frequency reads SHIFT high for 70 ns after the step, then settles at once
    frequency = np.where(t < STEP_AT, F_OLD, np.where(t < STEP_AT + 70e-9, F_NEW * (1 + SHIFT), F_NEW))
    write(folder / "step.txt", t, frequency)


def test_readings_against_the_fresh_start(tmp_path, capsys, short):
    runs(tmp_path)
    assert macro.main(["read", "--out", str(tmp_path)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["fresh_ghz"]) == pytest.approx(F_NEW / 1e9, rel=1e-4)
    assert float(found["before_ghz"]) == pytest.approx(F_OLD / 1e9, rel=1e-4)
    assert float(found["error_0p04us_pct"]) == pytest.approx(100 * SHIFT, abs=0.003)
    assert float(found["error_0p1us_pct"]) == pytest.approx(0, abs=0.003)
    assert float(found["amp_error_0p1us_pct"]) == pytest.approx(0, abs=0.01)
    # SHIFT is 0.25%, over the 0.05% bar until 70 ns after the step; the reading has 5 ns windows
    assert 70 <= float(found["settle_0p05pct_ns"]) <= 75


def test_tail_step_decks(tmp_path, monkeypatch):
    monkeypatch.setattr(macro, "EXTRACTED", tmp_path / "core.spice")
    (tmp_path / "core.spice").write_text("* core\n")
    macro.write_decks(tmp_path, "tt", "tail")
    step = (tmp_path / "step.sp").read_text()
    assert "b4 b3 b2 b1 b0 step3 step2 step1 step0" in step
    assert "tail=8" in step and "bank=16" in step
    # T = 8 to 7 toggles all four bits: bit 3 falls, bits 2 to 0 rise
    assert "vstep3 step3_drive 0 pwl(0 1.8 " in step and "vstep0 step0_drive 0 pwl(0 0.0 " in step
    assert "tail=7" in (tmp_path / "fresh.sp").read_text()


def test_no_reading_without_a_live_fresh_start(tmp_path, capsys, short):
    runs(tmp_path, fresh_amplitude=0.01)
    assert macro.main(["read", "--out", str(tmp_path)]) == 1
    (tmp_path / "fresh.txt").unlink()
    assert macro.main(["read", "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_reading_from_a_step_run_that_ended_early(tmp_path, capsys, monkeypatch, short):
    runs(tmp_path)
    monkeypatch.setitem(macro.STEPS["bank"], "readings", (40e-9, 200e-9))
    assert macro.main(["read", "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
