import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import well_check  # noqa: E402
from well_check import WellError  # noqa: E402

SCHEMATIC = (CASES / "well_schematic.sp").read_text()
EXTRACTED = (CASES / "well_extracted.sp").read_text()
STAGE = "Xstage_0 IN OUT VSS VB VDD VSS"


def faults(extracted, schematic=SCHEMATIC):
    return {(leaf, port): (net, fault) for leaf, port, net, _, fault in
            well_check.check(schematic, extracted, "top")}


# KNOWN ANSWER
def test_ties_on_their_ports_pass():
    assert faults(EXTRACTED) == {("stage", "NW"): ("VDD", None), ("stage", "VSS"): ("VSS", None)}


def test_only_ports_that_reach_no_device_are_ties():
    cells = well_check.subcircuits(SCHEMATIC)
    assert well_check.ties(cells["stage"]) == ["NW", "VSS"]
    assert well_check.ties(cells["bias"]) == []


def test_tie_on_a_net_of_its_own_reaches_no_port():
    found = faults(EXTRACTED.replace(STAGE, "Xstage_0 IN OUT VSS VB stage_0/NW VSS"))
    assert found[("stage", "NW")] == ("STAGE_0/NW", "reaches no port of top")
    assert found[("stage", "VSS")] == ("VSS", None)


def test_tie_on_another_port_fails():
    found = faults(EXTRACTED.replace(STAGE, "Xstage_0 IN OUT VSS VB VDD18 VSS"))
    assert found[("stage", "NW")] == ("VDD18", "on VDD18, not VDD")


def test_swapped_ties_both_fail():
    found = faults(EXTRACTED.replace(STAGE, "Xstage_0 IN OUT VSS VB VSS VDD"))
    assert found[("stage", "NW")] == ("VSS", "on VSS, not VDD")
    assert found[("stage", "VSS")] == ("VDD", "on VDD, not VSS")


def test_schematic_on_another_port_is_followed():
    schematic = SCHEMATIC.replace("xstage IN OUT VSS VB VDD VSS", "xstage IN OUT VSS VB VDD18 VSS")
    assert faults(EXTRACTED, schematic)[("stage", "NW")] == ("VDD", "on VDD, not VDD18")


# WHAT MUST FAIL
def test_missing_top_level_fails():
    with pytest.raises(WellError, match="extraction has no subcircuit top"):
        faults(EXTRACTED.replace(".subckt top ", ".subckt other "))


def test_missing_leaf_instance_fails():
    with pytest.raises(WellError, match="0 instances of stage"):
        faults(EXTRACTED.replace("+ stage", "+ other"))


def test_two_instances_fail():
    with pytest.raises(WellError, match="2 instances of stage"):
        faults(EXTRACTED.replace(STAGE, STAGE + " stage\n" + STAGE))


def test_garbled_instance_fails():
    with pytest.raises(WellError, match="unreadable"):
        faults(EXTRACTED.replace("Xbias_0 VDD18 IN VSS bias", "Xbias_0"))


def test_other_top_ports_fail():
    with pytest.raises(WellError, match="other ports"):
        faults(EXTRACTED.replace(".subckt top IN OUT VDD VDD18 VSS VB", ".subckt top IN OUT VDD VSS VB"))


def test_tie_on_an_inner_net_of_the_schematic_fails():
    schematic = SCHEMATIC.replace("xstage IN OUT VSS VB VDD VSS", "xstage IN OUT VSS VB WELL VSS")
    with pytest.raises(WellError, match="no port of top"):
        faults(EXTRACTED, schematic)


def test_missing_layout_fails(tmp_path):
    assert well_check.main(["well_check.py", "top", str(CASES / "well_schematic.sp"), str(tmp_path)]) == 1
