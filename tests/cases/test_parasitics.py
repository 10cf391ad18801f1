import pytest

from conftest import CASES
from rovfbb import parasitics
from rovfbb.parasitics import ParasiticsError

NETLIST = (CASES / "parasitics_core.sp").read_text()
CORE = (CASES / "parasitics_core_level.sp").read_text()


def extra(netlist=NETLIST, core=CORE):
    return parasitics.core_extra(netlist, core)


def test_core_less_leaves_on_each_rf_net():
    shunt = extra()["shunt"]
    # RFIN: 12 fF in the core, 5 fF on the gate of the cs leaf
    assert shunt["RFIN"] == pytest.approx(7e-15)
    # D1: 30 + 1 fF in the core, 8 + 1 fF on the cs drain and 10 fF on the cg D1
    assert shunt["D1"] == pytest.approx(12e-15)
    # D2: 4 fF in the core, 1.5 fF on the cg drain
    assert shunt["D2"] == pytest.approx(2.5e-15)
    assert shunt["S1"] == 0.0 and shunt["RFOUT"] == 0.0


def test_capacitance_between_rf_nets_is_kept_apart():
    series = extra()["series"]
    assert series[("D2", "RFOUT")] == pytest.approx(25e-15)
    # C4's plates: 2.1 pF in the core against 2 pF in the leaf, whichever order the nets come in
    assert series[("D1", "S2")] == pytest.approx(0.1e-12)
    swapped = NETLIST.replace("C3 D1 S2 2.1p", "C3 S2 D1 2.1p")
    assert extra(swapped)["series"][("D1", "S2")] == pytest.approx(0.1e-12)


def test_devices_are_not_capacitors():
    assert ("D2", "RFOUT") in extra()["series"]
    without_device = NETLIST.replace("X1 D2 RFOUT sky130_fd_pr__cap_mim_m3_1 l=15 w=15\n", "")
    assert extra(without_device)["series"][("D2", "RFOUT")] == pytest.approx(25e-15)


def test_missing_leaf_fails():
    with pytest.raises(ParasiticsError, match="rovfbb_cg"):
        extra(NETLIST.replace(".subckt rovfbb_cg", ".subckt rovfbb_cgx"))


def test_missing_core_fails():
    with pytest.raises(ParasiticsError):
        extra(NETLIST.replace("rovfbb_core", "rovfbb_top"))


def test_garbled_value_fails():
    with pytest.raises(ParasiticsError):
        extra(NETLIST.replace("C5 D2 VSS 4e-15", "C5 D2 VSS 4x-15"))


def test_port_count_must_agree():
    with pytest.raises(ParasiticsError, match="ports"):
        extra(core=CORE.replace("xcs RFIN D1 S1 VB VDD VSS rovfbb_cs", "xcs RFIN D1 S1 VB VDD rovfbb_cs"))
