import pytest

from dioptra_lc import fold
from dioptra_lc.fold import FoldError

NETLIST = """* test cell
.subckt cell A B C VSS
X0 A B C VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
X1 A B C VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
X2 C B A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
X3 A B C VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.58 w=4 l=0.5
X4 A B C VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58 m=2
X5 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R0 A B sky130_fd_pr__res_generic_m5 w=76 l=19
C0 A VSS 1.5f
C1 A VSS 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("XF")]


def test_parallel_fingers_fold_with_their_count():
    text, before, after = fold.fold(NETLIST)
    assert (before, after) == (5, 2)
    found = {tuple(words[1:5]) + (words[-1],) for words in devices(text)}
    # X0, X1, X3 and X4 (m = 2) are one device of five; X2 has its drain and source swapped
    assert ("A", "B", "C", "VSS", "m=5") in found
    assert ("C", "B", "A", "VSS", "m=1") in found


def test_folded_junctions_keep_their_sums():
    text, _, _ = fold.fold(NETLIST)
    folded = next(words for words in devices(text) if words[-1] == "m=5")
    values = dict(word.split("=") for word in folded[6:])
    # drain areas 0.58 + 0.58 + 1.16 + 2 x 0.58 over five fingers
    assert float(values["ad"]) == pytest.approx(3.48 / 5)
    assert float(values["pd"]) == pytest.approx((4.58 * 4 + 8.58) / 5)
    assert float(values["ps"]) == pytest.approx(4.58)
    assert float(values["as"]) == pytest.approx(0.58)
    assert values["w"] == "4" and values["l"] == "0.5"


def test_a_shared_strip_counted_once_folds_to_the_same_sidewall():
    # Magic gives the shared source to one finger: the other has as = 0 and ps = 0
    lines = [".subckt cell A B C VSS",
             "X0 A B C VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15",
             "X1 A B C VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.15",
             ".ends cell"]
    text, before, after = fold.fold("\n".join(lines))
    assert (before, after) == (2, 1)
    values = dict(word.split("=") for word in devices(text)[0][6:])
    assert float(values["as"]) == pytest.approx(0.725)
    # sidewalls 5.58 and 0 (clamped) make a mean of 2.79 beside the 5 um gate edge
    assert float(values["ps"]) == pytest.approx(5 + 2.79)
    assert float(values["pd"]) == pytest.approx(10.58)


def test_suffixed_numbers_are_read():
    line = "X9 A B D VSS sky130_fd_pr__nfet_01v8 ad=1.5k pd=4.3378k as=2 ps=9 w=4 l=0.5"
    text, _, _ = fold.fold(NETLIST.replace(".ends cell", line + "\n.ends cell"))
    folded = next(words for words in devices(text) if words[3] == "D")
    assert "ad=1500" in folded and "pd=4337.8" in folded


def test_every_other_line_is_kept():
    text, _, _ = fold.fold(NETLIST)
    for line in ("X5 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "R0 A B sky130_fd_pr__res_generic_m5 w=76 l=19",
                 "C0 A VSS 1.5f", "C1 A VSS 1.5f"):
        assert line in text.split("\n")
    assert text.count(".ends") == 1


def test_a_netlist_without_mosfets_or_with_a_broken_line_fails():
    with pytest.raises(FoldError):
        fold.fold(".subckt cell A VSS\nC0 A VSS 1f\n.ends cell\n")
    with pytest.raises(FoldError):
        fold.fold(".subckt cell A B C VSS\nX0 A B C VSS sky130_fd_pr__nfet_01v8 D w=4 l=0.5\n.ends cell\n")
    with pytest.raises(FoldError):
        fold.fold(".subckt cell A B C VSS\nX0 A B C VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5\n")


def test_a_missing_file_fails(tmp_path):
    assert fold.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


SPINE = """* spine of two resistors
.subckt core TANKP PAIRP BANKP1 VSS
R1 TANKP pairp sky130_fd_pr__res_generic_m5 w=76 l=28
R2 pairp bankp1 sky130_fd_pr__res_generic_m5 w=76 l=76
Cw0 net_n82_311_4_m5 VSS 1e-14
Cw1 net_n82_229_5_m5 VSS 3e-14
Rfloat0 net_n82_229_5_m5 0 1e15
Rfloat1 net_n82_311_4_m5 0 1e15
.ends core
"""
BODIES = {"net_n82_311_4_m5": ("TANKP", "PAIRP"), "net_n82_229_5_m5": ("PAIRP", "BANKP1")}


def test_spine_bodies_sit_between_two_halves_of_their_resistor():
    text = fold.tie_bodies(SPINE, BODIES)
    lines = [line.split() for line in text.split("\n") if line.startswith("R")]
    assert ["R2a", "pairp", "net_n82_229_5_m5", "sky130_fd_pr__res_generic_m5", "w=76", "l=38"] in lines
    assert ["R2b", "net_n82_229_5_m5", "bankp1", "sky130_fd_pr__res_generic_m5", "w=76", "l=38"] in lines
    assert not any(words[0].startswith("Rfloat") for words in lines)
    assert "Cw1 net_n82_229_5_m5 VSS 3e-14" in text


def test_a_body_without_its_resistor_fails():
    with pytest.raises(FoldError, match="no spine resistor"):
        fold.tie_bodies(SPINE, {**BODIES, "net_6_37_m5": ("BANKN7", "BANKN8")})


def test_floating_met5_that_is_no_body_fails():
    with pytest.raises(FoldError, match="no spine body"):
        fold.tie_bodies(SPINE + "Rfloat2 net_6_500_m5 0 1e15\n", BODIES)
