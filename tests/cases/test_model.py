import math
import pathlib
import re
import types

import numpy as np
import pytest

from rovfbb import blocks, model, spice

CASES = pathlib.Path(__file__).resolve().parent
W = 2 * math.pi * blocks.FREQUENCY
W0 = 2 * math.pi * model.F0
RS = model.RS

# IDEAL INPUT STAGE
# M1 is gm and Cgs alone, Ls sets Re(Zin) = gm Ls / Cgs = 50 ohm, Lg tunes the rest,
# and Cdc is a short. The common-gate stage passes its current unchanged.
GM, CGS = 20e-3, 0.2e-12
LS = RS * CGS / GM
LG = 1 / (W0 ** 2 * CGS) - LS


def ideal(r_lg=0.0, m1_noise=0.0, m1_taylor=(GM, 0.0, 0.0), l5_conductance=1e-12):
    zeros = np.zeros_like(W, dtype=complex)
    cs_y = np.zeros((len(W), 3, 3), dtype=complex)
    g, d, s = 0, 1, 2
    cs_y[:, g, g] = 1j * W * CGS
    cs_y[:, g, s] = -1j * W * CGS
    cs_y[:, s, g] = -GM - 1j * W * CGS
    cs_y[:, s, s] = GM + 1j * W * CGS
    cs_y[:, d, g] = GM
    cs_y[:, d, s] = -GM
    g2 = 30e-3
    cout = np.zeros((len(W), 2, 2), dtype=complex)
    short = 1j * W * 1e-6
    cout[:, 0, 0], cout[:, 0, 1], cout[:, 1, 0], cout[:, 1, 1] = short, -short, -short, short
    return types.SimpleNamespace(
        w=W, cs_y=cs_y, m1=model.m1_elements(cs_y, W),
        cg={"c4": np.full(len(W), 1e-6), "c4_plate": np.zeros(len(W)),
            "y_ss": zeros + g2, "y_sd": zeros, "y_ds": zeros - g2, "y_dd": zeros},
        coil={"xls": 1 / (1j * W * LS), "xl5": zeros + l5_conductance, "xl4": zeros + 1e-12,
              "xlload": zeros + 1e-12},
        cout=cout, wire={"RFIN": 0.0, "RFOUT": 0.0, "S1": 0.0, "D1": 0.0, "S2": 0.0, "D2": 0.0},
        choke=zeros, choke_noise=0.0, m1_noise=m1_noise, m1_gate_noise=0.0, m2_noise=0.0,
        m1_taylor=m1_taylor, m2_taylor=(-g2, 0.0, 0.0),
        lg=LG, cdc=1.0, cpad_in=0.0, cpad_out=0.0,
        q_lg=math.inf if r_lg == 0 else W0 * LG / r_lg)


def test_matched_input_network():
    n = model.network(ideal(), model.F0)
    q_in = 1 / (2 * W0 * RS * CGS)
    assert 20 * math.log10(abs(n["s11"])) < -40
    assert abs(n["vgs"]) == pytest.approx(q_in, rel=1e-3)
    assert abs(n["i_d1"]) == pytest.approx(GM * q_in, rel=1e-3)


def test_interstage_current_divider():
    whole = model.network(ideal(), model.F0)
    assert abs(whole["a_int"]) == pytest.approx(1.0, rel=1e-3)
    # L5 replaced by the common-gate stage's own input conductance takes half
    half = model.network(ideal(l5_conductance=30e-3), model.F0)
    assert abs(half["a_int"]) == pytest.approx(0.5, rel=1e-3)


def test_noise_of_series_loss():
    # Rlg in series with the source, at 290 K: F = 1 + Rlg / Rs
    nf = model.noise_figure_db(ideal(r_lg=5.0), model.F0, model.T0 - 273.15)
    assert nf == pytest.approx(10 * math.log10(1 + 5.0 / RS), abs=0.005)


def test_noise_of_degenerated_channel():
    # matched input with gamma = 1 and no gate noise: F = 1 + gm Rs (w0 / wT)^2
    temp = model.T0 - 273.15
    channel = 4 * model.K * model.T0 * GM
    nf = model.noise_figure_db(ideal(m1_noise=channel), model.F0, temp)
    expected = 1 + GM * RS * (W0 / (GM / CGS)) ** 2
    assert nf == pytest.approx(10 * math.log10(expected), abs=0.003)


def test_iip3_of_cubic_stage():
    # Ls halves the channel's own IM3 current at match, so
    # A^2 = (8/3) g1 / (|g3| Q_in^2) at the EMF and P = A^2 / (8 Rs).
    g3 = -0.1
    p = ideal(m1_taylor=(GM, 0.0, g3))
    q_in = 1 / (2 * W0 * RS * CGS)
    emf_squared = (8 / 3) * GM / (abs(g3) * q_in ** 2)
    expected = 10 * math.log10(emf_squared / (8 * RS) / 1e-3)
    assert model.iip3_dbm(p) == pytest.approx(expected, abs=0.05)
    stronger = ideal(m1_taylor=(GM, 0.0, 2 * g3))
    assert model.iip3_dbm(stronger) == pytest.approx(expected - 10 * math.log10(2), abs=0.05)


def test_second_order_feedback():
    # g3 + (2/3) g2^2 (2 F(dw) + F(2w)), with F in volts per ampere
    assert model.g3_effective(0.5, -0.1, 0.1, 0.4) == pytest.approx(-0.1 + (2 / 3) * 0.25 * 0.6)
    assert model.g3_effective(-0.5, -0.1, 0.1, 0.4) == model.g3_effective(0.5, -0.1, 0.1, 0.4)


# TAYLOR FIT
def test_taylor_recovers_known_polynomial():
    v = np.arange(-0.1, 0.1001, 0.002)
    i = 1e-3 + 0.02 * v + 0.06 * v ** 2 - 0.1 * v ** 3
    g1, g2, g3 = model.taylor({"v": v, "i": i})
    assert (g1, g2, g3) == pytest.approx((0.02, 0.06, -0.1), rel=1e-6)


def test_taylor_refuses_short_sweep():
    v = np.array([-0.002, 0.0, 0.002])
    with pytest.raises(ValueError):
        model.taylor({"v": v, "i": v})


# PICKS
def test_largest_and_smallest_in_both_orders():
    assert model.largest({0: 0.1, 1: 0.3}) == 1
    assert model.largest({0: 0.3, 1: 0.1}) == 0
    assert model.smallest({0: -9.0, 1: -11.0}) == 1
    assert model.smallest({0: -11.0, 1: -9.0}) == 0
    assert model.largest({3: 0.2, 2: 0.2}) == 2
    with pytest.raises(ValueError):
        model.smallest({})


# INPUTS
def test_grid_refuses_off_grid_frequency():
    assert blocks.FREQUENCY[model.grid_index(model.F0)] == model.F0
    with pytest.raises(ValueError):
        model.grid_index(2.445e9)


def test_truncated_admittance_file_fails(tmp_path):
    text = (CASES / "model_admittance_g.txt").read_text()
    (tmp_path / "cut_g.txt").write_text(text[: len(text) // 2])
    with pytest.raises(spice.SpiceError):
        blocks.read_admittance(tmp_path, "cut", ["g"])


def test_admittance_off_grid_fails(tmp_path):
    (tmp_path / "grid_g.txt").write_text((CASES / "model_admittance_g.txt").read_text())
    with pytest.raises(spice.SpiceError):
        blocks.read_admittance(tmp_path, "grid", ["g"])


def test_sweep_with_missing_points_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep          id\n 0.0 1e-3\n 0.002 1.1e-3\n")
    with pytest.raises(spice.SpiceError):
        blocks.read_sweep(path, 0.0)


def test_spice_numbers_and_top_level():
    assert blocks.spice_number("2.13n") == pytest.approx(2.13e-9)
    assert blocks.spice_number("0.10m") == pytest.approx(1e-4)
    assert blocks.spice_number("57k") == pytest.approx(57e3)
    with pytest.raises(ValueError):
        blocks.spice_number("ten")
    top = blocks.top_level()
    assert top["coils"]["xls"] == pytest.approx(2.13e-9)
    assert top["wires"]["RFIN"] == pytest.approx(20e-15)
    assert top["cout"] == pytest.approx((15.0, 15.0))
    with pytest.raises(ValueError):
        blocks.wire_caps("* no wires here\n")


def test_bench_values_are_read_from_the_testbench():
    assert blocks.bench_param("iref27") == pytest.approx(0.10e-3)
    assert blocks.bench_element("Lg") == pytest.approx(13.2e-9)
    with pytest.raises(ValueError):
        blocks.bench_param("nokit")


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        blocks.read_admittance(tmp_path, "absent", ["g"])


def test_gate_coil_loss_matches_the_testbench():
    text = (blocks.ROOT / "benches/rovfbb_tb.sp").read_text()
    expression = re.search(r"^Rlg\s+\S+\s+\S+\s+\{(.+)\}", text, re.M).group(1)
    expression = re.sub(r"([0-9.]+)n\b", r"(\1e-9)", expression)
    assert re.fullmatch(r"[0-9.e*/()+-]+", expression)
    r_lg = eval(expression)
    assert r_lg == pytest.approx(W0 * blocks.bench_element("Lg") / model.Q_LG, rel=1e-6)
