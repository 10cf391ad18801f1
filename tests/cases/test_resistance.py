import pytest

from conftest import CASES
from rovfbb import resistance
from rovfbb.resistance import EstimateError

CELLS = (CASES / "gate_resistance_cells.sp").read_text()
VALUES = {"rgate_m1": 3.9, "rgate_m2": 5.2}


def lines_of(text, cell):
    body = text.split(f".subckt {cell} ")[1].split(".ends")[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip()]


# FINGERS AND THEIR RESISTORS
def test_every_finger_gets_the_inner_gate():
    core = lines_of(resistance.with_gate_resistance(CELLS, VALUES), "rovfbb_core")
    fingers = [words for words in core if words[0] in ("X0", "X1", "X2")]
    assert [words[2] for words in fingers] == ["rgate_m1_fingers"] * 3
    assert ["Rrgate_m1", "RFIN", "rgate_m1_fingers", "3.9"] in core


def test_each_device_takes_its_own_value():
    core = lines_of(resistance.with_gate_resistance(CELLS, VALUES), "rovfbb_core")
    assert ["Rrgate_m2", "g2", "rgate_m2_fingers", "5.2"] in core
    swapped = lines_of(resistance.with_gate_resistance(CELLS, {"rgate_m1": 5.2, "rgate_m2": 3.9}),
                       "rovfbb_core")
    assert ["Rrgate_m1", "RFIN", "rgate_m1_fingers", "5.2"] in swapped


def test_mirror_and_capacitors_are_left_alone():
    text = resistance.with_gate_resistance(CELLS, VALUES)
    assert "X5 IREF IREF xmirror_n1 VSS" in text
    assert "X6 D1 S2 sky130_fd_pr__cap_mim_m3_1" in text and "C0 RFIN VSS 12f" in text


def test_a_leaf_gets_the_same_estimate():
    leaf = lines_of(resistance.with_gate_resistance(CELLS, VALUES), "rovfbb_cs")
    assert [words[2] for words in leaf if words[0].startswith("X")] == ["rgate_m1_fingers"] * 2
    assert ["Rrgate_m1", "G", "rgate_m1_fingers", "3.9"] in leaf


# WHAT MUST FAIL
def test_netlist_without_the_device_fails():
    text = CELLS.replace("D2 g2 S2", "D9 g2 S2").replace("S2 g2 D2", "S2 g2 D9")
    with pytest.raises(EstimateError, match="0 gate nets"):
        resistance.with_gate_resistance(text, VALUES)


def test_netlist_without_any_cell_fails():
    with pytest.raises(EstimateError, match="none of the cells"):
        resistance.with_gate_resistance("* empty\n.subckt other A\n.ends\n", VALUES)


def test_fingers_on_two_gate_nets_fail():
    with pytest.raises(EstimateError, match="2 gate nets"):
        resistance.with_gate_resistance(CELLS.replace("X2 D1 RFIN", "X2 D1 other"), VALUES)


def test_continuation_lines_fail():
    with pytest.raises(EstimateError, match="continuation"):
        resistance.with_gate_resistance(CELLS.replace(" w=2.5 l=0.15\nX1", "\n+ w=2.5 l=0.15\nX1", 1), VALUES)


# ESTIMATES IN THE TOP LEVEL
def test_top_level_holds_every_estimate():
    text = resistance.TOP_LEVEL.read_text()
    assert set(resistance.gate_estimates(text)) == {"rgate_m1", "rgate_m2"}
    pins = resistance.pin_estimates(text)
    assert set(pins) == set(resistance.PIN_NETS) and all(value > 0 for value in pins.values())


def test_estimates_are_read_with_their_units():
    text = ".param rgate_m1=3.9\n.param rgate_m2=0.5k\n"
    assert resistance.gate_estimates(text) == {"rgate_m1": 3.9, "rgate_m2": 500.0}
    pins = "\n".join(f"R{net} {net} {net}_CORE 0.{index + 1}" for index, net in enumerate(resistance.PIN_NETS))
    assert resistance.pin_estimates(pins)["D1"] == pytest.approx(0.3)


@pytest.mark.parametrize("text, message", [
    (".param rgate_m1=3.9\n", "no estimate for rgate_m2"),
    (".param rgate_m1=3.9\n.param rgate_m2=abc\n", "not a resistance"),
    (".param rgate_m1=3.9\n.param rgate_m1=4\n.param rgate_m2=1\n", "twice"),
])
def test_bad_gate_estimates_fail(text, message):
    with pytest.raises(EstimateError, match=message):
        resistance.gate_estimates(text)


def test_missing_pin_estimate_fails():
    text = resistance.TOP_LEVEL.read_text().replace("Rd2 D2 D2_CORE", "Rd2 D2 D2_OTHER")
    with pytest.raises(EstimateError, match="D2"):
        resistance.pin_estimates(text)
