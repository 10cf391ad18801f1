import csv
import pathlib
import sys
import tomllib

RUN = pathlib.Path("build/signoff/rovfbb/spec")
README = pathlib.Path("README.md")
BEGIN, END = "<!-- results: tools/results_table.py -->", "<!-- end of results -->"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold", "tt_rc_high", "tt_rc_low", "ss_rc_low", "ff_rc_high"]
ROWS = {  # row: label, limit, format
    "s21": ("S21 at 2.44 GHz, after trim (dB)", ">= 8", ".2f"),
    "s21_spread": ("S21 less typical, after trim (dB)", "-1 to 1", "+.2f"),
    "s21_untrimmed": ("S21 less typical, untrimmed (dB)", "printed", "+.2f"),
    "nf": ("NF at 2.44 GHz (dB)", "<= 4.5", ".2f"),
    "s11": ("S11, 2.40 to 2.48 GHz (dB)", "<= -7", ".1f"),
    "k": ("Rollett K, 0.1 to 10 GHz, all codes", "> 1", ".2f"),
    "s12": ("S12, 0.1 to 10 GHz, all codes (dB)", "<= -20", ".1f"),
    "vbs_max": ("VB at code 7 (V)", "<= 0.4", ".3f"),
    "trim_step": ("largest step, codes 0 to 6 (dB)", "<= 0.5", ".2f"),
    "power": ("power at tt (mW)", "<= 5", ".2f"),
    "power_budget": ("power at tt against the budget (mW)", "<= 2.5", ".2f"),
    "nf_stretch": ("NF at tt, stretch (dB)", "<= 3.5", ".2f"),
    "s21_half_volt": ("S21 at 0.50 V, stretch (dB)", ">= 8", ".2f"),
    "s21_typ_check": ("S21 at tt less S21_TYP (dB)", "-0.05 to 0.05", "+.3f"),
    "ic_code0": ("M1 inversion coefficient, code 0", ">= 2", ".2f"),
    "ladder_monotonic": ("VB monotonic in code (1 = yes)", "1", ".0f"),
    "ladder_current": ("ladder current (uA)", "printed", ".1f"),
    "body_current": ("body current at 70 C, picked code (uA)", "printed", ".1e"),
    "body_current_code7": ("body current at 70 C, code 7 (uA)", "printed", ".3f"),
    "gate_bias": ("RF gate bias (V)", "printed", ".3f"),
    "gate_settle": ("gate bias settling, 10 pF DC block (us)", "<= 5", ".2f"),
    "gate_settle_bound": ("gate bias settling, 11 pF DC block (us)", "<= 5", ".2f"),
    "iip3": ("IIP3, least over the codes, model (dBm)", ">= -13", ".1f"),
    "model_s21": ("model S21 error, largest over the codes (dB)", "<= 0.75", ".3f"),
    "dc_current": ("largest branch current over its design current", "<= 1", ".3f"),
}
SUMMARY = ["ratio_cs", "ratio_cg", "vb7_mismatch", "trim_mismatch", "s21_mismatch_corners",
           "s21_spread_crossings", "nf_crossings", "coil_srf"]


def per_corner(values):
    head = "| figure | limit | " + " | ".join(CORNERS) + " |"
    lines = [head, "|" + "---|" * (len(CORNERS) + 2)]
    for row, (label, limit, fmt) in ROWS.items():
        cells = []
        for corner in CORNERS:
            hits = [v for r, where, v in values if r == row and where.split(" vdd=")[0] == corner]
            cells.append(format(float(hits[0]), fmt) if hits else "")
        if any(cells):
            lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    return lines


def summary(table):
    by_about = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split(" | ")]
        by_about[cells[0]] = cells
    lines = ["| row | limit | worst | where | status |", "|---|---|---|---|---|"]
    for row in SUMMARY:
        about = ABOUT[row]
        cells = by_about.get(about)
        if cells is None:
            sys.exit(f"results_table: no row '{about}' in {table}")
        lines.append(f"| {row} | {cells[1]} | {cells[2]} {cells[3]} | {cells[4]} | {cells[7]} |")
    return lines


ABOUT = {}


def main():
    for path in ("signoff/rovfbb.limits.toml", "signoff/rovfbb.toml"):
        for spec in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            ABOUT[spec["name"]] = spec["about"].replace("|", "\\|")
    with open(RUN / "values.csv") as handle:
        values = [(r["row"], r["where"], r["value"]) for r in csv.DictReader(handle)]
    if not values:
        sys.exit(f"results_table: {RUN / 'values.csv'} is empty")
    block = [BEGIN, ""] + per_corner(values) + [""] + summary(RUN / "table.md") + ["", END]
    text = README.read_text()
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    README.write_text(text[:start] + "\n".join(block) + text[stop:])


if __name__ == "__main__":
    main()
