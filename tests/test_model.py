import math

import numpy as np
import pytest

from caylog import model
from caylog.waves import WaveError


def one_pole(frequency, pole, gain=1.0):
    return gain / np.sqrt(1 + (frequency / pole) ** 2)


def test_upper_corner_of_one_pole():
    f = np.logspace(3, 9, 601)
    assert model.upper_corner(f, one_pole(f, 3e7, 4.0), 1e5) == pytest.approx(3e7, rel=0.01)
    assert model.at_frequency(f, one_pole(f, 3e7, 4.0), 1e5) == pytest.approx(4.0, rel=1e-4)
    with pytest.raises(WaveError):
        model.upper_corner(f, one_pole(f, 3e9), 1e5)
    with pytest.raises(WaveError):
        model.at_frequency(f, one_pole(f, 3e7), 1e10)


def test_lower_corner_of_the_loop():
    f = np.logspace(1, 8, 701)
    high_pass = 1e5 * (f / 5e3) / np.sqrt(1 + (f / 5e3) ** 2) * one_pole(f, 3e7)
    assert model.lower_corner(f, high_pass) == pytest.approx(5e3, rel=0.01)
    with pytest.raises(WaveError):
        model.lower_corner(f, one_pole(f, 3e7))


def test_cell_pole_of_a_cascade():
    pole = 95e6
    bandwidth = pole * math.sqrt(2 ** (1 / 7) - 1)
    assert model.cell_pole(bandwidth) == pytest.approx(pole)
    assert model.cell_pole(bandwidth) / bandwidth == pytest.approx(3.1, rel=0.01)


def test_swing_of_a_limiter():
    x = np.linspace(-0.6, 0.6, 241)
    assert model.swing(x, 0.4 * np.tanh(4 * x / 0.4)) == pytest.approx(0.4, rel=1e-3)
    assert model.swing(x, 0.2 + 0.4 * np.tanh(4 * x / 0.4)) == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(WaveError):
        model.swing(x, 4 * x)
    with pytest.raises(WaveError):
        model.swing(x, -0.4 * np.tanh(4 * x / 0.4))
    with pytest.raises(WaveError):
        model.swing(x, np.zeros_like(x))


def square(t, period, first, late_rising, late_falling):
    phase = np.mod(t - first, period)
    return np.where((phase >= late_rising) & (phase < period / 2 + late_falling), 1.2, 0.0)


def test_edge_delay_averages_both_edges():
    period, first = 200e-9, 50e-9
    t = np.linspace(0, 3 * period, 60001)
    assert model.edge_delay(t, square(t, period, first, 3e-9, 3e-9), period, first, 0.6, period) == pytest.approx(3e-9, abs=2e-11)
    # an offset moves the edges apart and the mean stays
    assert model.edge_delay(t, square(t, period, first, 5e-9, 1e-9), period, first, 0.6, period) == pytest.approx(3e-9, abs=2e-11)
    assert model.edge_delay(t, square(t, period, first, 1e-9, 5e-9), period, first, 0.6, period) == pytest.approx(3e-9, abs=2e-11)


def test_edge_delay_refuses_an_inverted_or_stuck_out():
    period, first = 200e-9, 50e-9
    t = np.linspace(0, 3 * period, 60001)
    inverted = 1.2 - square(t, period, first, 3e-9, 3e-9)
    with pytest.raises(WaveError):
        model.edge_delay(t, inverted, period, first, 0.6, period)
    with pytest.raises(WaveError):
        model.edge_delay(t, np.zeros_like(t), period, first, 0.6, period)


def test_slope_error_in_both_orders():
    assert model.slope_error(4.2e-3, 4.0e-3) == pytest.approx(5.0)
    assert model.slope_error(3.8e-3, 4.0e-3) == pytest.approx(5.0)
    assert model.slope_error(4.0e-3, 3.8e-3) == pytest.approx(100 * 0.2 / 3.8)
    with pytest.raises(WaveError):
        model.slope_error(4e-3, -4e-3)
    with pytest.raises(WaveError):
        model.slope_error(0.0, 4e-3)


def test_delay_spread_inside_the_range():
    levels = np.array([0.1, 0.3, 3.0, 30.0, 300.0, 1000.0])
    delays = np.array([40.0, 20.0, 18.0, 16.0, 15.0, 1.0])
    assert model.delay_spread(levels, delays, 0.3, 300.0) == pytest.approx(5.0)
    assert model.delay_spread(levels[::-1], delays[::-1], 0.3, 300.0) == pytest.approx(5.0)
    rising = np.array([40.0, 15.0, 16.0, 18.0, 20.0, 1.0])
    assert model.delay_spread(levels, rising, 0.3, 300.0) == pytest.approx(5.0)
    with pytest.raises(WaveError):
        model.delay_spread(levels, np.where(levels == 3.0, -1.0, delays), 0.3, 300.0)
    with pytest.raises(WaveError):
        model.delay_spread(levels, delays, 2000.0, 3000.0)


def test_droop_of_the_rectifier_output():
    v = np.linspace(-0.6, 0.6, 241)
    low = 0.4e-6 + 4e-6 * np.abs(v)
    high = 0.4e-6 + 0.98 * 4e-6 * np.abs(v)
    current = np.linspace(0, 80e-6, 201)
    # 1 kohm of load up to 40 uA, then the load saturates
    load = 0.04 + np.minimum(current, 40e-6) * 1000
    # 2 % less current for 0.4 V
    assert model.droop(low, high, 0.4, current, load, 30e-6) == pytest.approx(0.02 / 0.4 * 1000)
    assert model.droop(low, low, 0.4, current, load, 30e-6) == pytest.approx(0.0)
    with pytest.raises(WaveError):
        model.droop(np.zeros_like(v), high, 0.4, current, load, 30e-6)
    with pytest.raises(WaveError):
        model.droop(low, high, 0.4, current, load[::-1], 30e-6)


def test_full_scale_inside_the_sweep():
    v = np.linspace(-0.6, 0.6, 241)
    law = 0.4e-6 + 4e-6 * np.abs(v) / 0.6
    assert model.full_scale(law, law, 80e-6) == pytest.approx(40e-6)
    with pytest.raises(WaveError):
        model.full_scale(law, law, 20e-6)
    with pytest.raises(WaveError):
        model.full_scale(-law, -law, 80e-6)


def test_strip_point_needs_both_modes():
    text = "point 0 c7cm 0.99 d1cm 0.95 rsum 0.04\npoint 1 c7cm 0.98 d1cm 0.91 rsum 0.042\n"
    points = model.strip_point(text)
    assert points[1]["cellcm"] == pytest.approx(0.98) and points[0]["rsum"] == pytest.approx(0.04)
    with pytest.raises(model.ModelError):
        model.strip_point(text.splitlines()[0])
    with pytest.raises(model.ModelError):
        model.strip_point("point 0 c7cm x d1cm 0.95 rsum 0.04\n")


def test_staircase_averages():
    levels = [0.3, 3.0, 30.0, 300.0]
    steps = model.stimulus.rssi_schedule(model.STAIRCASE, levels)
    t = np.linspace(0, steps[-1]["window"][1] + 1e-6, 20001)
    rssi = np.zeros_like(t)
    for step in steps:
        rssi[t >= step["start"]] = 0.5 + 0.004 * 20 * math.log10(step["level_mv"])
    averages, _ = model.staircase(t, rssi, levels)
    assert np.diff(averages) == pytest.approx([0.08, 0.08, 0.08], rel=1e-3)


def test_main_fails_without_the_netlists(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def synthetic_params(path, compare_ns=2.0, rssi_gain=4000.0):
    grid = np.linspace(-model.LAW_SPAN, model.LAW_SPAN, model.POINTS)
    params = {}
    for mode in (0, 1):
        scale = 1 if mode else 4
        span = model.RSSI_SPAN[mode]
        params[mode] = {
            "diff_gain": 4.0, "diff_pole_hz": 300e6 / scale, "diff_limit": 0.4,
            "cell_gain": 4.0, "cell_pole_hz": 95e6 / scale, "cell_limit": 0.4,
            "loop_corner_hz": 5e3 * (4 / scale), "compare_ns": compare_ns, "rssi_pole_hz": 200e3 / scale,
            "rssi_span": span, "law_droop": 0.0,
            "law_input": 1e-6 + 4e-6 / scale * np.minimum(np.abs(grid), 0.3) / 0.3,
            "law_cell": 1e-6 + 4e-6 / scale * np.minimum(np.abs(grid), 0.3) / 0.3,
            "rssi_table": 0.3 + rssi_gain * scale * np.linspace(0, span, model.POINTS),
        }
    model.write_params(path, params)


def sweep(folder, **kw):
    synthetic_params(folder / "params.txt", **kw)
    return model.model_sweep(folder, "check", 1, 0.5, 5e6, 20 * math.log10(0.3), 20.0, 4, 3000.0, 3)


def test_model_delay_follows_the_comparator(tmp_path):
    slow = sweep(tmp_path, compare_ns=3.0)
    fast = sweep(tmp_path, compare_ns=1.0)
    assert np.all(slow[:, 3] > 0)
    assert slow[:, 3] - fast[:, 3] == pytest.approx(np.full(4, 2.0), abs=0.05)
    assert slow[:, 1] == pytest.approx([0.3, 3.0, 30.0, 300.0], rel=1e-4)


def test_model_rssi_follows_its_load(tmp_path):
    low = sweep(tmp_path, rssi_gain=4000.0)
    high = sweep(tmp_path, rssi_gain=8000.0)
    rise = np.diff(low[:, 2])
    assert np.all(rise > 0)
    assert np.diff(high[:, 2]) == pytest.approx(2 * rise, rel=0.01)


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    synthetic_params(tmp_path / "params.txt")
    text = (tmp_path / "params.txt").read_text().replace("cell_gain 1", "cell_gian 1")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(model.ModelError):
        model.model_sweep(tmp_path, "check", 1, 0.5, 5e6, 20 * math.log10(0.3), 20.0, 4, 3000.0, 3)


def test_unsettled_modes_from_the_decks():
    text = "point 0 c7cm 0.99 d1cm 0.95 rsum 0.04\nerror: mode 0 operating point not settled\n"
    assert model.unsettled_modes(text) == {0}
    assert model.unsettled_modes("error: transient starts from an unsettled operating point\n", mode=1) == set()
    assert model.unsettled_modes("error: operating point not settled\n", mode=1) == {1}
    assert model.unsettled_modes("all well\n") == set()
    with pytest.raises(model.ModelError):
        model.unsettled_modes("error: operating point not settled\n")


def test_run_passes_on_only_an_unsettled_point(tmp_path):
    script = tmp_path / "say.sh"
    script.write_text("#!/bin/sh\necho \"$1\"\n")
    script.chmod(0o755)
    text = model.run([str(script), "error: mode 0 operating point not settled"], tmp_path, "a.log", unsettled=True)
    assert model.unsettled_modes(text) == {0}
    with pytest.raises(model.ModelError):
        model.run([str(script), "error: mode 0 operating point not settled"], tmp_path, "b.log")
    with pytest.raises(model.ModelError):
        model.run([str(script), "error: cannot open"], tmp_path, "c.log", unsettled=True)


def test_main_fails_without_the_supply(monkeypatch, tmp_path, capsys):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert model.main() == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDD", "one volt")
    assert model.main() == 1
