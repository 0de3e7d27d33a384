import math

import klayout.db as db
import pytest

from caylog import latchup

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def gds(path, shapes, cell="top"):
    """write a GDS of boxes in um: (layer, x1, y1, x2, y2)"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    layout.write(str(path))
    return str(path)


def tie(x, y, side=1.0):
    return [(ACTIV, x, y, x + side, y + side), (PSD, x - 0.1, y - 0.1, x + side + 0.1, y + side + 0.1)]


def finger(x, y, height):
    return [(ACTIV, x, y, x + 1, y + height)]


def measure(path, cell="top"):
    return latchup.worst(*latchup.regions(path, cell))


def test_long_finger_is_measured_at_its_far_corner(tmp_path):
    # tie (0,0)-(1,1), finger (3,0)-(4,30): its far corner (4,30) is 3 and 29 um from the tie's corner (1,1)
    path = gds(tmp_path / "a.gds", tie(0, 0) + finger(3, 0, 30))
    assert measure(path) == pytest.approx(math.hypot(3, 29), abs=0.05)
    nact, ties = latchup.regions(path, "top")
    assert not latchup.beyond(nact, ties, 20000).is_empty()
    assert latchup.beyond(nact, ties, 29300).is_empty()


def test_worst_is_the_farther_finger_in_either_order(tmp_path):
    near, far = finger(3, 0, 5), finger(12, 0, 5)
    one = gds(tmp_path / "one.gds", tie(0, 0) + near + far)
    other = gds(tmp_path / "other.gds", far + near + tie(0, 0))
    expected = math.hypot(12, 4)
    assert measure(one) == pytest.approx(expected, abs=0.05)
    assert measure(other) == pytest.approx(expected, abs=0.05)


def test_nearest_of_two_ties_counts(tmp_path):
    # the finger (10,0)-(11,1) lies 9 to 10 um right of one tie and 4 to 5 um left of the other,
    # so its worst part, its left edge, is 5 um from its nearest tie
    path = gds(tmp_path / "a.gds", tie(0, 0) + finger(10, 0, 1) + tie(15, 0))
    assert measure(path) == pytest.approx(5.0, abs=0.05)


def test_p_activ_in_an_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0) + finger(30, 0, 1) + tie(33, 0) + [(NWELL, 32, -1, 35, 2)]
    path = gds(tmp_path / "a.gds", shapes)
    assert measure(path) == pytest.approx(30.0, abs=0.05)


def test_n_activ_in_an_nwell_is_not_measured(tmp_path):
    shapes = tie(0, 0) + finger(3, 0, 1) + finger(40, 0, 1) + [(NWELL, 39, -1, 42, 2)]
    path = gds(tmp_path / "a.gds", shapes)
    assert measure(path) == pytest.approx(3.0, abs=0.05)


def test_command_fails_beyond_the_rule_and_passes_within(tmp_path, capsys):
    rules = tmp_path / "rules.json"
    rules.write_text('{"drc_rules": {"LU_b": 20.0}}')
    far = gds(tmp_path / "far.gds", tie(0, 0) + finger(3, 0, 30))
    near = gds(tmp_path / "near.gds", tie(0, 0) + finger(3, 0, 10))
    assert latchup.main([far, "top", "--rules", str(rules)]) == 1
    assert "beyond LU.b" in capsys.readouterr().out
    assert latchup.main([near, "top", "--rules", str(rules)]) == 0
    assert "within LU.b" in capsys.readouterr().out


def test_missing_or_garbled_inputs_fail(tmp_path):
    rules = tmp_path / "rules.json"
    rules.write_text('{"drc_rules": {"LU_b": 20.0}}')
    good = gds(tmp_path / "good.gds", tie(0, 0) + finger(3, 0, 3))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    no_tie = gds(tmp_path / "no_tie.gds", finger(3, 0, 3))
    no_nact = gds(tmp_path / "no_nact.gds", tie(0, 0))
    for args in ([str(tmp_path / "missing.gds"), "top"], [str(garbled), "top"], [no_tie, "top"],
                 [no_nact, "top"], [good, "other"]):
        assert latchup.main(args + ["--rules", str(rules)]) == 2
    bad_rules = tmp_path / "bad.json"
    bad_rules.write_text('{"drc_rules": {}}')
    assert latchup.main([good, "top", "--rules", str(bad_rules)]) == 2
    assert latchup.main([good, "top", "--rules", str(tmp_path / "none.json")]) == 2


def test_rule_fails_without_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(latchup.LayoutError):
        latchup.rule()
