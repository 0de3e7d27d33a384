import numpy as np
import pytest

from caylog import acquire, post
from caylog.waves import WaveError

PERIOD = 1 / 80e3


def settling_out(duty_before, duty_after, change, stop, stuck_until=0.0, points_per_period=500, vdd=1.2):
    """OUT at 80 kHz: low until stuck_until, then duty_before until change, then duty_after."""
    t = np.linspace(0, stop, int(stop / PERIOD * points_per_period) + 1)
    phase = (t / PERIOD) % 1.0
    duty = np.where(t < change, duty_before, duty_after)
    out = np.where(phase < duty, vdd, 0.0)
    out[t < stuck_until] = 0.0
    return t, out


def test_period_duties_known_answer():
    t, out = settling_out(0.3, 0.3, 0.0, 20 * PERIOD)
    duties = acquire.period_duties(t, out, 0.6, 0.0)
    assert len(duties) == 20
    assert duties == pytest.approx(0.3, abs=0.005)
    # the complement, so a swapped edge reads 0.7
    assert acquire.period_duties(t, 1.2 - out, 0.6, 0.0) == pytest.approx(0.7, abs=0.005)
    # any start phase gives the same duty
    assert acquire.period_duties(t, out, 0.6, 0.37 * PERIOD) == pytest.approx(0.3, abs=0.005)


def test_settling_time_known_answer():
    # stuck low for 0.2 ms, then 70 % until 0.6 ms, then 52 %
    t, out = settling_out(0.70, 0.52, 0.6e-3, 1.0e-3, stuck_until=0.2e-3)
    settled, duties = acquire.settling_time(t, out, 0.6, 0.0)
    assert settled == pytest.approx(0.6e-3, abs=PERIOD)
    assert duties[-1] == pytest.approx(0.52, abs=0.005)
    # measured from a later start, the time is shorter by exactly that much
    later, _ = acquire.settling_time(t, out, 0.6, 0.1e-3)
    assert later == pytest.approx(0.5e-3, abs=PERIOD)


def test_settling_time_edges_of_the_window():
    t, out = settling_out(0.57, 0.46, 0.3e-3, 0.6e-3)
    assert acquire.settling_time(t, out, 0.6, 0.0)[0] == pytest.approx(0.3e-3, abs=PERIOD)
    t, out = settling_out(0.43, 0.54, 0.3e-3, 0.6e-3)
    assert acquire.settling_time(t, out, 0.6, 0.0)[0] == pytest.approx(0.3e-3, abs=PERIOD)


def test_settling_time_fails_without_enough_good_periods():
    t, out = settling_out(0.60, 0.60, 0.0, 1.0e-3)
    with pytest.raises(WaveError):
        acquire.settling_time(t, out, 0.6, 0.0)
    # settles five periods before the end of the record
    t, out = settling_out(0.65, 0.50, 1.0e-3 - 5 * PERIOD, 1.0e-3)
    with pytest.raises(WaveError):
        acquire.settling_time(t, out, 0.6, 0.0)
    # a stuck output never settles
    t = np.linspace(0, 1e-3, 10001)
    with pytest.raises(WaveError):
        acquire.settling_time(t, np.zeros_like(t), 0.6, 0.0)


def test_supply_and_edge_times():
    t = np.linspace(0, 10e-6, 10001)
    vdd = np.clip(t / 1e-6, 0, 1) * 1.2
    assert acquire.supply_settled(t, vdd) == pytest.approx(1e-6, abs=2e-9)
    mode = np.where(t > 4e-6, 1.2, 0.0)
    assert acquire.edge_time(t, mode, 0.6) == pytest.approx(4e-6, abs=2e-9)
    assert acquire.edge_time(t, 1.2 - mode, 0.6) == pytest.approx(4e-6, abs=2e-9)
    with pytest.raises(WaveError):
        acquire.edge_time(t, np.zeros_like(t), 0.6)
    with pytest.raises(WaveError):
        acquire.supply_settled(t, np.zeros_like(t))


def write(path, t, out, vdd, mode):
    rows = "\n".join(f"{a:.9e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, out, vdd, mode))
    path.write_text("time out supply mode\n" + rows + "\n")


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("rising", [True, False])
def test_post_mode_counts_from_the_edge(monkeypatch, tmp_path, capsys, rising):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    edge, change = 0.1e-3, 0.3e-3
    t, out = settling_out(0.0, 0.5, edge + change, 1.0e-3)
    mode = np.where(t > edge, 1.2, 0.0) if rising else np.where(t > edge, 0.0, 1.2)
    write(tmp_path / "acquire_mode.txt", t, out, np.full_like(t, 1.2), mode)
    assert post.main(["acquire_mode"]) == 0
    assert figures_of(capsys.readouterr().out)["acquire_mode_ms"] == pytest.approx(change * 1e3, abs=0.0125)


def test_post_mode_without_an_edge_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, out = settling_out(0.0, 0.5, 0.3e-3, 1.0e-3)
    write(tmp_path / "acquire_mode.txt", t, out, np.full_like(t, 1.2), np.zeros_like(t))
    assert post.main(["acquire_mode"]) == 1


def test_post_power_counts_from_the_supply(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, out = settling_out(0.8, 0.5, 0.4e-3, 1.0e-3)
    vdd = np.clip(t / 50e-6, 0, 1) * 1.2
    write(tmp_path / "acquire_power.txt", t, np.minimum(out, vdd), vdd, np.zeros_like(t))
    assert post.main(["acquire_power"]) == 0
    assert figures_of(capsys.readouterr().out)["acquire_power_ms"] == pytest.approx(0.35, abs=0.0125)


def test_post_acquire_missing_or_garbled(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["acquire_walk"]) == 1
    (tmp_path / "acquire_walk.txt").write_text("time out supply\n0 0 1.2\n1e-6 1.2 1.2\n2e-6 0 1.2\n")
    assert post.main(["acquire_walk"]) == 1
    (tmp_path / "acquire_walk.txt").write_text("time out supply mode\n0 0 1.2 0\n1e-6 x 1.2 0\n2e-6 0 1.2 0\n")
    assert post.main(["acquire_walk"]) == 1
