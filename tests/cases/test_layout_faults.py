import os
import shutil
import subprocess
import sys

from conftest import ROOT

FAULT = ROOT / "tests/faults/d1_single_cut.patch"
NWELL_FAULT = ROOT / "tests/faults/cg_nwell_off_port.patch"
SCHEMATIC = ROOT / "build/netlists/rovfbb_core.spice"


def build_core(folder):
    for path in ("Makefile", "layout", "tools/cut_check.py"):
        source = ROOT / path
        target = folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    return folder


def cut_check(folder):
    executable = os.environ.get("PYTHON_EXE")
    assert executable, "PYTHON_EXE is not set, so the cut check cannot run"
    subprocess.run(["make", "-s", "layout"], cwd=folder, check=True, capture_output=True, timeout=300)
    return subprocess.run([executable, "tools/cut_check.py", "build/layout/rovfbb_core.gds",
                           str(ROOT / "layout/rovfbb_core_em.toml")],
                          cwd=folder, capture_output=True, text=True, timeout=120)


def test_single_cut_in_the_drain_port_is_caught(tmp_path):
    folder = build_core(tmp_path)
    subprocess.run(["git", "apply", str(FAULT)], cwd=folder, check=True, capture_output=True)
    result = cut_check(folder)
    assert result.returncode == 1, result.stdout + result.stderr
    failed = [line for line in result.stdout.splitlines() if line.rstrip().endswith("FAIL")]
    assert len(failed) == 1 and failed[0].startswith("D1") and "via3" in failed[0], result.stdout



def test_deep_nwell_off_its_port_is_caught(tmp_path):
    folder = build_core(tmp_path)
    subprocess.run(["git", "apply", str(NWELL_FAULT)], cwd=folder, check=True, capture_output=True)
    subprocess.run(["make", "-s", "layout"], cwd=folder, check=True, capture_output=True, timeout=300)
    assert SCHEMATIC.is_file(), "make netlists writes the core's schematic"
    result = subprocess.run([sys.executable, str(ROOT / "tools/well_check.py"), "rovfbb_core", str(SCHEMATIC),
                             str(folder / "build/layout")], capture_output=True, text=True, timeout=300)
    assert result.returncode == 1, result.stdout + result.stderr
    failed = [line.split() for line in result.stdout.splitlines() if "reaches no port" in line]
    assert [words[:3] for words in failed] == [["rovfbb_cg", "NW", "ROVFBB_CG_0/NW"]], result.stdout
