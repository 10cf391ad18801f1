import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from results_table import CORNERS, ROWS, RUN  # noqa: E402
from rovfbb import bench, pick, rf, trim  # noqa: E402
from rovfbb.spice import SpiceError  # noqa: E402

OUT = ROOT / "doc" / "generated"
SPEC_FILES = [ROOT / "signoff" / "rovfbb.limits.toml", ROOT / "signoff" / "rovfbb.toml"]

# The benches print six significant digits, so their records are compared
# with the tables within 1 mdB.
PRINTED_TOLERANCE = 1e-3

RESULT_ROWS = ["s21", "s21_spread", "s21_untrimmed", "nf", "s11", "k", "s12", "vbs_max", "power"]
TT_ONLY = {"power"}
MODEL_ROWS = {  # row: label, format, figure in the model's log
    "iip3": ("least IIP3 over the codes, model (dBm)", ".1f", "iip3_min_dbm"),
    "model_s21": ("largest S21 error, model against transistors (dB)", ".2f", "s21_err_db"),
}
MODEL_FIGURES = {  # figure: label, format
    "code": ("trim code, model bench", ".0f"),
    "s21_model_db": ("S21 at 2.44 GHz, model (dB)", ".2f"),
    "s21_tran_db": ("S21 at 2.44 GHz, transistors (dB)", ".2f"),
    "s11_model_db": ("S11, model (dB)", ".1f"),
    "s11_tran_db": ("S11, transistors (dB)", ".1f"),
    "nf_model_db": ("NF at 2.44 GHz, model (dB)", ".2f"),
    "nf_tran_db": ("NF at 2.44 GHz, transistors (dB)", ".2f"),
}
MODEL_CODES_HEADER = ["code", "s21_model_db", "s21_tran_db", "s11_model_db", "nf_model_db", "iip3_dbm"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class TableError(Exception):
    pass


# READERS
def parse_number(text, where):
    try:
        value = float(text.strip())
    except ValueError:
        raise TableError(f"{where}: {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text.strip()!r} is not finite")
    return value


def parse_code(value, where):
    if not value.is_integer() or int(value) not in bench.CODES:
        raise TableError(f"{where}: {value:g} is not a trim code 0 to 7")
    return int(value)


def read_lines(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    return path.read_text(errors="replace").splitlines()


def read_figures(path, names):
    found = {}
    for line_number, line in enumerate(read_lines(path), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        where = f"{path}:{line_number}: {match[1]}"
        value = parse_number(match[2], where)
        if match[1] in found and found[match[1]] != value:
            raise TableError(f"{where} is printed again as {value:g}, first as {found[match[1]]:g}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_csv(path):
    rows = list(csv.reader(read_lines(path)))
    if not rows:
        raise TableError(f"{path} is empty")
    header = [cell.strip() for cell in rows[0]]
    records = []
    for line_number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{line_number}: {len(fields)} fields where the header has {len(header)}")
        records.append((line_number, dict(zip(header, (field.strip() for field in fields)))))
    return header, records


def read_values(path):
    header, records = read_csv(path)
    missing = [name for name in ("row", "where", "value") if name not in header]
    if missing:
        raise TableError(f"{path}: header has no column {', '.join(missing)}")
    values = {}
    for line_number, record in records:
        key = (record["row"], record["where"])
        where = f"{path}:{line_number}: {key[0]} at {key[1]}"
        value = parse_number(record["value"], where)
        if key in values:
            raise TableError(f"{where} is given twice")
        values[key] = value
    if not values:
        raise TableError(f"{path} has no values")
    return values


def read_model_codes(path):
    header, records = read_csv(path)
    if header != MODEL_CODES_HEADER:
        raise TableError(f"{path}: header is {','.join(header)}, not {','.join(MODEL_CODES_HEADER)}")
    table = {}
    for line_number, record in records:
        where = f"{path}:{line_number}"
        figures = {name: parse_number(text, f"{where}: {name}") for name, text in record.items()}
        code = parse_code(figures.pop("code"), f"{where}: code")
        if code in table:
            raise TableError(f"{where}: code {code} is given twice")
        table[code] = figures
    missing = [str(code) for code in bench.CODES if code not in table]
    if missing:
        raise TableError(f"{path}: no line for code {', '.join(missing)}")
    return table


def spec_limits():
    limits = {}
    for path in SPEC_FILES:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            if low is not None and high is not None:
                limits[spec["name"]] = f"{low:g} to {high:g}"
            elif low is not None:
                limits[spec["name"]] = f">= {low:g}"
            elif high is not None:
                limits[spec["name"]] = f"<= {high:g}"
            else:
                limits[spec["name"]] = "printed"
    return limits


def corner_folder(run, bench_name, corner):
    folder = pathlib.Path(run) / bench_name / corner
    if not folder.is_dir():
        raise TableError(f"no {bench_name} folder for corner {corner} ({folder})")
    return folder


# RESTRUCTUREDTEXT
def list_table(run, caption, rows, stub_columns=1):
    try:
        source = pathlib.Path(run).resolve().relative_to(ROOT)
    except ValueError:
        source = pathlib.Path(run).resolve()
    lines = [f".. Generated by tools/doc_tables.py from {source}. Do not edit.", "",
             f".. list-table:: {caption}", "   :header-rows: 1", f"   :stub-columns: {stub_columns}", ""]
    for row in rows:
        for index, cell in enumerate(row):
            mark = "*" if index == 0 else " "
            lines.append(f"   {mark} - {cell}".rstrip())
    return "\n".join(lines) + "\n"


# TRIM TABLE
def band_s21(path):
    return rf.s21_db(rf.read_network(path), bench.F0)


def trim_rows(run, corners=CORNERS, target=None, typical_code=None):
    target = trim.S21_TYP if target is None else target
    typical_code = trim.TYPICAL_CODE if typical_code is None else typical_code
    rows = []
    for corner in corners:
        folder = corner_folder(run, "sparam", corner)
        s21 = {code: band_s21(folder / f"trim_band_{code}.txt") for code in bench.CODES}
        code = pick.trim_pick(s21, target)
        row = {
            "corner": corner,
            "s21": s21,
            "code": code,
            "s21_corner": band_s21(folder / f"corner_band_{code}.txt"),
            "untrimmed": band_s21(folder / f"corner_band_{typical_code}.txt") - target,
        }
        check_sparam_log(folder / "command.log", row)
        rows.append(row)
    return rows


def check_sparam_log(path, row):
    # A table that disagrees with the bench's own record means the sweep files
    # and the trim target are from different runs, so it is refused.
    printed = read_figures(path, ["code", "s21_db", "s21_untrimmed_dev_db"])
    code = parse_code(printed["code"], f"{path}: code")
    if code != row["code"]:
        raise TableError(f"{path}: the bench picked code {code}, the sweep files give {row['code']}")
    for name, key in (("s21_db", "s21_corner"), ("s21_untrimmed_dev_db", "untrimmed")):
        if abs(printed[name] - row[key]) > PRINTED_TOLERANCE:
            raise TableError(f"{path}: {name} = {printed[name]:g}, the sweep files give {row[key]:.6g}")


def trim_table(run, corners=CORNERS, target=None, typical_code=None):
    target = trim.S21_TYP if target is None else target
    typical_code = trim.TYPICAL_CODE if typical_code is None else typical_code
    rows = [["corner", *(str(code) for code in bench.CODES), "code picked",
             "S21 at the corner (dB)", f"untrimmed, code {typical_code} (dB)"]]
    for row in trim_rows(run, corners, target, typical_code):
        cells = [f"{value:.2f}" for value in row["s21"].values()]
        cells[row["code"]] = f"**{cells[row['code']]}**"
        rows.append([row["corner"], *cells, str(row["code"]), f"{row['s21_corner']:.2f}",
                     f"{row['untrimmed']:+.2f}"])
    caption = (f"S21 at {bench.F0 / 1e9:g} GHz (dB) for each code at {bench.TRIM_TEMP:g} C, "
               f"{bench.TRIM_VDD:.2f} V and {bench.TRIM_VDD18:.2f} V, picked nearest "
               f"S21_TYP = {target:.4f} dB, then held at the corner")
    return list_table(run, caption, rows)


# TRIM RANGE LEFT AT EACH END
def trim_ends(s21, code, inner=bench.INNER_CODES):
    """Codes of the trim range left below and above the pick, and the S21 change to each end."""
    inner = list(inner)
    missing = [str(index) for index in inner if index not in s21]
    if missing:
        raise TableError(f"no S21 for code {', '.join(missing)}")
    if code not in s21:
        raise TableError(f"no S21 for the picked code {code}")
    for index in (*inner, code):
        if not math.isfinite(s21[index]):
            raise TableError(f"S21 of code {index} is not finite")
    below = [index for index in inner if index < code]
    above = [index for index in inner if index > code]
    return {"below": len(below), "above": len(above),
            "down_db": s21[below[0]] - s21[code] if below else 0.0,
            "up_db": s21[above[-1]] - s21[code] if above else 0.0}


def trim_ends_table(run, corners=CORNERS, target=None, typical_code=None):
    low, high = min(bench.INNER_CODES), max(bench.INNER_CODES)
    rows = [["corner", "code picked", "codes below", f"S21 change to code {low} (dB)",
             "codes above", f"S21 change to code {high} (dB)"]]
    for row in trim_rows(run, corners, target, typical_code):
        ends = trim_ends(row["s21"], row["code"])
        rows.append([row["corner"], str(row["code"]), str(ends["below"]), f"{ends['down_db']:+.2f}",
                     str(ends["above"]), f"{ends['up_db']:+.2f}"])
    caption = (f"Trim codes left at each end of the range (codes {low} to {high}) and the S21 change "
               f"they give from the picked code, at {bench.TRIM_TEMP:g} C, {bench.TRIM_VDD:.2f} V and "
               f"{bench.TRIM_VDD18:.2f} V")
    return list_table(run, caption, rows)


# CORNER RESULTS
def model_figures(run, corner):
    path = corner_folder(run, "model", corner) / "command.log"
    figures = read_figures(path, [*MODEL_FIGURES, *(figure for _, _, figure in MODEL_ROWS.values())])
    parse_code(figures["code"], f"{path}: code")
    return path, figures


def corner_results(run, corners=CORNERS):
    run = pathlib.Path(run)
    values = read_values(run / "values.csv")
    limits = spec_limits()

    def value(row, corner):
        if (row, corner) not in values:
            raise TableError(f"{run / 'values.csv'}: no row {row} at {corner}")
        return values[(row, corner)]

    rows = [["figure", "limit", *corners]]
    for row in RESULT_ROWS:
        label, limit, fmt = ROWS[row]
        rows.append([label, limit, *(format(value(row, corner), fmt)
                                     if row not in TT_ONLY or corner == "tt" else ""
                                     for corner in corners)])

    logs = {corner: model_figures(run, corner) for corner in corners}
    for row, (label, fmt, figure) in MODEL_ROWS.items():
        cells = []
        for corner in corners:
            path, figures = logs[corner]
            if abs(figures[figure] - value(row, corner)) > PRINTED_TOLERANCE:
                raise TableError(f"{path}: {figure} = {figures[figure]:g}, but values.csv has "
                                 f"{row} = {value(row, corner):g} at {corner}")
            cells.append(format(value(row, corner), fmt))
        rows.append([label, limits[row], *cells])
    for figure, (label, fmt) in MODEL_FIGURES.items():
        rows.append([label, "", *(format(logs[corner][1][figure], fmt) for corner in corners)])

    caption = (f"Results per corner, each die trimmed at {bench.TRIM_TEMP:g} C, {bench.TRIM_VDD:.2f} V "
               f"and {bench.TRIM_VDD18:.2f} V, with the model beside the transistors")
    return list_table(run, caption, rows)


# IIP3 AGAINST CODE
def iip3_code(run, corners=CORNERS):
    tables = {corner: read_model_codes(corner_folder(run, "model", corner) / "model_codes.csv")
              for corner in corners}
    rows = [["code", *corners]]
    for code in bench.CODES:
        rows.append([str(code), *(f"{tables[corner][code]['iip3_dbm']:.1f}" for corner in corners)])
    return list_table(run, "Model IIP3 (dBm) for each trim code", rows)


TABLES = {  # option: builder, file
    "trim": (trim_table, "trim_table.rst"),
    "trim_ends": (trim_ends_table, "trim_ends.rst"),
    "corners": (corner_results, "corner_results.rst"),
    "iip3": (iip3_code, "iip3_code.rst"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/doc_tables.py",
                                     description="Write the datasheet's tables from a signoff run folder.")
    parser.add_argument("run", nargs="?", default=str(ROOT / RUN), help="run folder (default %(default)s)")
    parser.add_argument("--only", action="append", choices=list(TABLES), help="make only this table")
    parser.add_argument("--out", default=str(OUT), help="output folder (default %(default)s)")
    args = parser.parse_args(argv)

    run = pathlib.Path(args.run)
    try:
        if not run.is_dir():
            raise TableError(f"no run folder {run}")
        texts = {TABLES[name][1]: TABLES[name][0](run) for name in args.only or TABLES}
    except (TableError, SpiceError, ValueError) as error:
        print(f"doc_tables: {error}", file=sys.stderr)
        return 1

    # Write only when every table was made, so a failure leaves the old set.
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
        print(f"doc_tables: wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
