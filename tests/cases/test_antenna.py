import os
import pathlib
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import antenna_check  # noqa: E402

FINISHED = "Running antenna checks.\nantennacheck finished.\n"


def draw(folder, plate):
    rcfile = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                    str(CASES / "antenna_gate_plate.tcl")], cwd=folder, stdin=subprocess.DEVNULL,
                   env={**os.environ, "PLATE": "1" if plate else "0"}, capture_output=True,
                   timeout=120, check=True)
    assert (folder / "gate_plate.mag").is_file()


# LOG READING
def test_clean_log_lists_nothing():
    assert antenna_check.verdict(FINISHED + "antenna errors = 0\n") == []


def test_each_violation_is_listed():
    log = (FINISHED + "antenna errors = 2\n"
           "Feedback #1: Antenna error at plane metal1\nFeedback #2: Antenna error at plane metal2\n")
    assert antenna_check.verdict(log) == ["Antenna error at plane metal1",
                                          "Antenna error at plane metal2"]


def test_unfinished_check_fails():
    with pytest.raises(antenna_check.AntennaError):
        antenna_check.verdict("Running antenna checks.\nantenna errors = 0\n")


def test_missing_count_fails():
    with pytest.raises(antenna_check.AntennaError):
        antenna_check.verdict(FINISHED)


def test_count_that_disagrees_with_the_list_fails():
    with pytest.raises(antenna_check.AntennaError):
        antenna_check.verdict(FINISHED + "antenna errors = 3\nFeedback #1: Antenna error at plane metal1\n")


# MAGIC RUNS
def test_gate_plate_fails(tmp_path):
    draw(tmp_path, plate=True)
    assert antenna_check.main(["antenna_check.py", "gate_plate", str(tmp_path)]) == 1
    assert antenna_check.verdict((tmp_path / "gate_plate.antenna.log").read_text())


def test_gate_without_plate_passes(tmp_path):
    draw(tmp_path, plate=False)
    assert antenna_check.main(["antenna_check.py", "gate_plate", str(tmp_path)]) == 0


def test_missing_cell_fails(tmp_path):
    assert antenna_check.main(["antenna_check.py", "gate_plate", str(tmp_path)]) == 1
