import argparse
import csv
import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

from . import spice, trim
from .bench import Corner

# TONES
F1, F2 = 2.435e9, 2.445e9
IM3_LOW, IM3_HIGH = 2 * F1 - F2, 2 * F2 - F1
Z0 = 50.0

# TRANSIENT
# The output takes about 100 ns to settle to 0.02 dB in IM3. A 200 ns window
# holds 487 and 489 cycles of the tones and 485 and 491 of the IM3 products.
SETTLE = 100e-9
WINDOW = 200e-9
STEP = 2e-12

# LEVELS
# Available power per tone, in dBm. The fundamental is about 0.2 dB compressed at
# -30 dBm, so the sweep stops 5 dB short of that. The floor run is 20 dB below
# the lowest level, where a clean simulation reads IM3 60 dB lower still.
LEVELS = (-55.0, -50.0, -45.0, -40.0, -35.0)
FLOOR_LEVEL = LEVELS[0] - 20.0
FLOOR_MARGIN = 20.0

IM3_SLOPE, IM3_SLOPE_TOLERANCE = 3.0, 0.05
FUND_SLOPE, FUND_SLOPE_TOLERANCE = 1.0, 0.02

PROCESSES = 2
TABLE = "two_tone.txt"


# SOURCE AND LEVEL
def emf_amplitude(level_dbm, resistance=Z0):
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (level_dbm / 10))


def available_dbm(amplitude, resistance=Z0):
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def delivered_dbm(amplitude, resistance=Z0):
    if not amplitude > 0:
        raise ValueError(f"tone amplitude {amplitude} V has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def stimulus(level_dbm):
    amplitude = emf_amplitude(level_dbm)
    return (f"Vtone1 tone1 0 dc 0 sin(0 {amplitude:.9g} {F1:.9g})\n"
            f"Vtone2 tone2 tone1 dc 0 sin(0 {amplitude:.9g} {F2:.9g})\n"
            f"Rsource tone2 port1 {Z0:g}\n"
            f"Rload port2 0 {Z0:g}\n")


def control_lines(outfile):
    # linearize puts the output on a uniform grid of STEP from the settling time on.
    return (f"tran {STEP:g} {SETTLE + WINDOW:g} {SETTLE:g} {STEP:g}\n"
            "linearize v(port2)\n" + spice.wrdata_lines(outfile, ["v(port2)"]))


# COHERENT WINDOW
def coherent_window(time, values, window=WINDOW):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or len(time) != len(values):
        raise ValueError("a window needs at least two samples, one value for each time")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ValueError("the samples are not uniform in time; linearize the output first")
    count = window / step
    samples = round(count)
    if abs(count - samples) > 1e-3:
        raise ValueError(f"a window of {window:g} s is not a whole number of {step:g} s steps")
    if samples > len(values):
        raise ValueError(f"the output spans {time[-1] - time[0]:g} s, short of the {window:g} s window")
    return values[-samples:], step


def tone_amplitude(values, step, frequency):
    samples = len(values)
    cycles = frequency * step * samples
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6 * max(1.0, cycles):
        raise ValueError(f"{frequency:g} Hz makes {cycles:.6f} cycles in the window, not a whole number")
    if not 0 < whole < samples / 2:
        raise ValueError(f"{frequency:g} Hz lies outside the window's band")
    phase = np.exp(-2j * np.pi * whole * np.arange(samples) / samples)
    return float(2 * abs(np.dot(values, phase)) / samples)


def tone_powers(time, values, window=WINDOW):
    values, step = coherent_window(time, values, window)
    return {frequency: delivered_dbm(tone_amplitude(values, step, frequency))
            for frequency in (F1, F2, IM3_LOW, IM3_HIGH)}


# REDUCTION
# The weaker fundamental and the stronger IM3 product make each level's
# figures, so the IIP3 is the lower of the two sides.
def level_reading(powers):
    return {"fund_dbm": min(powers[F1], powers[F2]),
            "im3_dbm": max(powers[IM3_LOW], powers[IM3_HIGH])}


def slope(levels, powers):
    levels = np.asarray(levels, dtype=float)
    powers = np.asarray(powers, dtype=float)
    if len(levels) != len(powers) or len(np.unique(levels)) < 2:
        raise ValueError("a slope needs powers at two or more distinct levels")
    if not np.all(np.isfinite(powers)):
        raise ValueError("a power in the slope fit is not finite")
    return float(np.polyfit(levels, powers, 1)[0])


def iip3_dbm(level, fund_dbm, im3_dbm):
    return level + (fund_dbm - im3_dbm) / 2


def intercept(levels, fund, im3):
    if not len(levels) == len(fund) == len(im3) or not len(levels):
        raise ValueError("IIP3 needs a fundamental and an IM3 power at every level")
    return float(np.mean([iip3_dbm(*row) for row in zip(levels, fund, im3)]))


def reduce_code(readings, floor):
    levels = sorted(readings)
    fund = [readings[level]["fund_dbm"] for level in levels]
    im3 = [readings[level]["im3_dbm"] for level in levels]
    figures = {"iip3": intercept(levels, fund, im3), "im3_slope": slope(levels, im3),
               "fund_slope": slope(levels, fund), "floor": floor["im3_dbm"],
               "floor_margin": min(im3) - floor["im3_dbm"]}
    problems = []
    if abs(figures["im3_slope"] - IM3_SLOPE) > IM3_SLOPE_TOLERANCE:
        problems.append(f"IM3 slope {figures['im3_slope']:.3f} is not near {IM3_SLOPE:g}")
    if abs(figures["fund_slope"] - FUND_SLOPE) > FUND_SLOPE_TOLERANCE:
        problems.append(f"fundamental slope {figures['fund_slope']:.3f} is not near {FUND_SLOPE:g}")
    if not figures["floor_margin"] >= FLOOR_MARGIN:
        problems.append(f"the floor run reads IM3 only {figures['floor_margin']:.1f} dB below "
                        f"the lowest level's, short of {FLOOR_MARGIN:g} dB")
    return figures, problems


# SIMULATION
def run_name(code, level):
    return f"two_tone_code{code}_{'m' if level < 0 else 'p'}{abs(level):g}"


def read_output(path, window=WINDOW):
    data = spice.read_wrdata(path, ["v(port2)"])
    return tone_powers(data["scale"], data["v(port2)"], window)


def measure(corner, code, level):
    name = run_name(code, level)
    body = (stimulus(level) + ".control\nset num_threads=1\n" + control_lines(f"{name}.txt")
            + ".endc")
    deck = corner.deck(f"rovfbb two-tone, code {code}, {level:g} dBm per tone",
                       corner.temp, corner.vdd, corner.vdd18, code, body)
    spice.run(deck, corner.folder, name)
    return level_reading(read_output(corner.folder / f"{name}.txt"))


def simulate(corner, codes):
    jobs = [(code, level) for code in codes for level in (*LEVELS, FLOOR_LEVEL)]
    results = {}
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {pool.submit(measure, corner, *job): job for job in jobs}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def write_table(path, corner_name, codes, results):
    lines = [f"# Generated by rovfbb/two_tone.py (python3 -m rovfbb.two_tone), corner {corner_name}",
             "# pin_dbm is the available power per tone, fund_dbm the weaker fundamental and",
             "# im3_dbm the stronger IM3 product, both delivered to 50 ohm",
             f"{'code':>4} {'pin_dbm':>8} {'fund_dbm':>9} {'im3_dbm':>9} {'iip3_dbm':>9}  run"]
    for code in codes:
        for level in (*LEVELS, FLOOR_LEVEL):
            row = results[(code, level)]
            use = "floor" if level == FLOOR_LEVEL else "fit"
            lines.append(f"{code:>4} {level:>8.1f} {row['fund_dbm']:>9.3f} {row['im3_dbm']:>9.3f} "
                         f"{iip3_dbm(level, row['fund_dbm'], row['im3_dbm']):>9.3f}  {use}")
    path.write_text("\n".join(lines) + "\n")


# AGAINST THE MODEL
AGREEMENT_DB = 1.0
CODE_LABELS = (("code0", 0), ("typ", trim.TYPICAL_CODE))


def read_printed(path, names):
    """Figures printed as 'name = value' in a bench's log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split("=")
        if len(words) != 2 or words[0].strip() not in names:
            continue
        try:
            value = float(words[1])
        except ValueError:
            raise ValueError(f"{path}: {words[0].strip()} = {words[1].strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {words[0].strip()} is not finite")
        found[words[0].strip()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_model_iip3(path):
    """Model IIP3 (dBm) for each code, from the model bench's model_codes.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    iip3 = {}
    with open(path, newline="") as handle:
        for line_number, record in enumerate(csv.DictReader(handle), start=2):
            try:
                code, value = int(record["code"]), float(record["iip3_dbm"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}:{line_number}: no code and IIP3 in {record}") from None
            if not math.isfinite(value) or code in iip3:
                raise ValueError(f"{path}:{line_number}: IIP3 of code {code} is repeated or not finite")
            iip3[code] = value
    return iip3


def agreement(two_tone_run, model_run, corners):
    """Two-tone and model IIP3 side by side for every corner and both codes."""
    names = [f"{figure}_{label}{unit}" for label, _ in CODE_LABELS
             for figure, unit in (("iip3", "_dbm"), ("im3_slope", ""), ("fund_slope", ""))]
    rows = []
    for corner in corners:
        printed = read_printed(pathlib.Path(two_tone_run) / corner / "command.log", names)
        model = read_model_iip3(pathlib.Path(model_run) / corner / "model_codes.csv")
        # one row when the typical code is code 0
        for label, code in CODE_LABELS:
            if any(row["corner"] == corner and row["code"] == code for row in rows):
                continue
            if code not in model:
                raise ValueError(f"{model_run}/{corner}/model_codes.csv: no IIP3 for code {code}")
            measured = printed[f"iip3_{label}_dbm"]
            rows.append({"corner": corner, "code": code, "two_tone": measured, "model": model[code],
                         "difference": model[code] - measured,
                         "im3_slope": printed[f"im3_slope_{label}"],
                         "fund_slope": printed[f"fund_slope_{label}"]})
    return rows


def disagreements(rows):
    problems = []
    for row in rows:
        where = f"{row['corner']}, code {row['code']}"
        if not abs(row["difference"]) <= AGREEMENT_DB:
            problems.append(f"{where}: the model reads {row['difference']:+.2f} dB from the two-tone IIP3")
        if abs(row["im3_slope"] - IM3_SLOPE) > IM3_SLOPE_TOLERANCE:
            problems.append(f"{where}: IM3 slope {row['im3_slope']:.3f}")
        if abs(row["fund_slope"] - FUND_SLOPE) > FUND_SLOPE_TOLERANCE:
            problems.append(f"{where}: fundamental slope {row['fund_slope']:.3f}")
    return problems


def agreement_table(rows, two_tone_run, model_run):
    lines = [f".. Generated by python3 -m rovfbb.two_tone --compare {two_tone_run} {model_run}. Do not edit.",
             "", ".. list-table:: Two-tone IIP3 of the amplifier against the model, extracted layout",
             "   :header-rows: 1", ""]
    header = ["corner", "code", "two-tone IIP3 (dBm)", "model IIP3 (dBm)", "model less two-tone (dB)",
              "IM3 slope", "fundamental slope"]
    for row in [header] + [[row["corner"], str(row["code"]), f"{row['two_tone']:.2f}", f"{row['model']:.2f}",
                            f"{row['difference']:+.2f}", f"{row['im3_slope']:.3f}", f"{row['fund_slope']:.4f}"]
                           for row in rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
    return "\n".join(lines) + "\n"


def compare(two_tone_run, model_run, corners, table):
    try:
        rows = agreement(two_tone_run, model_run, corners)
    except ValueError as error:
        print(f"rovfbb.two_tone: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['corner']:>8} code {row['code']}: two-tone {row['two_tone']:.2f} dBm, "
              f"model {row['model']:.2f} dBm, {row['difference']:+.2f} dB")
    pathlib.Path(table).write_text(agreement_table(rows, two_tone_run, model_run))
    problems = disagreements(rows)
    for problem in problems:
        print(f"rovfbb.two_tone: {problem}", file=sys.stderr)
    return 1 if problems else 0


# THE COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rovfbb.two_tone")
    parser.add_argument("--compare", nargs=2, metavar=("TWO_TONE_RUN", "MODEL_RUN"),
                        help="set the bench's IIP3 beside the model's instead of simulating")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--table", default="doc/generated/two_tone.rst")
    args = parser.parse_args(argv)
    if args.compare:
        return compare(*args.compare, args.corners.split(","), args.table)

    codes = sorted({0, trim.TYPICAL_CODE})
    try:
        corner = Corner()
        results = simulate(corner, codes)
        figures, problems = {}, []
        for code in codes:
            readings = {level: results[(code, level)] for level in LEVELS}
            code_figures, code_problems = reduce_code(readings, results[(code, FLOOR_LEVEL)])
            figures[code] = code_figures
            problems += [f"code {code}: {problem}" for problem in code_problems]
        corner_name = os.environ.get("SIGNOFF_CORNER") or corner.folder.name
        write_table(corner.folder / TABLE, corner_name, codes, results)
    except (spice.SpiceError, ValueError) as error:
        print(f"rovfbb.two_tone: {error}", file=sys.stderr)
        return 1

    labels = {"iip3": "iip3_{}_dbm", "im3_slope": "im3_slope_{}", "fund_slope": "fund_slope_{}",
              "floor": "im3_floor_{}_dbm", "floor_margin": "floor_margin_{}_db"}
    for key, label in labels.items():
        for name, code in CODE_LABELS:
            print(f"{label.format(name)} = {figures[code][key]:.4g}")
    for problem in problems:
        print(f"rovfbb.two_tone: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
