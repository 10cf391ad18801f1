import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from touchstone import (CONFIG, ROOT, RUN, InputError, corner_folder, named_corners,  # noqa: E402
                        picked_code, spec_rows)
from rovfbb import noise, rf  # noqa: E402
from rovfbb.bench import BAND, CODES, F0  # noqa: E402
from rovfbb.spice import SpiceError  # noqa: E402

OUT = ROOT / "doc"
MODEL_COLUMNS = ["code", "s21_model_db", "s21_tran_db", "s11_model_db", "nf_model_db", "iip3_dbm"]
FIGURES = ["s21_corners", "s11_corners", "nf_corners", "s21_code", "iip3_code"]
SIZE = (6, 4)                   # inches
DPI = 100
COLOUR_STEP = 8
LIMIT_STYLE = {"color": "red", "linewidth": 2.5, "zorder": 5}


# READERS
def required(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    return path


def read_model_codes(path):
    path = required(path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != MODEL_COLUMNS:
        raise InputError(f"{path}: header is not {','.join(MODEL_COLUMNS)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(MODEL_COLUMNS):
            raise InputError(f"{path}:{number}: {len(row)} fields, expected {len(MODEL_COLUMNS)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise InputError(f"{path}:{number}: non-numeric field in {','.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: non-finite value")
        code = values[0]
        if code != int(code) or int(code) not in CODES:
            raise InputError(f"{path}:{number}: code {row[0]} is not one of {list(CODES)}")
        if int(code) in table:
            raise InputError(f"{path}:{number}: code {int(code)} repeats")
        table[int(code)] = dict(zip(MODEL_COLUMNS[1:], values[1:]))
    missing = [code for code in CODES if code not in table]
    if missing:
        raise InputError(f"{path}: no line for codes {missing}")
    return table


def nf_curve(path, temp_c):
    data = noise.read_noise(required(path))
    return data["freq"], np.array([noise.nf_db(data, f, temp_c) for f in data["freq"]])


def s21_by_code(folder):
    return {code: rf.s21_db(rf.read_network(required(folder / f"corner_band_{code}.txt")), F0)
            for code in CODES}


def limit(rows, name, bound):
    value = rows.get(name, {}).get(bound)
    if value is None:
        raise InputError(f"configuration has no {bound} on row {name}")
    return float(value)


# INPUTS
def gather(run, figures, config):
    run = pathlib.Path(run)
    rows = spec_rows(config)
    data = {"corners": named_corners(config)}
    data["limits"] = {
        "s21": limit(rows, "s21", "min"),
        "s11": limit(rows, "s11", "max"),
        "nf": limit(rows, "nf", "max"),
        "iip3": limit(rows, "iip3", "min"),
    }
    for corner in data["corners"]:
        name = corner["name"]
        if {"s21_corners", "s11_corners", "s21_code"} & set(figures):
            folder = corner_folder(run, "sparam", name)
            corner["code"] = picked_code(folder)
            if {"s21_corners", "s11_corners"} & set(figures):
                corner["plot"] = rf.read_network(required(folder / "corner_plot.txt"))
            if "s21_code" in figures:
                corner["s21_code"] = s21_by_code(folder)
        if "nf_corners" in figures:
            folder = corner_folder(run, "noise", name)
            corner["nf_code"] = picked_code(folder)
            corner["nf"] = nf_curve(folder / "noise_plot.txt", corner["temp"])
        if "iip3_code" in figures:
            corner["model"] = read_model_codes(corner_folder(run, "model", name) / "model_codes.csv")
    return data


# FIGURES
def axes(title, xlabel, ylabel):
    figure, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.set_title(title, fontsize=10)
    ax.set_xlabel(xlabel, fontsize=9)
    ax.set_ylabel(ylabel, fontsize=9)
    ax.tick_params(labelsize=8)
    ax.grid(True, linewidth=0.4, alpha=0.6)
    return figure, ax


def band(ax):
    ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", zorder=0)


def save(figure, ax, out, name, legend="best", columns=2):
    ax.legend(fontsize=6.5, ncol=columns, framealpha=0.9, loc=legend)
    figure.tight_layout()
    figure.canvas.draw()

    # Colours are rounded to steps of 8 before writing. Nine antialiased curves
    # otherwise take a plot past 60 kB, and the rounding is not visible.
    rgba = np.asarray(figure.canvas.buffer_rgba())
    rgba = np.clip(np.round(rgba / COLOUR_STEP) * COLOUR_STEP, 0, 255).astype(np.uint8)
    plt.close(figure)
    path = pathlib.Path(out) / f"{name}.png"
    plt.imsave(path, rgba, dpi=DPI, pil_kwargs={"optimize": True},
               metadata={"Software": None, "Description": "Generated by tools/plots.py"})
    return path


def spot_limit(ax, value):
    ax.plot([F0 / 1e9], [value], marker="_", markersize=18, markeredgewidth=2.5, linestyle="none",
            color=LIMIT_STYLE["color"], zorder=5, label=f"limit at {F0 / 1e9:g} GHz")


def corner_label(corner, key="code"):
    return f"{corner['name']} (code {corner[key]})"


def db_curve(net, parameter):
    row, column = {"s11": (0, 0), "s21": (1, 0)}[parameter]
    return net.f / 1e9, 20 * np.log10(np.abs(net.s[:, row, column]))


def s21_corners(data, out):
    figure, ax = axes("S21 at the picked code", "frequency (GHz)", "|S21| (dB)")
    band(ax)
    for corner in data["corners"]:
        ax.plot(*db_curve(corner["plot"], "s21"), linewidth=1, label=corner_label(corner))
    spot_limit(ax, data["limits"]["s21"])
    return save(figure, ax, out, "s21_corners", "lower right")


def s11_corners(data, out):
    figure, ax = axes("S11 at the picked code", "frequency (GHz)", "|S11| (dB)")
    band(ax)
    for corner in data["corners"]:
        ax.plot(*db_curve(corner["plot"], "s11"), linewidth=1, label=corner_label(corner))
    ax.hlines(data["limits"]["s11"], BAND[0] / 1e9, BAND[1] / 1e9, **LIMIT_STYLE,
              label=f"limit, {BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.2f} GHz")
    return save(figure, ax, out, "s11_corners", "lower right", columns=1)


def nf_corners(data, out):
    figure, ax = axes("NF at the picked code", "frequency (GHz)", "NF (dB)")
    band(ax)
    for corner in data["corners"]:
        f, nf = corner["nf"]
        ax.plot(f / 1e9, nf, linewidth=1, label=corner_label(corner, "nf_code"))
    spot_limit(ax, data["limits"]["nf"])
    return save(figure, ax, out, "nf_corners", "upper left")


def s21_code(data, out):
    figure, ax = axes(f"S21 at {F0 / 1e9:g} GHz, picked code circled", "ladder code", "|S21| (dB)")
    for corner in data["corners"]:
        s21 = corner["s21_code"]
        line, = ax.plot(list(CODES), [s21[code] for code in CODES], marker="o", markersize=3,
                        linewidth=1, label=corner["name"])
        ax.plot([corner["code"]], [s21[corner["code"]]], marker="o", markersize=7,
                markerfacecolor="none", color=line.get_color())
    ax.axhline(data["limits"]["s21"], linestyle="--", **LIMIT_STYLE, label="limit after trim")
    ax.set_xticks(list(CODES))
    return save(figure, ax, out, "s21_code", "lower right")


def iip3_code(data, out):
    figure, ax = axes("Model IIP3", "ladder code", "IIP3 (dBm)")
    for corner in data["corners"]:
        model = corner["model"]
        ax.plot(list(CODES), [model[code]["iip3_dbm"] for code in CODES], marker="o", markersize=3,
                linewidth=1, label=corner["name"])
    ax.axhline(data["limits"]["iip3"], linestyle="--", **LIMIT_STYLE, label="limit")
    ax.set_xticks(list(CODES))
    return save(figure, ax, out, "iip3_code")


DRAW = {"s21_corners": s21_corners, "s11_corners": s11_corners, "nf_corners": nf_corners,
        "s21_code": s21_code, "iip3_code": iip3_code}


def draw(data, figures, out):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return [DRAW[name](data, out) for name in FIGURES if name in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/plots.py")
    parser.add_argument("run", nargs="?", default=RUN, type=pathlib.Path)
    parser.add_argument("--out", default=OUT, type=pathlib.Path)
    parser.add_argument("--config", default=CONFIG, type=pathlib.Path)
    parser.add_argument("--figure", action="append", choices=FIGURES,
                        help="draw only this figure (repeatable); every figure by default")
    args = parser.parse_args(argv)
    figures = args.figure or FIGURES
    try:
        data = gather(args.run, figures, args.config)
        written = draw(data, figures, args.out)
    except (InputError, SpiceError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
