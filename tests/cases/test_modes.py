import numpy as np
import pytest

from rovfbb import bench

TB = "Vdd vdd 0 {vdd}\nVdd18 vdd18 0 {vdd18}\nBref vdd18 iref I=1m\n"


# MODE PINS
def test_mode_pins():
    assert bench.mode_params("code") == ".param loop=0 pd=0"
    assert bench.mode_params("loop") == ".param loop=1 pd=0"
    assert bench.mode_params("standby") == ".param loop=0 pd=1"
    assert bench.mode_params("loop", waking=True) == ".param loop=1 pd=1 pd_after=0"
    with pytest.raises(ValueError):
        bench.mode_params("nokit")
    with pytest.raises(ValueError):
        bench.mode_params("standby", waking=True)


# LOOP STOPS
def test_margins_to_each_stop():
    points = {"settled": {"vb": 0.15}, "top": {"vb": 0.27}, "bottom": {"vb": 0.02}}
    top, bottom = bench.loop_margins(points)
    assert top == pytest.approx(120.0)
    assert bottom == pytest.approx(130.0)


def test_vb_outside_its_stops_fails():
    with pytest.raises(ValueError):
        bench.loop_margins({"settled": {"vb": 0.30}, "top": {"vb": 0.27}, "bottom": {"vb": 0.02}})
    with pytest.raises(ValueError):
        bench.loop_margins({"settled": {"vb": 0.15}, "top": {"vb": 0.02}, "bottom": {"vb": 0.27}})


# START-UP
def test_rails_ramp_in_order():
    text = bench.ramped_testbench(TB, "vdd18_first")
    assert "Vdd18 vdd18 0 pwl(0 0 0 0 1e-07 {vdd18})" in text
    assert "Vdd vdd 0 pwl(0 0 1e-06 0 1.1e-06 {vdd})" in text
    text = bench.ramped_testbench(TB, "vdd_first")
    assert "Vdd vdd 0 pwl(0 0 0 0 1e-07 {vdd})" in text
    assert "Vdd18 vdd18 0 pwl(0 0 1e-06 0 1.1e-06 {vdd18})" in text


def test_testbench_without_a_rail_fails():
    with pytest.raises(ValueError):
        bench.ramped_testbench("Vdd vdd 0 {vdd}\n", "vdd_first")
    with pytest.raises(ValueError):
        bench.ramped_testbench(TB, "sideways")


def test_startup_takes_the_worst_run():
    first = {"vb_peak": 0.20, "vb_end": 0.150, "x_end": 0.585, "ref_end": 0.580}
    second = {"vb_peak": 0.31, "vb_end": 0.147, "x_end": 0.578, "ref_end": 0.580}
    for runs in ({"a": first, "b": second}, {"a": second, "b": first}):
        figures = bench.startup_figures(runs, 0.150)
        assert figures["vb_peak_v"] == pytest.approx(0.31)
        assert figures["x_err_mv"] == pytest.approx(5.0)
        assert figures["vb_err_pct"] == pytest.approx(2.0)


def test_startup_without_runs_fails():
    with pytest.raises(ValueError):
        bench.startup_figures({}, 0.15)
    with pytest.raises(ValueError):
        bench.startup_figures({"a": {"vb_peak": 0, "vb_end": 0, "x_end": 0, "ref_end": 0}}, 0.0)


# WAKE-UP
def test_wake_time_of_an_exponential():
    # 1 - exp(-t / tau) enters 2 % at tau ln 50 after the step
    tau = 0.6e-6
    time = np.linspace(0, 10e-6, 20001)
    current = np.where(time < bench.PD_FALL, 0.0, 1.7e-3 * (1 - np.exp(-(time - bench.PD_FALL) / tau)))
    assert bench.wake_time_us(time, current) == pytest.approx(0.6 * np.log(50), abs=0.002)


def test_wake_time_counts_a_late_excursion():
    time = np.linspace(0, 10e-6, 1001)
    current = np.full_like(time, 1.7e-3)
    current[time < 1e-6] = 0.0
    current[(time > 4.0e-6) & (time < 4.2e-6)] = 1.8e-3
    assert bench.wake_time_us(time, current) == pytest.approx(4.2 - 0.1, abs=0.011)


def test_unsettled_or_missing_wake_up_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        bench.wake_time_us(time, 1e-3 * np.exp(time / 1e-6))
    with pytest.raises(ValueError):
        bench.wake_time_us([], [])
    with pytest.raises(ValueError):
        bench.wake_time_us(time, np.zeros_like(time))
