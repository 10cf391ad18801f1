import pytest

from conftest import CASES
from rovfbb import resistance
from rovfbb.resistance import EstimateError

CELLS = (CASES / "gate_resistance_cells.sp").read_text()
VALUES = {"rgate_m1": 4.5, "rdrain_m1": 0.6, "rsource_m1": 0.7, "rgate_m2": 5.3, "rdrain_m2": 1.0,
          "rsource_m2": 0.5, "rtop_c4": 0.85, "rtop_cout": 0.3}
TOP = "".join(f".param {name}={value}\n" for name, value in VALUES.items())


def lines_of(text, cell):
    body = text.split(f".subckt {cell} ")[1].split(".ends")[0]
    return {words[0]: words for words in (line.split() for line in body.splitlines()[1:]) if words}


def core(values=VALUES):
    return lines_of(resistance.with_series_resistance(CELLS, values), "rovfbb_core")


# FINGERS AND PLATES
def test_every_finger_gets_inner_gate_drain_and_source():
    lines = core()
    for name in ("X0", "X1", "X2"):
        words = lines[name]
        assert words[2] == "rgate_m1_inner"
        assert sorted([words[1], words[3]]) == ["rdrain_m1_inner", "rsource_m1_inner"]
    assert lines["X1"][1] == "rsource_m1_inner" and lines["X1"][3] == "rdrain_m1_inner"
    assert lines["Rrgate_m1"] == ["Rrgate_m1", "RFIN", "rgate_m1_inner", "4.5"]
    assert lines["Rrdrain_m1"] == ["Rrdrain_m1", "D1", "rdrain_m1_inner", "0.6"]
    assert lines["Rrsource_m1"] == ["Rrsource_m1", "S1", "rsource_m1_inner", "0.7"]


def test_each_terminal_takes_its_own_value():
    swapped = core({**VALUES, "rdrain_m1": 0.7, "rsource_m1": 0.6})
    assert swapped["Rrdrain_m1"][1:] == ["D1", "rdrain_m1_inner", "0.7"]
    assert swapped["Rrsource_m1"][1:] == ["S1", "rsource_m1_inner", "0.6"]
    assert core()["Rrgate_m2"][1:] == ["g2", "rgate_m2_inner", "5.3"]


def test_top_plates_of_c4_and_cout():
    lines = core()
    assert lines["X6"][1:3] == ["rtop_c4_inner", "S2"]
    assert lines["X7"][1:3] == ["rtop_cout_inner", "RFOUT"]
    assert lines["Rrtop_c4"][1:] == ["D1", "rtop_c4_inner", "0.85"]
    assert lines["Rrtop_cout"][1:] == ["D2", "rtop_cout_inner", "0.3"]


def test_mirror_other_plates_and_capacitors_are_left_alone():
    lines = core()
    assert lines["X5"][1:5] == ["IREF", "IREF", "xmirror_n1", "VSS"]
    assert lines["X8"][1:3] == ["g2", "VSS"]
    assert lines["C0"] == ["C0", "RFIN", "VSS", "12f"]


def test_a_leaf_gets_the_transistor_estimates_only():
    leaf = lines_of(resistance.with_series_resistance(CELLS, VALUES), "rovfbb_cs")
    assert leaf["X0"][1:4] == ["rdrain_m1_inner", "rgate_m1_inner", "rsource_m1_inner"]
    assert leaf["Rrgate_m1"][1:] == ["G", "rgate_m1_inner", "4.5"]
    assert leaf["X2"][1:3] == ["G", "S"]


# WHAT MUST FAIL
def test_netlist_without_the_device_fails():
    text = CELLS.replace("D2 g2 S2", "D9 g2 S2").replace("S2 g2 D2", "S2 g2 D9")
    with pytest.raises(EstimateError, match="no nfet on D2"):
        resistance.with_series_resistance(text, VALUES)


def test_netlist_without_any_cell_fails():
    with pytest.raises(EstimateError, match="none of the cells"):
        resistance.with_series_resistance("* empty\n.subckt other A\n.ends\n", VALUES)


def test_fingers_on_two_gate_nets_fail():
    with pytest.raises(EstimateError, match="spans 2 nets"):
        resistance.with_series_resistance(CELLS.replace("X2 D1 RFIN", "X2 D1 other"), VALUES)


def test_continuation_lines_fail():
    with pytest.raises(EstimateError, match="continuation"):
        resistance.with_series_resistance(CELLS.replace(" w=2.5 l=0.15\nX1", "\n+ w=2.5 l=0.15\nX1", 1),
                                          VALUES)


# ESTIMATES IN THE TOP LEVEL
def test_top_level_holds_every_estimate():
    text = resistance.TOP_LEVEL.read_text()
    assert set(resistance.device_estimates(text)) == set(resistance.ESTIMATES)
    pins = resistance.pin_estimates(text)
    assert set(pins) == set(resistance.PIN_NETS) and all(value > 0 for value in pins.values())


def test_estimates_are_read_with_their_units():
    assert resistance.device_estimates(TOP.replace("rgate_m2=5.3", "rgate_m2=0.5k"))["rgate_m2"] == 500.0
    pins = "\n".join(f"R{net} {net} {net}_CORE 0.{index + 1}" for index, net in enumerate(resistance.PIN_NETS))
    assert resistance.pin_estimates(pins)["D1"] == pytest.approx(0.3)


@pytest.mark.parametrize("text, message", [
    (TOP.replace(".param rtop_cout=0.3\n", ""), "no estimate for rtop_cout"),
    (TOP.replace("rgate_m2=5.3", "rgate_m2=abc"), "not a resistance"),
    (TOP + ".param rgate_m1=4\n", "twice"),
    (TOP + ".param rbody=4\n", "no estimate that the testbenches know"),
])
def test_bad_device_estimates_fail(text, message):
    with pytest.raises(EstimateError, match=message):
        resistance.device_estimates(text)


def test_missing_pin_estimate_fails():
    text = resistance.TOP_LEVEL.read_text().replace("Rd2 D2 D2_CORE", "Rd2 D2 D2_OTHER")
    with pytest.raises(EstimateError, match="D2"):
        resistance.pin_estimates(text)
