import json
import os
import subprocess

import pytest

from conftest import CASES, ROOT

TOOL = ROOT / "tools/cut_check.py"
HEAD = 'cell = "cut_test"\ncorner = "ff_cold"\n'

# Boxes around the groups of tests/cases/cut_check_layout.py
ROW = [0.2, 0.2, 2.6, 0.8]            # FIVE, and FOUR 5 um higher
STRAP_ENDS = [[0.2, 10.2, 1.8, 11.8], [12.2, 10.2, 13.8, 11.8]]
STRAP_MIDDLE = [6.9, 9.5, 7.1, 12.5]
BAR = [0.2, 15.2, 9.0, 15.8]          # PAIR, and UNEVEN 5 um higher
LEFT = [0.2, 15.2, 3.0, 15.8]
PLATE = [1.5, 26.5, 6.5, 31.5]


def python():
    # klayout lives in $PYTHON_EXE, which need not be the python running pytest
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE is not set, so the cut check cannot run"
    return executable


# TABLES
def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    return repr(item)


def entry(kind, **keys):
    return f"\n[[{kind}]]\n" + "".join(f"{key} = {value(item)}\n" for key, item in keys.items())


def branch(name, current, **keys):
    return entry("branch", name=name, current_ma=current, **keys)


def cut(name, box, clusters=1, layer="via2", **keys):
    return entry("cut", branch=name, layer=layer, box=box, clusters=clusters, **keys)


def strap(name, box, flow="x", layer="met2", **keys):
    return entry("strap", branch=name, layer=layer, box=box, flow=flow, **keys)


def shifted(box, dy):
    x1, y1, x2, y2 = box
    return [x1, y1 + dy, x2, y2 + dy]


def strap_table(current, share=1.0):
    return (HEAD + branch("STRAP", current) + "".join(cut("STRAP", box, share=share) for box in STRAP_ENDS)
            + strap("STRAP", STRAP_MIDDLE, share=share))


def uneven(current):
    return HEAD + branch("UNEVEN", current) + cut("UNEVEN", shifted(BAR, 5.0), clusters=2, share=0.5)


def five(current=2.0, *rows):
    return HEAD + branch("FIVE", current) + cut("FIVE", ROW) + "".join(rows)


# CHECKS
# Name: table, GDS in the test folder, further arguments ({folder} is the test folder).
CHECKS = {
    "five_2ma": (five(2.0), "cut_test.gds", []),
    "four_2ma": (HEAD + branch("FOUR", 2.0) + cut("FOUR", shifted(ROW, 5.0)), "cut_test.gds", []),
    "five_4ma": (five(4.0), "cut_test.gds", []),
    "strap_2p5ma": (strap_table(2.5), "cut_test.gds", []),
    "strap_3ma": (strap_table(3.0), "cut_test.gds", []),
    "strap_5ma_half": (strap_table(5.0, share=0.5), "cut_test.gds", []),
    "strap_5ma_0p6": (strap_table(5.0, share=0.6), "cut_test.gds", []),
    "strap_nothing": (strap_table(1.0) + strap("STRAP", [20.0, 9.5, 20.2, 12.5]), "cut_test.gds", []),
    "pair_half": (HEAD + branch("PAIR", 4.0) + cut("PAIR", BAR, clusters=2, share=0.5), "cut_test.gds", []),
    "pair_default": (HEAD + branch("PAIR", 4.0) + cut("PAIR", BAR, clusters=2), "cut_test.gds", []),
    "pair_full": (HEAD + branch("PAIR", 4.0) + cut("PAIR", BAR, clusters=2, share=1.0), "cut_test.gds", []),
    "pair_one_cluster": (HEAD + branch("PAIR", 1.0) + cut("PAIR", BAR, clusters=1), "cut_test.gds", []),
    "pair_left_only": (HEAD + branch("PAIR", 4.0) + cut("PAIR", LEFT, share=0.5), "cut_test.gds", []),
    "cut_nothing": (five(1.0, cut("FIVE", [20.0, 0.0, 22.0, 1.0])), "cut_test.gds", []),
    "no_rows": (HEAD + branch("FIVE", 1.0), "cut_test.gds", []),
    "plate": (HEAD + branch("TOP", 1.0) + cut("TOP", PLATE, layer="via3", share=0.0)
              + branch("BOT", 1.0) + strap("BOT", [0.0, 28.9, 8.0, 29.1], flow="y", layer="met3"),
              "cut_test.gds", []),
    "small_0p28": (HEAD + branch("FIVE", 0.28, small=True), "cut_test.gds", []),
    "small_0p30": (HEAD + branch("FIVE", 0.30, small=True), "cut_test.gds", []),
    "small_with_rows": (HEAD + branch("FIVE", 0.1, small=True) + cut("FIVE", ROW), "cut_test.gds", []),
    "missing_gds": (five(), "nothing.gds", []),
    "missing_label": (HEAD + branch("NOPE", 2.0) + cut("NOPE", ROW), "cut_test.gds", []),
    "subcell_label": (HEAD + branch("SUB", 0.1, small=True), "cut_test.gds", []),
    "label_twice": (HEAD + branch("TWICE", 0.1, small=True), "cut_test.gds", []),
    "unknown_row_key": (HEAD + branch("FIVE", 2.0) + cut("FIVE", ROW, cluster=1), "cut_test.gds", []),
    "unknown_top_key": (HEAD + "limit = 1\n" + branch("FIVE", 2.0) + cut("FIVE", ROW), "cut_test.gds", []),
    "licon_row": (five(2.0, cut("FIVE", ROW, layer="licon")), "cut_test.gds", []),
    "lef_without_limit": (five(), "cut_test.gds", ["--lef", str(CASES / "cut_check_no_via2_limit.lef")]),
    "missing_lef": (five(), "cut_test.gds", ["--lef", "{folder}/nothing.tlef"]),
    "rst": (HEAD + branch("FIVE", 2.0) + cut("FIVE", ROW, about="pad row"), "cut_test.gds",
            ["--table", "{folder}/current_density.rst"]),
}
for order in ("", "_swapped"):
    for current, tag in ((3.8, "3p8"), (4.0, "4")):
        CHECKS[f"uneven{order}_{tag}"] = (uneven(current), f"cut_test{order}.gds", [])

UNPARSABLE = ["current_ma = 2.O", 'current_ma = "2.0"', "current_ma = true"]
for index, text in enumerate(UNPARSABLE):
    CHECKS[f"unparsable_{index}"] = (five().replace("current_ma = 2.0", text), "cut_test.gds", [])

BAD_ROWS = {
    "layer": cut("FIVE", ROW, layer="via9"),
    "box": cut("FIVE", ROW[:3]),
    "share": cut("FIVE", ROW, share=1.5),
    "flow": strap("FIVE", ROW, flow="z"),
    "branch": cut("GHOST", ROW),
}
for tag, row in BAD_ROWS.items():
    CHECKS[f"bad_{tag}"] = (five(2.0, row), "cut_test.gds", [])


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    top = tmp_path_factory.mktemp("cut_check")
    subprocess.run([python(), str(CASES / "cut_check_layout.py"), str(top)], check=True, timeout=60)
    return top


@pytest.fixture(scope="session")
def results(folder):
    jobs = {}
    for name, (table, gds, extra) in CHECKS.items():
        path = folder / f"{name}.toml"
        path.write_text(table)
        jobs[name] = [str(folder / gds), str(path), *(argument.format(folder=folder) for argument in extra)]
    done = subprocess.run([python(), str(CASES / "cut_check_batch.py")], input=json.dumps(jobs),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return {name: tuple(result) for name, result in json.loads(done.stdout).items()}


# EXIT CODES OF THE PROCESS
@pytest.mark.parametrize("name, code", [("five_2ma", 0), ("four_2ma", 1), ("missing_gds", 2)])
def test_exit_code_of_a_run(folder, name, code):
    table, gds, _ = CHECKS[name]
    path = folder / f"run_{name}.toml"
    path.write_text(table)
    done = subprocess.run([python(), str(TOOL), str(folder / gds), str(path)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == code, done.stdout + done.stderr


# CUT COUNTS
def test_five_cuts_carry_2ma(results):
    code, log = results["five_2ma"]
    assert code == 0, log
    assert "needed 5 cuts" in log and "drawn 5 cuts" in log


def test_four_cuts_fail_at_2ma(results):
    code, log = results["four_2ma"]
    assert code == 1, log
    assert "drawn 4 cuts" in log and "FAIL" in log


def test_five_cuts_fail_at_twice_the_current(results):
    code, log = results["five_4ma"]
    assert code == 1, log
    assert "needed 9 cuts" in log


# STRAPS
def test_strap_of_1um_carries_2p5ma(results):
    code, log = results["strap_2p5ma"]
    assert code == 0, log
    assert "drawn 1.00 um" in log


def test_strap_of_1um_fails_at_3ma(results):
    code, log = results["strap_3ma"]
    assert code == 1, log
    assert "needed 1.07 um" in log and "drawn 1.00 um" in log


def test_strap_share_scales_the_current(results):
    assert results["strap_5ma_half"][0] == 0, results["strap_5ma_half"][1]
    assert results["strap_5ma_0p6"][0] == 1, results["strap_5ma_0p6"][1]


def test_strap_box_that_finds_nothing_fails(results):
    code, log = results["strap_nothing"]
    assert code == 1, log
    assert "no met2 of STRAP across the box" in log


# SHARED GROUPS
def test_two_groups_at_half_share_pass(results):
    code, log = results["pair_half"]
    assert code == 0, log


def test_two_groups_take_half_by_default(results):
    code, log = results["pair_default"]
    assert code == 0, log


def test_one_group_of_half_the_cuts_fails(results):
    code, log = results["five_4ma"]
    assert code == 1, log


def test_two_groups_at_full_share_fail(results):
    code, log = results["pair_full"]
    assert code == 1, log


@pytest.mark.parametrize("order", ["", "_swapped"])
def test_smaller_group_decides_in_either_order(results, order):
    code, log = results[f"uneven{order}_3p8"]
    assert code == 0, log
    code, log = results[f"uneven{order}_4"]
    assert code == 1, log
    assert "drawn 4 cuts" in log and "groups of" in log


def test_wrong_group_count_fails(results):
    code, log = results["pair_one_cluster"]
    assert code == 1, log
    assert "2 groups in the box, 1 expected" in log


def test_cut_box_that_finds_nothing_fails(results):
    code, log = results["cut_nothing"]
    assert code == 1, log
    assert "no via2 group of FIVE in the box" in log


# COMPLETENESS
def test_group_that_no_row_covers_fails_and_is_named(results):
    code, log = results["pair_left_only"]
    assert code == 1, log
    assert "via2 group at (7.300, 15.500)" in log
    assert "via2 group at (1.200, 15.500)" not in log


def test_branch_without_rows_fails(results):
    code, log = results["no_rows"]
    assert code == 1, log


def test_plate_cuts_stay_off_the_bottom_plate(results):
    code, log = results["plate"]
    assert code == 0, log
    assert "drawn 25 cuts" in log and "drawn 8.00 um" in log


# SMALL BRANCHES
def test_small_branch_below_one_via_passes(results):
    code, log = results["small_0p28"]
    assert code == 0, log
    assert "below one via cut (0.290 mA)" in log


def test_small_branch_above_one_via_fails(results):
    code, log = results["small_0p30"]
    assert code == 1, log
    assert "needs rows" in log


def test_small_branch_with_rows_is_refused(results):
    code, log = results["small_with_rows"]
    assert code == 2, log


# INPUTS THAT STOP THE CHECK
def test_missing_gds_fails(results):
    code, log = results["missing_gds"]
    assert code == 2, log
    assert "no GDS" in log


def test_missing_label_fails(results):
    code, log = results["missing_label"]
    assert code == 1, log
    assert "no label NOPE in the top cell" in log


def test_label_in_a_subcell_is_not_taken(results):
    code, log = results["subcell_label"]
    assert code == 1, log
    assert "no label SUB in the top cell" in log


def test_label_on_two_nets_fails(results):
    code, log = results["label_twice"]
    assert code == 1, log
    assert "2 different nets" in log


@pytest.mark.parametrize("name", ["unknown_row_key", "unknown_top_key"])
def test_unknown_key_fails(results, name):
    code, log = results[name]
    assert code == 2, log
    assert "unknown key" in log


@pytest.mark.parametrize("index", range(len(UNPARSABLE)))
def test_unparsable_value_fails(results, index):
    assert UNPARSABLE[index] in CHECKS[f"unparsable_{index}"][0]
    code, log = results[f"unparsable_{index}"]
    assert code == 2, log


@pytest.mark.parametrize("tag", BAD_ROWS)
def test_bad_row_fails(results, tag):
    code, log = results[f"bad_{tag}"]
    assert code == 2, log


def test_layer_without_limit_fails(results):
    code, log = results["licon_row"]
    assert code == 1, log
    assert "licon no DCCURRENTDENSITY AVERAGE" in log


def test_lef_without_the_limit_fails(results):
    code, log = results["lef_without_limit"]
    assert code == 1, log
    assert "via2 no DCCURRENTDENSITY AVERAGE" in log


def test_missing_lef_fails(results):
    code, log = results["missing_lef"]
    assert code == 2, log


# RST TABLE
def test_table_is_written(folder, results):
    code, log = results["rst"]
    assert code == 0, log
    lines = (folder / "current_density.rst").read_text().splitlines()
    assert lines[0].startswith(".. Generated by tools/cut_check.py from ")
    assert lines[0].endswith(". Do not edit.")
    assert lines[2].startswith(".. list-table::")
    assert ("   * - FIVE\n     - pad row\n     - via2\n     - 2.000\n     - 5 cuts\n     - 5 cuts\n"
            "     - 2.400\n     - pass") in "\n".join(lines)
