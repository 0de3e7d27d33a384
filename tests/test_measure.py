import math

import numpy as np
import pytest

from caylog import fsk, measure, stimulus
from caylog.waves import WaveError, crossings, read_table, window_average


def square(frequency, duty, stop, points_per_period=400, low=0.0, high=1.2):
    t = np.linspace(0, stop, int(stop * frequency * points_per_period) + 1)
    phase = (t * frequency) % 1.0
    return t, np.where(phase < duty, high, low)


def test_rssi_line_slope_and_error():
    levels = np.array([20 * math.log10(step) for step in stimulus.RSSI_LEVELS_MV])
    rssi = 0.004 * levels + 0.5
    rssi[6] += 0.006
    slope, intercept, error = measure.rssi_line(levels, rssi)
    assert slope == pytest.approx(0.004, rel=0.02)
    # a 6 mV bump on a 4 mV/dB line is 1.5 dB, less what the fit absorbs
    assert 1.2 < error < 1.5


def test_rssi_line_straight_is_zero_error():
    levels = np.linspace(-10, 50, 13)
    _, _, error = measure.rssi_line(levels, 0.002 * levels + 0.3)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_rssi_line_rejects_falling_and_garbled():
    levels = np.linspace(-10, 50, 13)
    with pytest.raises(WaveError):
        measure.rssi_line(levels, 1.0 - 0.004 * levels)
    with pytest.raises(WaveError):
        measure.rssi_line(levels[:2], [0.1, 0.2])
    with pytest.raises(WaveError):
        measure.rssi_line(levels, np.full(13, np.nan))
    with pytest.raises(WaveError):
        measure.rssi_line(levels, np.ones(12))


def test_window_average():
    t = np.linspace(0, 10e-6, 20001)
    v = 0.3 + 0.2 * np.sin(2 * np.pi * 1e6 * t)
    assert window_average(t, v, 2e-6, 7e-6) == pytest.approx(0.3, abs=1e-6)
    assert window_average(t, t * 1e5, 2e-6, 4e-6) == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(WaveError):
        window_average(t, v, 5e-6, 11e-6)
    with pytest.raises(WaveError):
        window_average(t, v, 5e-6, 5e-6)


def test_crossings_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(crossings(t, v, 0.5, 1)) == [0.5, 2.5]
    assert list(crossings(t, v, 0.5, -1)) == [1.5]


def test_duty_cycle_and_frequency():
    t, v = square(100e3, 0.3, 200e-6)
    assert measure.duty_cycle(t, v, 0.6, 10e-6, 200e-6) == pytest.approx(0.3, abs=0.005)
    assert measure.duty_cycle(t, 1.2 - v, 0.6, 10e-6, 200e-6) == pytest.approx(0.7, abs=0.005)
    assert measure.frequency(t, v, 0.6, 10e-6, 200e-6) == pytest.approx(100e3, rel=1e-3)
    assert measure.frequency(t, np.zeros_like(t), 0.6, 0, 200e-6) == 0.0
    with pytest.raises(WaveError):
        measure.duty_cycle(t, np.zeros_like(t), 0.6, 0, 200e-6)


def integrate(t, current):
    return np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))))


def stepped_tone(high, low, lag=0.0):
    """Square drive at 80 kHz, 50 % until 62.5 us and 40 % after, with the charge that its current leaves."""
    t = np.linspace(0, 125e-6, 100001)
    phase = (t * 80e3) % 1.0
    drive = np.where(phase < np.where(t < 62.5e-6, 0.5, 0.4), 0.4, -0.4)
    current = np.where(np.roll(drive, int(lag * 800)) > 0, high, low)
    return t, drive, integrate(t, current)


FIRST = (18.75e-6, 62.5e-6)
SECOND = (81.25e-6, 125e-6)


def test_implied_duty_known_answer():
    # 100 pA while high against 80 pA while low holds still at 80/180
    t, drive, charge = stepped_tone(100e-12, -80e-12)
    settled, duty = measure.implied_duty(t, drive, charge, FIRST, SECOND)
    assert duty == pytest.approx(0.5, abs=0.003)
    assert settled == pytest.approx(0.4444, abs=0.003)
    # twice the high current settles at 80/280
    t, drive, charge = stepped_tone(200e-12, -80e-12)
    assert measure.implied_duty(t, drive, charge, FIRST, SECOND)[0] == pytest.approx(0.2857, abs=0.003)


def test_implied_duty_ignores_lag_scale_and_sign():
    t, drive, charge = stepped_tone(100e-12, -80e-12, lag=0.3)
    assert measure.implied_duty(t, drive, charge, FIRST, SECOND)[0] == pytest.approx(0.4444, abs=0.005)
    assert measure.implied_duty(t, drive, -charge, FIRST, SECOND)[0] == pytest.approx(0.4444, abs=0.005)
    # a charge read as volts on 100 pF, with an offset, settles at the same duty
    assert measure.implied_duty(t, drive, 0.3 + charge / 100e-12, FIRST, SECOND)[0] == pytest.approx(0.4444, abs=0.005)
    # an inverted drive gives the complement
    assert measure.implied_duty(t, -drive, charge, FIRST, SECOND)[0] == pytest.approx(0.5556, abs=0.005)


def test_implied_duty_rejects_flat_inputs():
    t, drive, charge = stepped_tone(100e-12, -80e-12)
    with pytest.raises(WaveError):
        measure.implied_duty(t, drive, np.full_like(t, 1e-12), FIRST, SECOND)
    with pytest.raises(WaveError):
        measure.implied_duty(t, np.full_like(t, 0.3), charge, FIRST, SECOND)
    with pytest.raises(WaveError):
        measure.implied_duty(t, drive, charge, FIRST, FIRST)


def test_in_phase():
    t, v = square(80e3, 0.5, 100e-6)
    assert measure.in_phase(t, v, v - 0.6, 0.6, 0.0, 10e-6, 100e-6)
    assert not measure.in_phase(t, v, 0.6 - v, 0.6, 0.0, 10e-6, 100e-6)


def test_worst_in_both_orders():
    assert measure.worst([48.0, 53.0], 50.0) == 53.0
    assert measure.worst([53.0, 48.0], 50.0) == 53.0
    assert measure.worst([46.0, 53.0], 50.0) == 46.0
    assert measure.worst([53.0, 46.0], 50.0) == 46.0
    with pytest.raises(WaveError):
        measure.worst([], 50.0)
    with pytest.raises(WaveError):
        measure.worst([50.0, float("nan")], 50.0)


def iq_streams(symbols, offset=0.0):
    period = 1 / stimulus.FSK_BAUD
    t = np.linspace(0, (len(symbols) + 1) * period, 20001)
    phase = np.zeros_like(t)
    for index, symbol in enumerate(symbols):
        inside = t >= index * period
        phase[inside] = 2 * np.pi * stimulus.FSK_TONES[symbol] * (t[inside] - index * period) + offset
        offset += 2 * np.pi * stimulus.FSK_TONES[symbol] * period
    return t, np.where(np.cos(phase) > 0, 1.2, 0.0), np.where(np.sin(phase) > 0, 1.2, 0.0)


def test_fsk_decides_known_burst():
    sent = stimulus.fsk_symbols()
    t, out_i, out_q = iq_streams(sent, offset=0.4)
    decided = fsk.decide(t, out_i, out_q, 0.6, 0.0, 1 / stimulus.FSK_BAUD, len(sent), stimulus.FSK_TONES)
    assert fsk.errors(decided, sent) == 0


def test_fsk_swapped_streams_mirror_the_tones():
    sent = stimulus.fsk_symbols()
    t, out_i, out_q = iq_streams(sent)
    decided = fsk.decide(t, out_q, out_i, 0.6, 0.0, 1 / stimulus.FSK_BAUD, len(sent), stimulus.FSK_TONES)
    assert decided == [3 - symbol for symbol in sent]


def test_fsk_rejects_short_record_and_count_mismatch():
    t, out_i, out_q = iq_streams([0, 1])
    with pytest.raises(WaveError):
        fsk.decide(t, out_i, out_q, 0.6, 0.0, 1 / stimulus.FSK_BAUD, 5, stimulus.FSK_TONES)
    with pytest.raises(WaveError):
        fsk.errors([0, 1], [0, 1, 2])


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time rssi\n0 0.1\n1e-6 0.2\n2e-6 0.3\n")
    table = read_table(good, ["rssi"])
    assert list(table["rssi"]) == [0.1, 0.2, 0.3]

    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.txt", ["rssi"])
    with pytest.raises(WaveError):
        read_table(good, ["out"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time rssi\n0 0.1\n1e-6 abc\n2e-6 0.3\n")
    with pytest.raises(WaveError):
        read_table(garbled, ["rssi"])
    short = tmp_path / "short.txt"
    short.write_text("time rssi\n0 0.1\n1e-6\n")
    with pytest.raises(WaveError):
        read_table(short, ["rssi"])
    nan = tmp_path / "nan.txt"
    nan.write_text("time rssi\n0 0.1\n1e-6 nan\n2e-6 0.3\n")
    with pytest.raises(WaveError):
        read_table(nan, ["rssi"])


def test_committed_stimulus_matches_generator(tmp_path):
    stimulus.write_cases(tmp_path)
    for path in tmp_path.iterdir():
        committed = (stimulus.Path(__file__).parent / "cases" / path.name).read_text()
        assert committed == path.read_text(), path.name


def test_rssi_schedule_windows_are_whole_periods():
    for mode, plan in stimulus.RSSI_PLAN.items():
        for step in stimulus.rssi_schedule(mode):
            start, stop = step["window"]
            periods = (stop - start) * plan["frequency"]
            assert periods == pytest.approx(round(periods), abs=1e-6)
            assert round(periods) == plan["periods"]
