from pathlib import Path

import pytest

from caylog import fingers

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "fingers_schematic.spice").read_text()
DRAWN = (CASES / "fingers_drawn.spice").read_text()


def problems(schematic=SCHEMATIC, drawn=DRAWN):
    ours = fingers.groups(fingers.flatten(fingers.parse(schematic), "top"))
    theirs = fingers.groups(fingers.flatten(fingers.parse(drawn), "top"))
    return fingers.compare(ours, theirs)


def test_drawn_fingers_agree():
    assert problems() == []


def test_groups_count_fingers_and_drop_dummies():
    found = fingers.groups(fingers.flatten(fingers.parse(DRAWN), "top"))
    tail = found[("sg13_lv_nmos", 1000, "vb", ("vss", "xa_tail"), "vss")]
    assert tail == pytest.approx([4e-6] * 3)
    assert not any(key[2] == "vss" for key in found)
    assert sum(len(widths) for widths in found.values()) == 24


def test_one_wide_finger_for_three_narrow_fails():
    drawn = DRAWN.replace("X14 xb_tail VB VSS VSS sg13_lv_nmos w=12u l=1u ng=3",
                          "X14 xb_tail VB VSS VSS sg13_lv_nmos w=12u l=1u")
    found = problems(drawn=drawn)
    assert len(found) == 1 and "3 fingers in the schematic, 1 drawn" in found[0]


def test_finger_twice_as_wide_fails_either_way():
    wide = DRAWN.replace("X4 VDD INN xa_tail VSS sg13_lv_nmos w=1u", "X4 VDD INN xa_tail VSS sg13_lv_nmos w=2u")
    assert "finger 1 um in the schematic, 2 um drawn" in problems(drawn=wide)[0]
    narrow = SCHEMATIC.replace("xm2 VDD INN TAIL VSS sg13_lv_nmos w=1u", "xm2 VDD INN TAIL VSS sg13_lv_nmos w=2u")
    found = problems(schematic=narrow)
    assert len(found) == 2 and all("2 um in the schematic, 1 um drawn" in line for line in found)


def test_split_ratio_with_equal_total_fails():
    # the 32u mirror device drawn as 16u + 8u + 8u keeps the total that lvs compares
    drawn = DRAWN.replace("X10 mid mid VDD VDD sg13_lv_pmos w=16u l=1u ng=2",
                          "X10 mid mid VDD VDD sg13_lv_pmos w=16u l=1u")
    assert "4 fingers in the schematic, 3 drawn" in problems(drawn=drawn)[0]


def test_swapped_gate_fails_and_swapped_drain_source_passes():
    gate = DRAWN.replace("X4 VDD INN xa_tail", "X4 VDD INP xa_tail")
    assert len(problems(drawn=gate)) == 2
    order = DRAWN.replace("X4 VDD INN xa_tail", "X4 xa_tail INN VDD")
    assert problems(drawn=order) == []


def test_missing_and_garbled_input_fail(tmp_path):
    schematic = str(CASES / "fingers_schematic.spice")
    assert fingers.main(["top", str(CASES / "fingers_drawn.spice"), schematic]) == 0
    assert fingers.main(["top", str(tmp_path / "absent.spice"), schematic]) == 2
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(DRAWN.replace("X5 ", "Q5 "))
    assert fingers.main(["top", str(garbled), schematic]) == 2
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt top VDD VSS INP INN OUT VB\n.ends\n")
    assert fingers.main(["top", str(empty), schematic]) == 2
    with pytest.raises(fingers.NetlistError):
        fingers.groups(fingers.flatten(fingers.parse(DRAWN.replace(" w=4u l=1u\n", " l=1u\n", 1)), "top"))
    with pytest.raises(fingers.NetlistError):
        fingers.parse(".subckt top A\nX0 A B C D sg13_lv_nmos w=1u l=1u\n")
