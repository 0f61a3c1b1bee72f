import math

import numpy as np
import pytest

from dioptra_lc import measure, post
from dioptra_lc.measure import MeasureError

VDD = 1.62
F0 = 2.31e9
VOFF, VON = 0.84, 0.068
OFF_EDGE, ON_EDGE, STOP = 20e-9, 1120e-9, 1420e-9
COLUMNS = ["time", "vtank", "code", "voff", "von"] + post.PLATES


def time_points(step=40e-12, seed=2):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(step * (0.6 + 0.8 * rng.random(int(STOP / step) + 100)))))
    return np.append(t[t < STOP - step / 4], STOP)


def code_line(t, first=OFF_EDGE, second=ON_EDGE, falling_first=True):
    high = (t < first) | (t >= second + 0.1e-9)
    ramp_down = (t >= first) & (t < first + 0.1e-9)
    ramp_up = (t >= second) & (t < second + 0.1e-9)
    v = np.where(high, VDD, 0.0)
    v[ramp_down] = VDD * (1 - (t[ramp_down] - first) / 0.1e-9)
    v[ramp_up] = VDD * (t[ramp_up] - second) / 0.1e-9
    return v if falling_first else VDD - v


def plate(t, tau_off, tau_on, side=1.0):
    v = np.full_like(t, VON)
    off = (t >= OFF_EDGE) & (t < ON_EDGE)
    v[off] = VOFF - (VOFF - VON) * np.exp(-(t[off] - OFF_EDGE) / tau_off)
    on = t >= ON_EDGE
    start = VOFF - (VOFF - VON) * math.exp(-(ON_EDGE - OFF_EDGE) / tau_off)
    v[on] = VON + (start - VON) * np.exp(-(t[on] - ON_EDGE) / tau_on)
    # the tank swing that the MIM carries onto the plate
    return v + side * 0.3 * np.sin(2 * math.pi * F0 * t)


def write(folder, columns, name="code_step.txt"):
    names = list(columns)
    np.savetxt(folder / name, np.column_stack([columns[key] for key in names]), fmt="%.9e", header=" ".join(names),
               comments="")


def bench(t, tau_off=50e-9, tau_on=15e-9, **change):
    columns = {"time": t, "vtank": 0.7 * np.sin(2 * math.pi * F0 * t), "code": code_line(t),
               "voff": np.full_like(t, VOFF), "von": np.full_like(t, VON)}
    for name in post.PLATES:
        columns[name] = plate(t, tau_off, tau_on, 1.0 if name.endswith("p") else -1.0)
    columns.update(change)
    return columns


def figures(capsys, folder):
    assert post.main(["code_step", "--dir", str(folder), "--vdd", str(VDD)]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_known_settling_times(tmp_path, capsys):
    write(tmp_path, bench(time_points()))
    found = figures(capsys, tmp_path)
    # exp(-t / tau) from 0.772 V to 0.1 V, to within one 10-cycle window (4.3 ns)
    off = 50 * math.log((VOFF - VON) / 0.1)
    on = 15 * math.log((VOFF - VON) / 0.1)
    assert found["plate_settle_off_ns"] == pytest.approx(off, abs=4.4)
    assert found["plate_settle_on_ns"] == pytest.approx(on, abs=4.4)
    assert found["plate_settle_ns"] == found["plate_settle_off_ns"]
    assert found["voff_v"] == pytest.approx(VOFF) and found["von_v"] == pytest.approx(VON)


def test_the_slowest_plate_counts(tmp_path, capsys):
    t = time_points()
    write(tmp_path, bench(t, plate1n=plate(t, 100e-9, 15e-9, -1.0)))
    found = figures(capsys, tmp_path)
    assert found["plate_settle_off_ns"] == pytest.approx(100 * math.log((VOFF - VON) / 0.1), abs=4.4)


def test_a_sagging_line_is_followed_to_its_end(tmp_path, capsys):
    t = time_points()
    sag = np.where(t > OFF_EDGE, 0.15 * np.exp(-np.clip(t - OFF_EDGE, 0, None) / 40e-9), 0.0)
    write(tmp_path, bench(t, voff=VOFF - sag))
    assert figures(capsys, tmp_path)["plate_settle_off_ns"] == pytest.approx(50 * math.log(7.72), abs=4.4)


@pytest.mark.parametrize("change", ["swapped_edges", "never_settles", "line_moving", "dead_drive", "no_edge"])
def test_a_bad_run_gives_no_figure(tmp_path, capsys, change):
    t = time_points()
    columns = {
        "swapped_edges": lambda: bench(t, code=code_line(t, falling_first=False)),
        "never_settles": lambda: bench(t, tau_off=2e-6),
        "line_moving": lambda: bench(t, voff=VOFF - 0.2e6 * (ON_EDGE - t)),
        "dead_drive": lambda: bench(t, vtank=1e-3 * np.sin(2 * math.pi * F0 * t)),
        "no_edge": lambda: bench(t, code=np.full_like(t, VDD)),
    }[change]()
    write(tmp_path, columns)
    assert post.main(["code_step", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


def test_a_missing_or_garbled_waveform_gives_no_figure(tmp_path, capsys):
    assert post.main(["code_step", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    columns = bench(time_points())
    del columns["plate2p"]
    write(tmp_path, columns)
    assert post.main(["code_step", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    write(tmp_path, bench(time_points()))
    text = (tmp_path / "code_step.txt").read_text().split("\n")
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "code_step.txt").write_text("\n".join(text))
    assert post.main(["code_step", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


def test_plate_settling_needs_its_guard():
    t = time_points()
    v = plate(t, 50e-9, 15e-9)
    line = np.full_like(t, VOFF)
    with pytest.raises(MeasureError):
        measure.plate_settling(t, v, line, OFF_EDGE, OFF_EDGE + 150e-9, 1 / F0, 0.1, 100e-9)
