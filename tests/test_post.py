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
