import numpy as np
import pytest

from caylog import post, stimulus


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_post_fails_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["rssi_m1"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_rssi_known_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = np.linspace(0, stimulus.rssi_stop("m1") + 1e-6, 40001)
    level_db = np.full_like(t, 20 * np.log10(stimulus.RSSI_LEVELS_MV[0]))
    for step in stimulus.rssi_schedule("m1"):
        level_db[t >= step["start"]] = 20 * np.log10(step["level_mv"])
    write(tmp_path / "rssi_m1.txt", "time rssi", zip(t, 0.2 + 0.004 * level_db))
    assert post.main(["rssi_m1"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["slope_mv_db"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["err_db"]) < 0.01


def test_post_rssi_garbled(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "rssi_m1.txt").write_text("time rssi\n0 x\n")
    assert post.main(["rssi_m1"]) == 1


def duty_record(path, out_duty, high, low, inverted):
    t = np.linspace(0, 125e-6, 100001)
    phase = (t * 80e3) % 1.0
    duty = np.where(t < 62.5e-6, out_duty, out_duty - 0.1)
    out = np.where(phase < duty, 1.2, 0.0)
    c7 = np.where(phase < duty, 0.3, -0.3) * (-1 if inverted else 1)
    current = np.where(c7 > 0, high, low)
    capdiff = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t)))) / 100e-12
    write(path, "time out c7 capdiff", zip(t, out, c7, capdiff))


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("inverted", [False, True])
def test_post_duty_takes_the_worse(monkeypatch, tmp_path, capsys, inverted):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # measured 48 %, the cell 7 currents balance at 60 % of its own high phase
    duty_record(tmp_path / "duty.txt", 0.48, 60e-12, -90e-12, inverted)
    assert post.main(["duty"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["duty_measured_pct"] == pytest.approx(48, abs=0.2)
    expected = 40 if inverted else 60
    assert figures["duty_implied_pct"] == pytest.approx(expected, abs=0.3)
    assert figures["duty_pct"] == pytest.approx(expected, abs=0.3)


def test_post_duty_missing_column(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "duty.txt", "time out c7", [(0, 0, 0), (1e-6, 1.2, 0.3), (2e-6, 0, -0.3)])
    assert post.main(["duty"]) == 1


def rssi_m0_record(path, toggles=True):
    t = np.linspace(0, stimulus.rssi_stop("m0") + 1e-6, 400001)
    level_db = np.full_like(t, 20 * np.log10(stimulus.RSSI_LEVELS_MV[0]))
    duty = np.full_like(t, 0.3)
    for step in stimulus.rssi_schedule("m0"):
        level_db[t >= step["start"]] = 20 * np.log10(step["level_mv"])
        duty[t >= step["start"]] = 0.3 if step["level_mv"] < 10 else 0.6
    phase = (t * 160e3) % 1.0
    out = np.where(phase < duty, 1.2, 0.0) if toggles else np.zeros_like(t)
    write(path, "time rssi out", zip(t, 0.2 + 0.004 * level_db, out))


def test_post_rssi_m0_duty_by_level(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rssi_m0_record(tmp_path / "rssi_m0.txt")
    assert post.main(["rssi_m0"]) == 0
    rows = np.loadtxt(tmp_path / "rssi_m0_duty.txt", comments="#")
    assert len(rows) == len(stimulus.RSSI_LEVELS_MV)
    for level, duty in rows:
        assert duty == pytest.approx(30.0 if level < 10 else 60.0, abs=0.5)
    assert float(figures_of(capsys.readouterr().out)["slope_mv_db"]) == pytest.approx(4.0, rel=1e-3)


def test_post_rssi_m0_duty_without_toggles(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rssi_m0_record(tmp_path / "rssi_m0.txt", toggles=False)
    assert post.main(["rssi_m0"]) == 0
    rows = np.loadtxt(tmp_path / "rssi_m0_duty.txt", comments="#")
    assert np.all(np.isnan(rows[:, 1]))
    assert "duty not measured" in capsys.readouterr().out
