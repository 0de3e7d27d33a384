import argparse
import math
import os
import sys
from pathlib import Path

from . import acquire, fsk, measure, stimulus
from .waves import WaveError, read_table, window_average


# 80 kHz tone alone in the first window, with 0.3 mV of offset in the second (benches/duty.sp)
DUTY_PERIOD = 1 / 80e3
DUTY_WINDOWS = ((1.5, 5), (6.5, 10))


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(path)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def rssi(mode):
    table = read_table(folder() / f"rssi_{mode}.txt", ["rssi", "out"] if mode == "m0" else ["rssi"])
    steps = stimulus.rssi_schedule(mode)
    averages = [window_average(table["scale"], table["rssi"], *step["window"]) for step in steps]
    levels = [20 * math.log10(step["level_mv"]) for step in steps]
    slope, _, error = measure.rssi_line(levels, averages)
    for step, average in zip(steps, averages):
        print(f"level {step['level_mv']:8.3f} mV  rssi {average:.5f} V")
    if mode == "m0":
        duty_by_level(table, steps)
    figure("err_db", error)
    figure("slope_mv_db", slope * 1e3)


def duty_by_level(table, steps):
    """OUT's duty over each level's averaging window, for the datasheet's curve; a level
    where it cannot be measured is written as nan and said so."""
    t, out = table["scale"], table["out"]
    level = 0.5 * (out.max() + out.min())
    rows = []
    for step in steps:
        try:
            duty = 100 * measure.duty_cycle(t, out, level, *step["window"])
        except WaveError as error:
            print(f"level {step['level_mv']:8.3f} mV  duty not measured: {error}")
            duty = float("nan")
        rows.append(f"{step['level_mv']:.6g} {duty:.6g}")
    (folder() / "rssi_m0_duty.txt").write_text("# level_mv duty_pct\n" + "\n".join(rows) + "\n")


def tone(frequencies):
    errors = []
    for mode, target in frequencies.items():
        table = read_table(folder() / f"tone_{mode}.txt", ["out"])
        t, out = table["scale"], table["out"]
        start = t[0] + 0.25 * (t[-1] - t[0])
        measured = measure.frequency(t, out, 0.5 * (out.max() + out.min()), start, t[-1])
        if out.max() - out.min() < 0.5:
            measured = 0.0
        figure(f"freq_{mode}_khz", measured / 1e3)
        errors.append(abs(measured - target) / target * 100)
    figure("freq_err_pct", measure.worst(errors, 0.0))


def duty():
    table = read_table(folder() / "duty.txt", ["out", "c7", "capdiff"])
    t, out, c7 = table["scale"], table["out"], table["c7"]
    if out.max() - out.min() < 0.5:
        raise WaveError("OUT does not toggle")
    level = 0.5 * (out.max() + out.min())
    first = [DUTY_PERIOD * number for number in DUTY_WINDOWS[0]]
    second = [DUTY_PERIOD * number for number in DUTY_WINDOWS[1]]
    if t[-1] < second[1]:
        raise WaveError(f"record ends at {t[-1]:.4g} s, before {second[1]:.4g} s")
    measured = 100 * measure.duty_cycle(t, out, level, *first)

    # the loop settles where the cap voltages stand still over a period
    settled, drive = measure.implied_duty(t, c7, table["capdiff"], first, second)
    sign = 1 if measure.in_phase(t, out, c7, level, 0.0, *first) else -1
    implied = measured + sign * 100 * (settled - drive)

    figure("duty_measured_pct", measured)
    figure("duty_implied_pct", implied)
    figure("duty_pct", measure.worst([measured, implied], 50.0))


def fsk_burst():
    table = read_table(folder() / "fsk.txt", ["outi", "outq"])
    sent = [int(word) for line in Path(os.environ.get("ROOT", "."), "tests/cases/fsk_symbols.txt").read_text().splitlines()
            if not line.startswith("#") for word in line.split()]
    if sent != stimulus.fsk_symbols():
        raise WaveError("tests/cases/fsk_symbols.txt differs from the generator")
    threshold = 0.5 * (table["outi"].max() + table["outi"].min())
    decided = fsk.decide(table["scale"], table["outi"], table["outq"], threshold, stimulus.FSK_LEAD,
                         1 / stimulus.FSK_BAUD, len(sent), stimulus.FSK_TONES)
    print("sent    " + " ".join(map(str, sent)))
    print("decided " + " ".join(map(str, decided)))
    figure("symbol_errors", fsk.errors(decided, sent))


def acquisition(bench):
    """Time from the disturbance until OUT's duty over every later tone period lies in the duty row's window."""
    name = f"{bench}.txt"
    table = read_table(folder() / name, ["out", "supply", "mode"])
    t, out, vdd = table["scale"], table["out"], table["supply"]
    if bench == "acquire_power":
        start = acquire.supply_settled(t, vdd)
    elif bench == "acquire_mode":
        start = acquire.edge_time(t, table["mode"], 0.5 * vdd)
    else:
        start = t[0]
    settled, duties = acquire.settling_time(t, out, 0.5 * vdd, start)
    print(f"{name}: from {start * 1e6:.2f} us, {len(duties)} periods, last duty {100 * duties[-1]:.2f} %")
    figure(f"{bench}_ms", settled * 1e3)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from a bench's saved waveforms")
    parser.add_argument("bench", choices=["rssi_m0", "rssi_m1", "tone", "duty", "fsk",
                                          "acquire_power", "acquire_mode", "acquire_walk"])
    bench = parser.parse_args(argv).bench
    try:
        if bench.startswith("rssi_"):
            rssi(bench[5:])
        elif bench == "tone":
            tone({"m0": 100e3, "m1": 5e6})
        elif bench == "duty":
            duty()
        elif bench.startswith("acquire_"):
            acquisition(bench)
        else:
            fsk_burst()
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
