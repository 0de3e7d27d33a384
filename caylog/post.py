import argparse
import math
import os
import sys
from pathlib import Path

from . import fsk, measure, stimulus
from .waves import WaveError, read_table, window_average


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(path)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def rssi(mode):
    table = read_table(folder() / f"rssi_{mode}.txt", ["rssi"])
    steps = stimulus.rssi_schedule(mode)
    averages = [window_average(table["scale"], table["rssi"], *step["window"]) for step in steps]
    levels = [20 * math.log10(step["level_mv"]) for step in steps]
    slope, _, error = measure.rssi_line(levels, averages)
    for step, average in zip(steps, averages):
        print(f"level {step['level_mv']:8.3f} mV  rssi {average:.5f} V")
    figure("err_db", error)
    figure("slope_mv_db", slope * 1e3)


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


def duty(frequency):
    table = read_table(folder() / "duty.txt", ["out"])
    t, out = table["scale"], table["out"]
    start = t[0] + 0.25 * (t[-1] - t[0])
    level = 0.5 * (out.max() + out.min())
    if out.max() - out.min() < 0.5:
        raise WaveError("OUT does not toggle")
    measured = 100 * measure.duty_cycle(t, out, level, start, t[-1])
    charge = read_table(folder() / "duty_currents.txt", ["ihigh", "ilow"])
    implied = 100 * measure.settled_duty(charge["ihigh"][-1], charge["ilow"][-1])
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from a bench's saved waveforms")
    parser.add_argument("bench", choices=["rssi_m0", "rssi_m1", "tone", "duty", "fsk"])
    bench = parser.parse_args(argv).bench
    try:
        if bench.startswith("rssi_"):
            rssi(bench[5:])
        elif bench == "tone":
            tone({"m0": 100e3, "m1": 5e6})
        elif bench == "duty":
            duty(80e3)
        else:
            fsk_burst()
    except (WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
