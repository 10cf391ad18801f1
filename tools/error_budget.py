import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "tools"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from doc_tables import (PRINTED_TOLERANCE, TableError, parse_code, read_figures,  # noqa: E402
                        read_model_codes, read_values)
from touchstone import InputError, named_corners, shown  # noqa: E402
from rovfbb import bench, trim  # noqa: E402

CONFIG = "signoff/rovfbb.toml"
FOLDER = ROOT / "build" / "error_budget"
OUT = ROOT / "doc" / "generated" / "error_budget.rst"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "rovfbb" / "spec" / "values.csv"
REFERENCE_CORNER = "tt"
CORES = 2
SETS = {  # set: conditions held at every corner, the rest is the corner's
    "nominal": {"temp": bench.TRIM_TEMP, "vdd": bench.TRIM_VDD, "vdd18": bench.TRIM_VDD18},
    "rails": {"temp": bench.TRIM_TEMP},
    "corner": {},
}
LOG_FIGURES = ["code", "s21_model_db", "s21_tran_db", "nf_model_db", "nf_tran_db"]
CONDITION = re.compile(r"_(temp|vdd|vdd18)_([^_]+)")

# Both runs print six significant digits, so 0.01 dB is the expected agreement.
# Beyond 0.05 dB the signoff run and these sets are not of the same design.
AGREEMENT_EXPECTED = 0.01   # dB
AGREEMENT_LIMIT = 0.05      # dB


# SIMULATION
def commands(folder, corners, signoff="signoff"):
    calls = []
    for name, held in SETS.items():
        call = [signoff, "sim", CONFIG, "model", "-j", str(CORES), "--out", shown(pathlib.Path(folder) / name),
                "--corner", ",".join(corners)]
        for key, value in held.items():
            call += ["--at", f"{key}={value:g}"]
        calls.append(call)
    return calls


def simulate(folder, corners, signoff="signoff"):
    for call in commands(folder, corners, signoff):
        print(" ".join(call), flush=True)
        try:
            result = subprocess.run(call, cwd=ROOT)
        except OSError as error:
            raise TableError(f"{call[0]}: {error}") from None
        if result.returncode != 0:
            raise TableError(f"{' '.join(call)} exited with {result.returncode}")


# RUN FOLDERS
def conditions(name, corner):
    """The --at settings in a run folder's name, or None when the folder is not the corner's."""
    if name == corner:
        return {}
    if not name.startswith(corner + "_"):
        return None
    rest = name[len(corner):]
    pairs = CONDITION.findall(rest)
    if "".join(f"_{key}_{value}" for key, value in pairs) != rest:
        return None
    try:
        found = {key: float(value) for key, value in pairs}
    except ValueError:
        return None
    return found if len(found) == len(pairs) else None


def held_as(found, held):
    return (found is not None and found.keys() == held.keys()
            and all(abs(found[key] - held[key]) < 1e-9 for key in held))


def set_folder(folder, set_name, corner):
    base = pathlib.Path(folder) / set_name / "spec" / "model"
    if not base.is_dir():
        raise TableError(f"{base}: no model runs for the {set_name} set")
    held = SETS[set_name]
    found = [path for path in sorted(base.iterdir())
             if path.is_dir() and held_as(conditions(path.name, corner), held)]
    settings = " ".join(f"{key}={value:g}" for key, value in held.items()) or "its own conditions"
    if len(found) != 1:
        raise TableError(f"{base}: {len(found)} folders for {corner} at {settings}, expected one")
    return found[0]


def read_run(folder):
    log = folder / "command.log"
    figures = read_figures(log, LOG_FIGURES)
    code = parse_code(figures["code"], f"{log}: code")
    codes = read_model_codes(folder / "model_codes.csv")

    # The log and the table must be of the same run.
    for name in ("s21_model_db", "s21_tran_db", "nf_model_db"):
        if abs(figures[name] - codes[code][name]) > PRINTED_TOLERANCE:
            raise TableError(f"{log}: {name} = {figures[name]:g}, model_codes.csv has "
                             f"{codes[code][name]:g} at code {code}")
    return {"code": code, "log": figures, "codes": codes}


# BUDGET
def budget(folder, corners, target=None, typical_code=None):
    target = trim.S21_TYP if target is None else target
    typical_code = trim.TYPICAL_CODE if typical_code is None else typical_code
    if REFERENCE_CORNER not in corners:
        raise TableError(f"no {REFERENCE_CORNER} corner, to which the NF process figure is referred")
    runs = {name: {corner: read_run(set_folder(folder, name, corner)) for corner in corners} for name in SETS}

    # Trim runs at 27 C, 0.60 V and 1.80 V in every set, so the code must not move.
    for corner in corners:
        picked = {name: runs[name][corner]["code"] for name in SETS}
        if len(set(picked.values())) != 1:
            listed = ", ".join(f"{name} {code}" for name, code in picked.items())
            raise TableError(f"{corner}: the sets pick different codes ({listed})")

    reference = runs["nominal"][REFERENCE_CORNER]
    nf_reference = reference["codes"][reference["code"]]["nf_model_db"]
    rows = []
    for corner in corners:
        code = runs["nominal"][corner]["code"]

        def at(set_name, column, at_code=code):
            return runs[set_name][corner]["codes"][at_code][column]

        row = {"corner": corner, "code": code}
        for source, column in (("model", "s21_model_db"), ("transistors", "s21_tran_db")):
            row[source] = {
                "trim": at("nominal", column) - target,
                "supply": at("rails", column) - at("nominal", column),
                "temperature": at("corner", column) - at("rails", column),
                "total": at("corner", column) - target,
                "untrimmed": at("nominal", column, typical_code) - target,
            }
        row["nf"] = {
            "process": at("nominal", "nf_model_db") - nf_reference,
            "supply": at("rails", "nf_model_db") - at("nominal", "nf_model_db"),
            "temperature": at("corner", "nf_model_db") - at("rails", "nf_model_db"),
            "model": at("corner", "nf_model_db"),
            "transistors": runs["corner"][corner]["log"]["nf_tran_db"],
        }
        rows.append(row)
    return {"rows": rows, "target": target, "typical_code": typical_code, "nf_reference": nf_reference}


# AGREEMENT WITH THE SIGNOFF RUN
def agreement(rows, values_path):
    values = read_values(values_path)
    worst = {}
    for name, figure in (("s21_spread", lambda row: row["transistors"]["total"]),
                         ("nf", lambda row: row["nf"]["transistors"])):
        differences = {}
        for row in rows:
            key = (name, row["corner"])
            if key not in values:
                raise TableError(f"{values_path}: no row {name} at {row['corner']}")
            differences[row["corner"]] = abs(values[key] - figure(row))
        corner = max(sorted(differences), key=lambda corner: differences[corner])
        if differences[corner] > AGREEMENT_LIMIT:
            raise TableError(f"{values_path}: {name} at {corner} differs from the corner set by "
                             f"{differences[corner]:.3f} dB, more than {AGREEMENT_LIMIT:g} dB, so the "
                             "two runs are not of the same design")
        worst[name] = (differences[corner], corner)
    return worst


# RESTRUCTUREDTEXT
def list_table(caption, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "   :stub-columns: 1", ""]
    for row in rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines


def agreement_line(name, label, worst, values_path):
    difference, corner = worst[name]
    head = f"The transistor {label} agrees with row ``{name}`` of ``{shown(values_path)}``"
    if difference > AGREEMENT_EXPECTED:
        head += f" only within {AGREEMENT_LIMIT:g} dB"
    if difference == 0:
        return f"{head} at every corner, with no difference at any."
    return f"{head} at every corner, with a largest difference of {difference:.2g} dB ({corner})."


def signed(value):
    text = f"{value:+.2f}"
    return "+0.00" if text == "-0.00" else text


def document(folder, result, worst, values_path):
    f0 = f"{bench.F0 / 1e9:g} GHz"
    trim_at = f"{bench.TRIM_TEMP:g} C, {bench.TRIM_VDD:.2f} V and {bench.TRIM_VDD18:.2f} V"
    lines = [f".. Generated by tools/error_budget.py from {shown(folder)}. Do not edit.", "",
             f"Each die is trimmed at {trim_at} and then simulated three times at the code picked: "
             "with the corner's process and passives at the trim conditions (nominal), with the "
             f"corner's rails at {bench.TRIM_TEMP:g} C (rails), and at the corner itself. The trim "
             "step is the nominal S21 less S21_TYP, the supply part is rails less nominal, and the "
             "temperature part is the corner less rails. The untrimmed process part is the nominal "
             "S21 at the typical code less S21_TYP, which is what the trim removes. The model is "
             "referred to the same S21_TYP, so its own error at tt stands in its trim step.", ""]

    s21_rows = [["corner", "code",
                 "trim step, model", "trim step, transistors",
                 "supply, model", "supply, transistors",
                 "temperature, model", "temperature, transistors",
                 "total, model", "total, transistors",
                 f"untrimmed process, code {result['typical_code']}, model",
                 f"untrimmed process, code {result['typical_code']}, transistors"]]
    for row in result["rows"]:
        cells = [row["corner"], str(row["code"])]
        for part in ("trim", "supply", "temperature", "total", "untrimmed"):
            cells += [signed(row["model"][part]), signed(row["transistors"][part])]
        s21_rows.append(cells)
    lines += list_table(f"S21 at {f0} less S21_TYP = {result['target']:.4f} dB, by cause (dB)", s21_rows)
    lines += ["", agreement_line("s21_spread", "total", worst, values_path), ""]

    nf_rows = [["corner", "code", "process", "supply", "temperature", "NF, model", "NF, transistors"]]
    for row in result["rows"]:
        nf = row["nf"]
        nf_rows.append([row["corner"], str(row["code"]), signed(nf["process"]), signed(nf["supply"]),
                        signed(nf["temperature"]), f"{nf['model']:.2f}", f"{nf['transistors']:.2f}"])
    lines += list_table(f"NF at {f0} (dB), model parts against the nominal {REFERENCE_CORNER} model NF of "
                        f"{result['nf_reference']:.2f} dB", nf_rows)
    lines += ["", agreement_line("nf", "NF", worst, values_path)]
    return "\n".join(lines) + "\n"


def table(folder, corners, values_path, target=None, typical_code=None):
    result = budget(folder, corners, target, typical_code)
    worst = agreement(result["rows"], values_path)
    return document(folder, result, worst, values_path), result, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/error_budget.py",
                                     description="S21 and NF spread over the corners, split by cause.")
    modes = parser.add_subparsers(dest="mode", required=True)
    run_mode = modes.add_parser("run", help="simulate the three sets of model runs")
    run_mode.add_argument("folder", nargs="?", default=FOLDER, type=pathlib.Path)
    table_mode = modes.add_parser("table", help="write the budget tables from the three sets")
    table_mode.add_argument("folder", nargs="?", default=FOLDER, type=pathlib.Path)
    table_mode.add_argument("--values", default=SIGNOFF_VALUES, type=pathlib.Path,
                            help="values.csv of the full signoff run (default %(default)s)")
    table_mode.add_argument("--out", default=OUT, type=pathlib.Path, help="default %(default)s")
    table_mode.add_argument("--corners", help="some of the named corners, with commas between them")
    args = parser.parse_args(argv)

    try:
        corners = [corner["name"] for corner in named_corners()]
        if args.mode == "table" and args.corners:
            chosen = args.corners.split(",")
            unknown = [name for name in chosen if name not in corners]
            if unknown:
                raise TableError(f"no corner {', '.join(unknown)} in {CONFIG}")
            corners = chosen
        if args.mode == "run":
            simulate(args.folder, corners)
            return 0
        text, result, worst = table(args.folder, corners, args.values)
    except (TableError, InputError, ValueError) as error:
        print(f"error_budget: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    for row in result["rows"]:
        model, transistors, nf = row["model"], row["transistors"], row["nf"]
        print(f"{row['corner']:<11} code {row['code']}  S21 total {model['total']:+.2f} model "
              f"{transistors['total']:+.2f} transistors dB  NF {nf['model']:.2f} model "
              f"{nf['transistors']:.2f} transistors dB")
    for name, (difference, corner) in worst.items():
        print(f"error_budget: {name} differs from the signoff run by at most {difference:.2g} dB ({corner})")
    print(f"error_budget: wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
