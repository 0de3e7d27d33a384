import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fsk, measure, stimulus
from .waves import WaveError, crossings, read_table, window_average

ROOT = Path(__file__).resolve().parent.parent
CELLS = 7
POINTS = 241
LAW_SPAN = 0.6
RSUM_RISE = 0.4
TAP_RATIO = 96 / 384
MIDBAND_HZ = {0: 200e3, 1: 2e6}

# rectified current above standing that the rssi load is swept over, about twice the
# ten rectifiers' full scale
RSSI_SPAN = {0: 20e-6, 1: 80e-6}
COMPARE_TONE_HZ = {0: 160e3, 1: 5e6}

# the short transistor staircase that the model's slope is held to, 20 dB apart, at 1 MHz in
# mode 1 because a 5 MHz one costs five times the simulation for the same settling
LEVELS_MV = [0.3, 3.0, 30.0, 300.0]
STAIRCASE = "model"

# the model's sweep: 80 dB in 1 dB steps from 30 uV, and the 60 dB of the group-delay row
SWEEP_FIRST_DB = 20 * math.log10(0.03)
SWEEP_LEVELS = 81
DELAY_RANGE_MV = (0.3, 300.0)
SWEEPS = {
    1: {"step_ns": 0.5, "tone_hz": 5e6, "settle_ns": 3000.0, "periods": 3},
}
FSK_STEP_NS = 2.0


class ModelError(RuntimeError):
    pass


# measurements on the block simulations

def at_frequency(frequency, magnitude, at):
    """Magnitude at one frequency, interpolated on a log scale."""
    if not frequency[0] <= at <= frequency[-1]:
        raise WaveError(f"{at:g} Hz lies outside the sweep {frequency[0]:g}..{frequency[-1]:g} Hz")
    return float(np.interp(math.log(at), np.log(frequency), magnitude))


def upper_corner(frequency, magnitude, reference):
    """First frequency above the reference frequency where the magnitude falls 3 dB below its value there."""
    flat = at_frequency(frequency, magnitude, reference)
    above = frequency >= reference
    f, m = frequency[above], magnitude[above]
    below = np.nonzero(m < flat / math.sqrt(2))[0]
    if len(below) == 0:
        raise WaveError(f"no upper -3 dB corner below {frequency[-1]:g} Hz")
    k = below[0]
    if k == 0:
        return float(f[0])
    fraction = (flat / math.sqrt(2) - m[k - 1]) / (m[k] - m[k - 1])
    return float(math.exp(math.log(f[k - 1]) + fraction * (math.log(f[k]) - math.log(f[k - 1]))))


def lower_corner(frequency, magnitude):
    """Frequency where the magnitude rises through 3 dB below its peak, the offset loop's high-pass corner."""
    peak = int(np.argmax(magnitude))
    target = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < target)[0]
    if len(below) == 0:
        raise WaveError("no lower -3 dB corner inside the sweep")
    k = below[-1]
    fraction = (target - magnitude[k]) / (magnitude[k + 1] - magnitude[k])
    return float(math.exp(math.log(frequency[k]) + fraction * (math.log(frequency[k + 1]) - math.log(frequency[k]))))


def full_scale(input_law, cell_law, span):
    """Current above standing of the ten rectifiers, each at the end of its law, which must lie
    inside the span of the rssi load's sweep."""
    input_law, cell_law = np.asarray(input_law), np.asarray(cell_law)
    middle = len(cell_law) // 2
    current = 2 * (input_law[-1] - input_law[middle]) + (CELLS + 1) * (cell_law[-1] - cell_law[middle])
    if not 0 < current <= span:
        raise WaveError(f"the rectifiers' full scale of {current:.4g} A lies outside the rssi sweep's {span:.4g} A")
    return float(current)


def droop(low, high, rise, current, load, full):
    """Fall of the rectified current per ampere into the rssi load: the law's full-scale current
    above standing at a load voltage raised by rise, against the law at the resting voltage,
    and the load's voltage from rest to the rectifiers' full scale."""
    low, high = np.asarray(low), np.asarray(high)
    middle = len(low) // 2
    above_low, above_high = low[-1] - low[middle], high[-1] - high[middle]
    if not above_low > 0 or not above_high > 0:
        raise WaveError("the rectifier law does not rise with its input")
    volts_per_amp = (float(np.interp(full, current, load)) - load[0]) / full
    if not volts_per_amp > 0:
        raise WaveError("the rssi load voltage does not rise with its current")
    return float((1 - above_high / above_low) / rise * volts_per_amp)


def cell_pole(cascade_bandwidth, cells=CELLS):
    """Pole of one of n equal one-pole cells whose cascade has the given -3 dB bandwidth."""
    return cascade_bandwidth / math.sqrt(2 ** (1 / cells) - 1)


def swing(x, y, flat=0.05):
    """Half the output span of a limiting transfer, which must be flat at both ends of the sweep."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    span = 0.5 * (y.max() - y.min())
    if not span > 0:
        raise WaveError("the transfer does not move")
    ends = len(x) // 10
    if ends < 2:
        raise WaveError("too few points to see the limits")
    for part in (y[:ends], y[-ends:]):
        if part.max() - part.min() > flat * span:
            raise WaveError("the transfer does not limit inside the sweep")
    if np.sign(y[-1] - y[0]) <= 0:
        raise WaveError("the transfer falls with its input")
    return float(span)


def edge_delay(t, out, period, first, level, start):
    """Mean delay of OUT's edges after the input's crossings, rising at first + n * period and
    falling half a period later; rising and falling edges are averaged so that an offset cancels."""
    rising, falling = crossings(t, out, level, 1), crossings(t, out, level, -1)
    rising, falling = rising[rising >= start], falling[falling >= start]
    if len(rising) < 1 or len(falling) < 1:
        raise WaveError("OUT does not toggle in the window")
    late_rising = np.mod(rising - first, period)
    late_falling = np.mod(falling - first - period / 2, period)
    if np.any(late_rising > period / 2) or np.any(late_falling > period / 2):
        raise WaveError("OUT's edges lag by more than half a period, so OUT is inverted or too slow")
    return float(0.5 * (np.mean(late_rising) + np.mean(late_falling)))


def staircase(t, rssi, levels_mv):
    """Averaged RSSI of each level of the model staircase."""
    steps = stimulus.rssi_schedule(STAIRCASE, levels_mv)
    return [window_average(t, rssi, *step["window"]) for step in steps], steps


def slope_error(model_slope, transistor_slope):
    if not transistor_slope > 0 or not model_slope > 0:
        raise WaveError("an RSSI slope is not positive")
    return 100 * abs(model_slope - transistor_slope) / transistor_slope


def delay_spread(levels_mv, delays_ns, low, high):
    """Largest minus smallest delay over the levels between low and high."""
    levels, delays = np.asarray(levels_mv), np.asarray(delays_ns)
    inside = (levels >= low * (1 - 1e-6)) & (levels <= high * (1 + 1e-6))
    if inside.sum() < 2:
        raise WaveError("fewer than two levels in the delay range")
    if np.any(delays[inside] < 0):
        raise WaveError("a level has no delay, because OUT did not toggle")
    chosen = delays[inside]
    return float(chosen.max() - chosen.min())


# runs

def figure(name, value):
    print(f"{name} = {value:.6g}")


UNSETTLED = "operating point not settled"


def run(command, folder, log, unsettled=False):
    """The log of a command, which must exit cleanly and print no error; with unsettled, the
    decks' own reports of an unsettled operating point are passed on in the log."""
    with open(folder / log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ModelError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {folder / log}")
    text = (folder / log).read_text()
    for line in text.splitlines():
        if unsettled and line.startswith("error:") and UNSETTLED in line:
            continue
        if line.startswith("error:") or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise ModelError(f"{command[0]}: {line.strip()} ({folder / log})")
    return text


def spice(folder, deck, unsettled=False):
    return run(["ngspice", "-b", deck], folder, Path(deck).stem + ".log", unsettled)


def unsettled_modes(text, mode=None):
    """Modes whose operating point a deck reported as not settled."""
    found = set()
    for line in text.splitlines():
        if line.startswith("error:") and UNSETTLED in line:
            words = line.split()
            found.add(int(words[words.index("mode") + 1]) if "mode" in words else mode)
    if None in found:
        raise ModelError("a deck reported an unsettled operating point without its mode")
    return found


def strip_point(text):
    """Common modes and rssi level that the ac deck prints for each mode."""
    points = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "point":
            try:
                points[int(words[1])] = {"cellcm": float(words[3]), "frontcm": float(words[5]), "rsum": float(words[7])}
            except ValueError:
                raise ModelError(f"the ac deck printed an unreadable point: {line}") from None
    if sorted(points) != [0, 1]:
        raise ModelError("the ac deck printed no operating point for one mode")
    return points


def supply():
    """The corner's supply voltage, which signoff gives every command."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_VDD gives no supply voltage") from None


def characterise(folder):
    """Parameters of both modes from the strip and the block decks."""
    levels = stimulus.rssi_amplitude_pwl(STAIRCASE, LEVELS_MV)
    (folder / "amplitude.inc").write_text(stimulus.pwl_source("vamp", "amplitude", levels))
    deck = (ROOT / "model/staircase.sp").read_text().replace("{stop}", f"{stimulus.rssi_stop(STAIRCASE, LEVELS_MV):.6g}")
    (folder / "staircase.sp").write_text(deck)
    unsettled = unsettled_modes(spice(folder, "staircase.sp", unsettled=True), mode=1)
    shutil.copy(ROOT / "model/ac.sp", folder / "ac.sp")
    text = spice(folder, "ac.sp", unsettled=True)
    unsettled |= unsettled_modes(text)
    points = strip_point(text)
    if 1 in unsettled:
        return {}, points, unsettled

    # the comparator is driven with cell 7's swing at the top of the staircase
    table = read_table(folder / "staircase.txt", ["c7"])
    top = stimulus.rssi_schedule(STAIRCASE, LEVELS_MV)[-1]["window"]
    inside = (table["scale"] >= top[0]) & (table["scale"] <= top[1])
    drive = float(np.max(np.abs(table["c7"][inside])))

    params = {}
    for mode in sorted({0, 1} - unsettled):
        table = read_table(folder / f"ac_m{mode}.txt", ["whole", "front"])
        f, whole, front = table["scale"], table["whole"], table["front"]
        mid = MIDBAND_HZ[mode]
        front_gain = at_frequency(f, front, mid)
        cascade = whole / front
        cascade_gain = at_frequency(f, cascade, mid)
        point = points[mode]
        cell_hz = cell_pole(upper_corner(f, cascade, mid))
        edge = 2.2 / (2 * math.pi * cell_hz)

        # block fixtures at this mode's operating point
        span = RSSI_SPAN[mode]
        (folder / "params.inc").write_text(
            f".param md={mode} cellcm={point['cellcm']:.6g} rsum={point['rsum']:.6g} rsumhigh={point['rsum'] + RSUM_RISE:.6g} "
            f"span={span:.6g} swing={drive:.6g} tone={COMPARE_TONE_HZ[mode]:.6g} edge={edge:.6g}\n")
        for deck in ("blocks.sp", "compare.sp"):
            shutil.copy(ROOT / "model" / deck, folder / deck)
            spice(folder, deck)
        for name in ("laws", "rssi_dc", "rssi_ac", "compare"):
            (folder / f"{name}.txt").replace(folder / f"{name}_m{mode}.txt")
        laws = read_table(folder / f"laws_m{mode}.txt", ["cell", "front", "lawin", "lawcell", "lawhigh"])
        x = laws["scale"]
        if len(x) != POINTS or abs(x[0] + LAW_SPAN) > 1e-6 or abs(x[-1] - LAW_SPAN) > 1e-6:
            raise ModelError("the law sweep does not span the model's grid")
        rssi_dc = read_table(folder / f"rssi_dc_m{mode}.txt", ["rssi", "sum"])
        rssi_ac = read_table(folder / f"rssi_ac_m{mode}.txt", ["rssi"])
        compare = read_table(folder / f"compare_m{mode}.txt", ["out"])
        tone = COMPARE_TONE_HZ[mode]
        vdd = supply()

        params[mode] = {
            "diff_gain": front_gain,
            "diff_pole_hz": upper_corner(f, front, mid),
            "diff_limit": swing(x, laws["front"]),
            "cell_gain": cascade_gain ** (1 / CELLS),
            "cell_pole_hz": cell_hz,
            "cell_limit": swing(x, laws["cell"]),
            "loop_corner_hz": lower_corner(f, whole),
            "compare_ns": 1e9 * edge_delay(compare["scale"], compare["out"], 1 / tone, 0.25 / tone + 0.5 * edge,
                                           0.5 * vdd, 1 / tone),
            "rssi_pole_hz": upper_corner(rssi_ac["scale"], rssi_ac["rssi"], rssi_ac["scale"][0]),
            "rssi_span": span,
            "law_droop": droop(laws["lawcell"], laws["lawhigh"], RSUM_RISE, rssi_dc["scale"] * span, rssi_dc["sum"],
                               full_scale(laws["lawin"], laws["lawcell"], span)),
            "law_input": laws["lawin"],
            "law_cell": laws["lawcell"],
            "rssi_table": np.interp(np.linspace(0, 1, POINTS), rssi_dc["scale"], rssi_dc["rssi"]),
        }
    return params, points, unsettled


def write_params(path, params):
    lines = [f"tap_ratio 0 {TAP_RATIO:.9e}", f"law_span 0 {LAW_SPAN:.9e}"]
    for mode, values in params.items():
        for name, value in values.items():
            if np.ndim(value):
                lines.append(f"{name} {mode} " + " ".join(f"{v:.9e}" for v in value))
            else:
                lines.append(f"{name} {mode} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def model_sweep(folder, name, mode, step_ns, tone_hz, first_db, step_db, levels, settle_ns, periods):
    """Levels, RSSI and OUT delay of one model sweep, one row a level."""
    sources = [str(ROOT / "model/caylog.sv"), str(ROOT / "model/caylog_tb.sv")]
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", f"-Pcaylog_tb.MODE={mode}", f"-Pcaylog_tb.STEP_NS={step_ns}",
         f"-Pcaylog_tb.TONE_HZ={tone_hz}", f"-Pcaylog_tb.FIRST_DB={first_db}", f"-Pcaylog_tb.STEP_DB={step_db}",
         f"-Pcaylog_tb.LEVELS={levels}", f"-Pcaylog_tb.SETTLE_NS={settle_ns}", f"-Pcaylog_tb.PERIODS={periods}"]
        + sources, folder, f"iverilog_{name}.log")
    run(["vvp", "-n", f"{name}.vvp", "+params=params.txt", f"+out={name}.txt"], folder, f"vvp_{name}.log")
    rows = np.loadtxt(folder / f"{name}.txt", comments="#", ndmin=2)
    if rows.shape != (levels, 4):
        raise ModelError(f"{name}.txt holds {rows.shape[0]} levels, {levels} expected")
    return rows


def model_runs(folder, burst=True):
    sources = [str(ROOT / "model/caylog.sv"), str(ROOT / "model/caylog_tb.sv")]
    results = {}
    for mode, plan in SWEEPS.items():
        results[mode] = model_sweep(folder, f"sweep_m{mode}", mode, plan["step_ns"], plan["tone_hz"], SWEEP_FIRST_DB,
                                    1.0, SWEEP_LEVELS, plan["settle_ns"], plan["periods"])
    plan = stimulus.RSSI_PLAN[STAIRCASE]
    results["staircase"] = model_sweep(folder, "staircase_model", 1, SWEEPS[1]["step_ns"], plan["frequency"],
                                       20 * math.log10(LEVELS_MV[0]), 20.0, len(LEVELS_MV), 1e9 * plan["first"],
                                       plan["periods"])

    if not burst:
        return results, None
    phase = stimulus.fsk_phase_pwl()
    (folder / "fsk_phase.txt").write_text("".join(f"{t:.9e} {p:.9e}\n" for t, p in phase))
    run(["iverilog", "-g2012", "-o", "fsk.vvp", '-Pcaylog_tb.RUN="burst"', "-Pcaylog_tb.MODE=0",
         f"-Pcaylog_tb.STEP_NS={FSK_STEP_NS}"] + sources, folder, "iverilog_fsk.log")
    run(["vvp", "-n", "fsk.vvp", "+params=params.txt", "+phase=fsk_phase.txt", "+out=fsk_model.txt"], folder, "vvp_fsk.log")
    burst = np.loadtxt(folder / "fsk_model.txt", comments="#", ndmin=2)
    return results, burst


def transistor_staircase(folder):
    table = read_table(folder / "staircase.txt", ["c7", "rssiv", "outv"])
    averages, steps = staircase(table["scale"], table["rssiv"], LEVELS_MV)
    levels_db = [20 * math.log10(level) for level in LEVELS_MV]
    slope, _, error = measure.rssi_line(levels_db, averages)
    return slope, error, averages


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("netlist.spice", "SIGNOFF_NETLIST")):
            source = os.environ.get(variable)
            if not source or not Path(source).is_file():
                raise ModelError(f"{variable} names no file")
            if not (folder / name).exists() or not (folder / name).samefile(source):
                shutil.copy(source, folder / name)
        shutil.copy(ROOT / "spice/caylog.spice", folder / "caylog.spice")
        supply()

        params, points, unsettled = characterise(folder)
        # a mode whose operating point is not settled is not modelled, and its figures read as
        # misses, as the benches' do; signoff would void the whole run on an error line
        for mode in sorted(unsettled):
            print(f"mode {mode} not modelled: {UNSETTLED} in the strip's decks")
        if 1 in unsettled:
            figure("slope_err_pct", 100)
            figure("gd_var_ns", 99)
            figure("symbol_errors_model", stimulus.FSK_SYMBOLS)
            return 0
        write_params(folder / "params.txt", params)
        for mode in sorted(params):
            values = params[mode]
            print(f"mode {mode}: differencing stage {values['diff_gain']:.3f}, pole {values['diff_pole_hz'] / 1e6:.1f} MHz, "
                  f"limit {values['diff_limit']:.3f} V; cell {values['cell_gain']:.3f}, pole {values['cell_pole_hz'] / 1e6:.1f} MHz, "
                  f"limit {values['cell_limit']:.3f} V; loop corner {values['loop_corner_hz'] / 1e3:.2f} kHz; "
                  f"comparator {values['compare_ns']:.2f} ns; rssi pole {values['rssi_pole_hz'] / 1e3:.1f} kHz")

        slope_tr, error_tr, averages = transistor_staircase(folder)
        sweeps, burst = model_runs(folder, 0 in params)

        wide, short = sweeps[1], sweeps["staircase"]
        if np.max(np.abs(short[:, 1] / np.array(LEVELS_MV) - 1)) > 1e-3:
            raise ModelError("the model staircase misses the transistor levels")
        levels_db = [20 * math.log10(level) for level in LEVELS_MV]
        slope_model, _, _ = measure.rssi_line(levels_db, short[:, 2])
        for level, transistor, model in zip(LEVELS_MV, averages, short[:, 2]):
            print(f"level {level:7.2f} mV  rssi transistors {transistor:.5f} V  model {model:.5f} V")

        figure("slope_tr_mv_db", slope_tr * 1e3)
        figure("slope_model_mv_db", slope_model * 1e3)
        figure("slope_err_pct", slope_error(slope_model, slope_tr))

        inside = (wide[:, 1] >= DELAY_RANGE_MV[0] * (1 - 1e-6)) & (wide[:, 1] <= DELAY_RANGE_MV[1] * (1 + 1e-6))
        _, _, error = measure.rssi_line(20 * np.log10(wide[inside, 1]), wide[inside, 2])
        figure("law_err_model_db", error)

        for level, rssi, delay in wide[::10, 1:4]:
            print(f"level {level:9.4f} mV  rssi {rssi:.5f} V  delay {delay:.3f} ns  (model, 5 MHz)")
        figure("gd_var_ns", delay_spread(wide[:, 1], wide[:, 3], *DELAY_RANGE_MV))

        sent = stimulus.fsk_symbols()
        if burst is None:
            figure("symbol_errors_model", len(sent))
            return 0
        decided = fsk.decide(burst[:, 0], burst[:, 1], burst[:, 2], 0.5, stimulus.FSK_LEAD,
                             1 / stimulus.FSK_BAUD, len(sent), stimulus.FSK_TONES)
        print("sent    " + " ".join(map(str, sent)))
        print("decided " + " ".join(map(str, decided)) + "  (model)")
        figure("symbol_errors_model", fsk.errors(decided, sent))
    except (ModelError, WaveError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
