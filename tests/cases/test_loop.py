import shutil

import numpy as np
import pytest

from conftest import CASES, deck, garble
from rovfbb import bench, loop, spice
from rovfbb.loop import NetlistError

SENSE = """* cells
.subckt rovfbb_mirror IREF VG1 VG2 VSS
X0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
.ends rovfbb_mirror
.subckt rovfbb_sense VG D1 X VB VDD18 VSS LOOP PD ISENSE
XMs1 X VG SM VB sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.5
XMA1 dn X tail VDD18 sky130_fd_pr__pfet_01v8 l=1 w=80 nf=16
XMA2 OUT REF tail VDD18
+ sky130_fd_pr__pfet_01v8 l=1 w=80 nf=16
XMXO X ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends rovfbb_sense
"""


def cell_lines(text):
    body = text.split(".subckt rovfbb_sense ")[1].split(".ends")[0]
    lines = body.splitlines()
    return lines[0].split(), {line.split()[0]: line.split() for line in lines[1:] if line.split()}


# KNOWN ANSWER
def test_only_the_named_gate_moves_to_a_new_last_port():
    ports, devices = cell_lines(loop.open_gate(SENSE))
    assert ports == ["VG", "D1", "X", "VB", "VDD18", "VSS", "LOOP", "PD", "ISENSE", "X_OPEN"]
    assert devices["XMA1"][1:5] == ["dn", "X_OPEN", "tail", "VDD18"]
    assert devices["XMs1"][1] == "X"
    assert devices["XMXO"][1] == "X"
    assert devices["XMA2"][1:6] == ["OUT", "REF", "tail", "VDD18", "sky130_fd_pr__pfet_01v8"]


def test_other_cells_are_left_alone():
    assert ".subckt rovfbb_mirror IREF VG1 VG2 VSS\nX0 IREF IREF VSS VSS" in loop.open_gate(SENSE)


# WHAT MUST FAIL
def test_netlist_without_the_gate_fails():
    with pytest.raises(NetlistError, match="0 instances named XMA1"):
        loop.open_gate(SENSE.replace("XMA1 ", "XMA9 "))


def test_gate_on_another_net_fails():
    with pytest.raises(NetlistError, match="not on X"):
        loop.open_gate(SENSE.replace("XMA1 dn X tail", "XMA1 dn REF tail"))


def test_netlist_without_the_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit rovfbb_sense"):
        loop.open_gate(SENSE.replace("rovfbb_sense", "rovfbb_other"))


def test_taken_net_name_fails():
    with pytest.raises(NetlistError, match="already has a net X_OPEN"):
        loop.open_gate(SENSE.replace("dn X tail", "dn X tail X_OPEN", 1).replace("XMXO X ENB", "XMXO X_OPEN ENB"))


# MARGIN
def test_two_pole_loop_reads_its_margin():
    # 1000 at DC, poles at 1 kHz and 10 MHz: crossover at 0.995 MHz, 84.4 degrees.
    frequency = np.logspace(1, 9, 801)
    s = 1j * frequency
    gain = 1000 / ((1 + s / 1e3) * (1 + s / 1e7))
    pm, crossover, dc_db = loop.margin(frequency, gain)
    assert crossover == pytest.approx(0.995e6, rel=0.01)
    assert pm == pytest.approx(84.4, abs=0.3)
    assert dc_db == pytest.approx(60, abs=0.01)


def test_loop_without_crossover_fails():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(ValueError, match="does not cross 1"):
        loop.margin(frequency, 0.6 / (1 + 1j * frequency / 1e3))


# TOP LEVEL
def test_top_level_feeds_the_open_gate():
    text = "xcore A B rovfbb_core\n" + loop.SENSOR_LINE + "\nCw A VSS 1f\n"
    opened = loop.open_top_level(text)
    assert "xsense IREF D1 X VB VDD18 VSS LOOP PD ISENSE X_OPEN rovfbb_sense" in opened
    assert "Vinject X_OPEN X dc 0 ac 0" in opened
    assert "Iinject VSS X dc 0 ac 0" in opened
    assert loop.SENSOR_LINE + "\n" not in opened


def test_ports_stay_as_quiet_terminations():
    assert "portnum 1 z0 50" in loop.PORTS and "portnum 2 z0 50" in loop.PORTS
    assert loop.PORTS.count(" ac 0 ") == 2
    loop.check_quiet([loop.PORTS])


def test_top_level_without_the_sensor_fails():
    with pytest.raises(NetlistError):
        loop.open_top_level("xcore A B rovfbb_core\n")
    with pytest.raises(NetlistError):
        loop.open_top_level((loop.SENSOR_LINE + "\n") * 2)


# KNOWN LOOP
def known_values():
    line = next(line for line in (CASES / "loop_known.sp").read_text().splitlines()
                if line.startswith(".param"))
    return {key: spice.spice_number(value) for key, value in
            (word.split("=") for word in line.split()[1:])}


def known_gain(frequency):
    values = known_values()
    s = 2j * np.pi * frequency
    amplifier = values["gm"] * values["ro"] / (1 + s * values["ro"] * values["co"])
    gate = values["rg"] / (1 + s * values["rg"] * values["cg"])
    return amplifier * gate / (gate + values["rr"])


def known_deck():
    return deck("loop_known.sp", "\n".join(loop.control_lines("x", "g")),
                "\n".join(loop.break_lines("x", "g", "0")))


def measure(text, folder):
    loop.check_quiet([text])
    spice.run(text, folder, "known", timeout=60)
    return loop.read_gain(folder)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    return folder, measure(known_deck(), folder)


def test_known_loop_reads_its_margin(known):
    _, (frequency, gain) = known
    pm, crossover, dc_db = loop.margin(frequency, gain)
    assert pm == pytest.approx(65.65, abs=0.3)
    assert crossover == pytest.approx(0.7242e6, rel=0.01)
    assert dc_db == pytest.approx(53.98, abs=0.05)


def test_known_loop_follows_its_formula(known):
    _, (frequency, gain) = known
    assert np.allclose(gain, known_gain(frequency), rtol=1e-3, atol=0)


def test_injections_combine_into_the_loaded_gain():
    # A = 10 behind a return impedance four times the load's: Tv = 14, Ti = 2.75, T = 2
    assert loop.combine(14.0, 2.75) == pytest.approx(2.0)


# KNOWN LOOP, WHAT MUST FAIL
def test_known_loop_with_its_port_on_is_refused(tmp_path):
    text = known_deck().replace("Vport p 0 dc 0 ac 0", "Vport p 0 dc 0 ac 1")
    with pytest.raises(NetlistError, match="Vport has an AC magnitude of 1"):
        measure(text, tmp_path)


def test_other_ac_sources_are_refused():
    with pytest.raises(NetlistError, match="Vp1 has an AC magnitude of 1"):
        loop.check_quiet([bench.PORTS])
    with pytest.raises(NetlistError, match="Vq has an AC magnitude of 1"):
        loop.check_quiet(["Vq a 0 dc 0 ac"])
    with pytest.raises(NetlistError, match="Iq has an AC magnitude set by a parameter"):
        loop.check_quiet(["* bias", "Iq a 0\n+ ac {level}"])
    loop.check_quiet(["Vp1 port1 0 dc 0 ac 0 portnum 1 z0 50", "Vinject g x dc 0 ac 1",
                      "Iinject 0 x ac 1", ".control\nalter @vp1[acmag] = 1\n.endc",
                      "Vdd vdd 0 1.8"])


def test_missing_injection_run_fails(known, tmp_path):
    folder, _ = known
    shutil.copy(folder / loop.VOLTAGE_FILE, tmp_path)
    with pytest.raises(spice.SpiceError, match="missing"):
        loop.read_gain(tmp_path)


def test_garbled_injection_run_fails(known, tmp_path):
    folder, _ = known
    shutil.copy(folder / loop.VOLTAGE_FILE, tmp_path)
    garble(folder / loop.CURRENT_FILE, tmp_path / loop.CURRENT_FILE)
    with pytest.raises(spice.SpiceError, match="non-numeric"):
        loop.read_gain(tmp_path)


def test_injection_runs_on_different_sweeps_fail(known, tmp_path):
    folder, _ = known
    shutil.copy(folder / loop.VOLTAGE_FILE, tmp_path)
    lines = (folder / loop.CURRENT_FILE).read_text().splitlines(keepends=True)
    (tmp_path / loop.CURRENT_FILE).write_text("".join(lines[:1] + lines[2:]))
    with pytest.raises(spice.SpiceError, match="different frequencies"):
        loop.read_gain(tmp_path)
