import math

import numpy as np
import pytest

from conftest import cut_mid_row, half_rows, simulate
from rovfbb import two_tone
from rovfbb.spice import SpiceError

# CUBIC STAND-IN
# y = a1 x + a3 x^3 with x = A (cos w1 t + cos w2 t) gives IM3 of 3/4 |a3| A^3,
# which meets a1 A at A^2 = 4/3 a1/|a3|.
A1, A3 = 4.0, -2.0
CUBIC_IIP3_DBM = 10 * math.log10(4 / 3 * A1 / abs(A3) / (8 * 50) / 1e-3)     # 8.239 dBm


def cubic_output(level_dbm, a1=A1, a3=A3, start=37e-9):
    amplitude = two_tone.emf_amplitude(level_dbm)
    time = start + two_tone.STEP * np.arange(round(two_tone.WINDOW / two_tone.STEP) + 1)
    x = amplitude * (np.cos(2 * np.pi * two_tone.F1 * time) + np.cos(2 * np.pi * two_tone.F2 * time))
    return time, a1 * x + a3 * x ** 3


def cubic_readings(levels, **kwargs):
    return {level: two_tone.level_reading(two_tone.tone_powers(*cubic_output(level, **kwargs)))
            for level in levels}


# LEVELS
def test_level_is_available_power_of_one_tone():
    # 0 dBm available from 50 ohm is an EMF of sqrt(8 * 50 * 1 mW) = 0.6325 V.
    assert two_tone.emf_amplitude(0) == pytest.approx(0.632456, rel=1e-5)
    assert two_tone.available_dbm(two_tone.emf_amplitude(-37.5)) == pytest.approx(-37.5)
    assert two_tone.delivered_dbm(0.316228) == pytest.approx(0.0, abs=1e-4)


def test_stimulus_has_two_equal_tones_in_series():
    lines = two_tone.stimulus(-40).splitlines()
    amplitude = f"{two_tone.emf_amplitude(-40):.9g}"
    assert lines[0] == f"Vtone1 tone1 0 dc 0 sin(0 {amplitude} 2.435e+09)"
    assert lines[1] == f"Vtone2 tone2 tone1 dc 0 sin(0 {amplitude} 2.445e+09)"
    assert lines[2:] == ["Rsource tone2 port1 50", "Rload port2 0 50"]


def test_window_holds_whole_cycles_of_every_tone():
    for frequency in (two_tone.F1, two_tone.F2, two_tone.IM3_LOW, two_tone.IM3_HIGH):
        cycles = frequency * two_tone.WINDOW
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert (two_tone.IM3_LOW, two_tone.IM3_HIGH) == pytest.approx((2.425e9, 2.455e9))


# TONE AMPLITUDE
def test_tone_amplitude_of_a_known_sum():
    time = 1e-9 + two_tone.STEP * np.arange(100000)
    values = (0.3 * np.sin(2 * np.pi * two_tone.F1 * time + 0.4)
              + 0.002 * np.cos(2 * np.pi * two_tone.IM3_HIGH * time) + 0.05)
    window, step = two_tone.coherent_window(time, values)
    assert two_tone.tone_amplitude(window, step, two_tone.F1) == pytest.approx(0.3, rel=1e-9)
    assert two_tone.tone_amplitude(window, step, two_tone.IM3_HIGH) == pytest.approx(0.002, rel=1e-7)
    assert two_tone.tone_amplitude(window, step, two_tone.F2) < 1e-12


def test_window_of_partial_cycles_is_refused():
    time = two_tone.STEP * np.arange(100501)
    values = np.cos(2 * np.pi * two_tone.F1 * time)
    window, step = two_tone.coherent_window(time, values, 201e-9)
    with pytest.raises(ValueError, match="whole number"):
        two_tone.tone_amplitude(window, step, two_tone.F1)


def test_window_of_partial_steps_is_refused():
    time = two_tone.STEP * np.arange(100001)
    with pytest.raises(ValueError, match="whole number"):
        two_tone.coherent_window(time, np.ones_like(time), 199.9993e-9)


def test_uneven_time_is_refused():
    time = two_tone.STEP * np.arange(100001)
    time[5000] += 0.3 * two_tone.STEP
    with pytest.raises(ValueError, match="uniform"):
        two_tone.coherent_window(time, np.ones_like(time))


def test_output_short_of_the_window_is_refused():
    time = two_tone.STEP * np.arange(50001)
    with pytest.raises(ValueError, match="short"):
        two_tone.coherent_window(time, np.ones_like(time))


# IIP3 AND SLOPES
def test_iip3_extrapolation_known_answer():
    # IM3 60 dB under the fundamental at -40 dBm puts IIP3 30 dB higher.
    assert two_tone.iip3_dbm(-40, -20, -80) == pytest.approx(-10)
    assert two_tone.intercept([-40, -30], [-20, -10], [-80, -52]) == pytest.approx(-9.5)


def test_slope_known_answer():
    assert two_tone.slope([-50, -45, -40], [-110, -95, -80]) == pytest.approx(3.0)
    assert two_tone.slope([-40, -50, -45], [-39, -49, -44]) == pytest.approx(1.0)


@pytest.mark.parametrize("levels, powers", [([-40], [-80]), ([-40, -40], [-80, -79]),
                                            ([-40, -35], [-80, float("nan")]),
                                            ([-40, -35], [-80])])
def test_slope_without_two_good_levels_fails(levels, powers):
    with pytest.raises(ValueError):
        two_tone.slope(levels, powers)


@pytest.mark.parametrize("a3", [A3, -A3])
def test_cubic_iip3_and_slopes(a3):
    readings = cubic_readings(two_tone.LEVELS, a3=a3)
    floor = cubic_readings([two_tone.FLOOR_LEVEL], a3=a3)[two_tone.FLOOR_LEVEL]
    figures, problems = two_tone.reduce_code(readings, floor)
    assert figures["iip3"] == pytest.approx(CUBIC_IIP3_DBM, abs=0.02)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["fund_slope"] == pytest.approx(1.0, abs=0.01)
    assert figures["floor_margin"] == pytest.approx(60.0, abs=0.1)
    assert problems == []


@pytest.mark.parametrize("order", [1, -1])
def test_weaker_fundamental_and_stronger_im3_in_both_orders(order):
    fund = [-20.0, -20.5][::order]
    im3 = [-81.0, -80.0][::order]
    powers = {two_tone.F1: fund[0], two_tone.F2: fund[1],
              two_tone.IM3_LOW: im3[0], two_tone.IM3_HIGH: im3[1]}
    assert two_tone.level_reading(powers) == {"fund_dbm": -20.5, "im3_dbm": -80.0}


@pytest.mark.parametrize("order", [1, -1])
def test_floor_margin_from_the_lowest_level_in_both_orders(order):
    levels = [-50.0, -40.0][::order]
    readings = {level: {"fund_dbm": level + 10, "im3_dbm": 3 * level + 50} for level in levels}
    figures, problems = two_tone.reduce_code(readings, {"fund_dbm": -60, "im3_dbm": -105})
    assert figures["floor_margin"] == pytest.approx(5.0)
    assert figures["iip3"] == pytest.approx(-20.0)
    assert len(problems) == 1 and "floor" in problems[0]


def test_compressed_fundamental_is_flagged():
    # The cubic's IM3 keeps its slope of 3, while its fundamental compresses near IIP3.
    readings = cubic_readings([-5.0, 0.0, 5.0])
    floor = cubic_readings([-25.0])[-25.0]
    _, problems = two_tone.reduce_code(readings, floor)
    assert len(problems) == 1 and "fundamental slope" in problems[0]


def test_im3_slope_off_three_is_flagged():
    readings = {level: {"fund_dbm": level + 10, "im3_dbm": 2 * level} for level in (-50.0, -40.0)}
    _, problems = two_tone.reduce_code(readings, {"fund_dbm": -60, "im3_dbm": -200})
    assert len(problems) == 1 and "IM3 slope" in problems[0]


# NGSPICE OUTPUT
@pytest.fixture(scope="module")
def cubic_runs(tmp_path_factory):
    top = tmp_path_factory.mktemp("two_tone")
    runs = {}
    for level in (-45.0, -35.0):
        name = two_tone.run_name(0, level)
        folder = simulate(top / name, "two_tone_cubic.sp", two_tone.control_lines("out.txt"),
                          name, extra=two_tone.stimulus(level))
        runs[level] = folder / "out.txt"
    return runs


def test_cubic_through_ngspice(cubic_runs):
    readings = {level: two_tone.level_reading(two_tone.read_output(path))
                for level, path in cubic_runs.items()}
    levels = sorted(readings)
    fund = [readings[level]["fund_dbm"] for level in levels]
    im3 = [readings[level]["im3_dbm"] for level in levels]
    assert two_tone.intercept(levels, fund, im3) == pytest.approx(CUBIC_IIP3_DBM, abs=0.05)
    assert two_tone.slope(levels, im3) == pytest.approx(3.0, abs=0.01)
    # Port 1 is open, so the fundamental is a1 times the EMF: 12.04 dB plus 6.02 dB above the level.
    assert fund[0] == pytest.approx(-45 + 20 * math.log10(2 * A1), abs=0.01)


def test_truncated_output_fails(cubic_runs, tmp_path):
    with pytest.raises(SpiceError):
        two_tone.read_output(cut_mid_row(cubic_runs[-45.0], tmp_path / "cut.txt"))


def test_garbled_output_fails(cubic_runs, tmp_path):
    lines = cubic_runs[-45.0].read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e-", "x-", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(lines))
    with pytest.raises(SpiceError, match="non-numeric"):
        two_tone.read_output(garbled)


def test_output_of_half_a_window_fails(cubic_runs, tmp_path):
    with pytest.raises(ValueError, match="short"):
        two_tone.read_output(half_rows(cubic_runs[-45.0], tmp_path / "half.txt"))


def test_missing_output_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        two_tone.read_output(tmp_path / "none.txt")


# THE COMMAND
class BrokenCorner:
    temp, vdd, vdd18 = 27.0, 0.6, 1.8

    def __init__(self, folder):
        self.folder = folder

    def deck(self, title, temp, vdd, vdd18, code, body):
        return f"* {title}\nxdut port1 port2 nokit_lna\n{body}\n.end\n"


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(two_tone, "Corner", lambda: BrokenCorner(tmp_path))
    assert two_tone.main([]) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / two_tone.TABLE).exists()


def test_missing_environment_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as exit_:
        two_tone.main([])
    assert exit_.value.code not in (0, None)


# AGAINST THE MODEL
def write_corner(run, corner, code0, typical, slopes=(3.007, 0.9973)):
    bench = run / "two_tone" / corner
    bench.mkdir(parents=True)
    lines = []
    for label, value in (("code0", code0), ("typ", typical)):
        lines += [f"iip3_{label}_dbm = {value}", f"im3_slope_{label} = {slopes[0]}",
                  f"fund_slope_{label} = {slopes[1]}"]
    (bench / "command.log").write_text("\n".join(lines) + "\n")


def write_model(run, corner, iip3_by_code):
    folder = run / "model" / corner
    folder.mkdir(parents=True)
    rows = ["code,s21_model_db,s21_tran_db,s11_model_db,nf_model_db,iip3_dbm"]
    rows += [f"{code},13,13,-17,2,{value}" for code, value in iip3_by_code.items()]
    (folder / "model_codes.csv").write_text("\n".join(rows) + "\n")


def model_codes(code0, typical):
    values = {code: code0 + 0.1 * code for code in range(8)}
    values[two_tone.trim.TYPICAL_CODE] = typical
    values[0] = code0
    return values


def test_agreement_known_answer(tmp_path):
    write_corner(tmp_path, "tt", -9.11, -8.90)
    write_model(tmp_path, "tt", model_codes(-9.26, -9.05))
    rows = two_tone.agreement(tmp_path / "two_tone", tmp_path / "model", ["tt"])
    assert [(row["code"], row["difference"]) for row in rows] == [
        (0, pytest.approx(-0.15)), (two_tone.trim.TYPICAL_CODE, pytest.approx(-0.15))]
    assert rows[0]["im3_slope"] == 3.007 and rows[1]["fund_slope"] == 0.9973
    assert two_tone.disagreements(rows) == []


@pytest.mark.parametrize("model_less", [1.2, -1.2])
def test_disagreement_either_side_fails(tmp_path, model_less):
    write_corner(tmp_path, "tt", -9.0, -9.0)
    write_corner(tmp_path, "ff_cold", -9.0, -9.0)
    write_model(tmp_path, "tt", model_codes(-9.5, -9.5))
    write_model(tmp_path, "ff_cold", model_codes(-9.0 + model_less, -9.0))
    rows = two_tone.agreement(tmp_path / "two_tone", tmp_path / "model", ["tt", "ff_cold"])
    problems = two_tone.disagreements(rows)
    assert len(problems) == 1 and problems[0].startswith("ff_cold, code 0")


def test_compressed_run_fails_the_comparison(tmp_path):
    write_corner(tmp_path, "tt", -9.0, -9.0, slopes=(3.0, 0.93))
    write_model(tmp_path, "tt", model_codes(-9.0, -9.0))
    rows = two_tone.agreement(tmp_path / "two_tone", tmp_path / "model", ["tt"])
    assert any("fundamental slope" in problem for problem in two_tone.disagreements(rows))


def test_compare_writes_the_table(tmp_path):
    write_corner(tmp_path, "ss_hot", -8.50, -8.30)
    write_model(tmp_path, "ss_hot", model_codes(-8.49, -8.40))
    table = tmp_path / "two_tone.rst"
    assert two_tone.compare(tmp_path / "two_tone", tmp_path / "model", ["ss_hot"], table) == 0
    text = table.read_text()
    assert text.startswith(".. Generated by python3 -m rovfbb.two_tone --compare")
    assert "     - +0.01" in text and "     - -0.10" in text


@pytest.mark.parametrize("damage", ["no_log", "nan", "no_code", "garbled_csv"])
def test_compare_with_damaged_runs_fails(tmp_path, damage):
    write_corner(tmp_path, "tt", -9.0, -9.0)
    write_model(tmp_path, "tt", model_codes(-9.0, -9.0))
    log = tmp_path / "two_tone" / "tt" / "command.log"
    codes = tmp_path / "model" / "tt" / "model_codes.csv"
    if damage == "no_log":
        log.unlink()
    elif damage == "nan":
        log.write_text(log.read_text().replace("iip3_code0_dbm = -9.0", "iip3_code0_dbm = nan"))
    elif damage == "no_code":
        codes.write_text("".join(line for line in codes.read_text().splitlines(keepends=True)
                                 if not line.startswith("0,")))
    else:
        codes.write_text(codes.read_text().replace(",-9.0\n", ",-9.O\n", 1))
    table = tmp_path / "two_tone.rst"
    assert two_tone.compare(tmp_path / "two_tone", tmp_path / "model", ["tt"], table) == 1
    assert not table.exists()
