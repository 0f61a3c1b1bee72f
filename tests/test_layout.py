import pathlib
import re

import pytest

from layout import inputs, vco_core

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def spine():
    lines = (ROOT / "circuits" / "vco_core.spice").read_text().split("\n")
    found = {}
    for line in lines:
        match = re.match(r"^rspine([pn])\d+ (\S+) (\S+) sky130_fd_pr__res_generic_m5 w=(\S+) l=(\S+)$", line)
        if match:
            side, upper, lower, width, length = match.groups()
            found[side, upper, lower] = (float(width), float(length))
    return found


def other_side(node):
    return node.replace("TANKP", "TANKN").replace("PAIRP", "PAIRN").replace("BANKP", "BANKN")


def test_the_schematic_spine_is_the_drawn_one(spine):
    drawn = vco_core.segments(vco_core.stack())
    width = vco_core.RAIL[1] - vco_core.RAIL[0]
    assert len(drawn) == len(spine) / 2 > 0
    for upper, lower, length in drawn:
        assert spine["p", upper, lower] == pytest.approx((width, length), abs=0.01)
        assert spine["n", other_side(upper), other_side(lower)] == pytest.approx((width, length), abs=0.01)


def test_the_spine_stays_within_its_budget(spine):
    sheet = 0.0275
    for side in ("p", "n"):
        total = sum(sheet * length / width for (s, _, _), (width, length) in spine.items() if s == side)
        assert total < 0.2


def test_the_schematic_filters_are_the_drawn_ones():
    text = (ROOT / "circuits" / "vco_inputs.spice").read_text()
    capacitors = re.findall(r"^xc\w+ VSS (\w+)_CORE sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", text, re.M)
    resistors = re.findall(r"^xr\w+ (\w+) \1_CORE VSS sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$", text, re.M)
    assert {name: (float(w), float(l)) for name, w, l in capacitors} == {name: (side, side) for name, side in inputs.ROWS}
    assert {name: (float(w), float(l)) for name, w, l in resistors} == {
        name: (inputs.RES_W, inputs.RES_L) for name, _ in inputs.ROWS}


def test_every_piece_of_the_screen_reaches_vss():
    # the drawing raises on a screen piece with no tie
    vco_core.draw()
