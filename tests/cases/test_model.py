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


VGS = (1.0, -1.0, 0.0)             # M1's gate less its source, over G, S1 and D1
VS2, VD2 = (1.0, 0.0), (0.0, 1.0)  # M2's source and drain, over S2 and D2


NETS = ("RFIN", "RFOUT", "S1", "D1", "S2", "D2")


def ideal(r_lg=0.0, m1_noise=0.0, m1_taylor=(GM, 0.0, 0.0), l5_conductance=1e-12,
          m2_taylor=None, route=None):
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
        cg={"y_c4": 1j * W * 1e-6, "y_plate": np.zeros(len(W)),
            "y_ss": zeros + g2, "y_sd": zeros, "y_ds": zeros - g2, "y_dd": zeros},
        coil={"xls": 1 / (1j * W * LS), "xl5": zeros + l5_conductance, "xl4": zeros + 1e-12,
              "xlload": zeros + 1e-12},
        cout=cout, wire=dict.fromkeys(NETS, 0.0), core_shunt=dict.fromkeys(NETS, 0.0),
        route={**dict.fromkeys(NETS, 0.0), **(route or {})},
        choke=zeros, choke_noise=0.0, m1_noise=m1_noise, m1_gate_noise=0.0, m2_noise=0.0,
        m1_taylor=model.along(VGS, *m1_taylor),
        m2_taylor=model.along(VS2, -g2, 0.0, 0.0) if m2_taylor is None else m2_taylor,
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


def test_noise_of_gate_route():
    # a route resistor between the pad and M1's gate is in series with the source
    nf = model.noise_figure_db(ideal(route={"RFIN": 5.0}), model.F0, model.T0 - 273.15)
    assert nf == pytest.approx(10 * math.log10(1 + 5.0 / RS), abs=0.005)
    assert model.noise_figure_db(ideal(route={"RFIN": 10.0}), model.F0, model.T0 - 273.15) > nf + 0.3


def test_route_under_the_source_acts_as_one_at_the_gate():
    # with M1 as gm and Cgs alone, a noise voltage in its source loop drives it as one at its gate
    gate = model.noise_figure_db(ideal(route={"RFIN": 5.0}), model.F0, model.T0 - 273.15)
    source = model.noise_figure_db(ideal(route={"S1": 5.0}), model.F0, model.T0 - 273.15)
    drain = model.noise_figure_db(ideal(route={"D1": 5.0}), model.F0, model.T0 - 273.15)
    assert source == pytest.approx(gate, abs=1e-6)
    assert drain < gate - 0.3


def test_route_through_a_pin():
    p = ideal(route={"RFOUT": 50.0})
    y_pin, reach, noise = model.through_pin(p, "RFOUT", 1 / RS, W0)
    assert y_pin == pytest.approx(1 / 100)
    assert reach == pytest.approx(0.5)
    assert noise == pytest.approx(50.0 / 100 ** 2)
    assert model.through_pin(p, "D2", 1 / RS, W0) == pytest.approx((1 / RS, 1.0, 0.0))


def test_route_at_the_output_leaves_a_current_output_alone():
    # M2 is a current source here, so all of its current still reaches the 50 ohm load
    plain = abs(model.network(ideal(), model.F0)["s21"])
    routed = abs(model.network(ideal(route={"RFOUT": 50.0}), model.F0)["s21"])
    assert routed == pytest.approx(plain, rel=1e-6)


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


def test_second_order_feedback_of_one_stage():
    # With M1 alone nonlinear, the nodal solution must give the closed form
    # g3 + (2/3) g2^2 (2 F(dw) + F(2w)), F being M1's VGS per ampere of its channel.
    g2, g3 = 0.2, -0.1
    p = ideal(m1_taylor=(GM, g2, g3))
    f_channel = {}
    for frequency in (model.SPACING, 2 * model.F0):
        vg, vs1, _ = model.input_stage(p, model.network(p, frequency), [0, 1, -1])
        f_channel[frequency] = vg - vs1
    g3_effective = g3 + (2 / 3) * g2 ** 2 * (2 * f_channel[model.SPACING] + f_channel[2 * model.F0])
    n = model.network(p, model.F0)
    im3 = 0.75 * g3_effective * abs(n["vgs"]) ** 2 * n["vgs"] * model.transfers(p, n)["m1_channel"]
    expected = 10 * math.log10(abs(n["vout"]) / abs(im3) / (8 * RS) / 1e-3)
    assert model.iip3_devices_dbm(p, ("m1",)) == pytest.approx(expected, abs=0.01)
    # the square term must matter here, or the check above proves nothing
    assert abs(model.iip3_devices_dbm(p, ("m1",)) - model.iip3_dbm(ideal(m1_taylor=(GM, 0.0, g3)))) > 0.1


def test_nodal_matrix_matches_the_network():
    p = ideal()
    for frequency in (model.SPACING, model.F0, 2 * model.F0):
        n = model.network(p, frequency)
        nodes = model.source_nodes(p, n)
        for index, name in ((model.G, "vg"), (model.S1, "vs1"), (model.D1, "vd1"), (model.S2, "vs2"),
                            (model.D2, "vd2")):
            assert nodes[index] == pytest.approx(n[name], rel=1e-9, abs=1e-12)


def test_drain_and_source_of_m2_in_both_orders():
    # C4 and Cout are shorts, so M2 sees vs2 = i / 30 mS and vd2 = 50 ohm x 30 mS x vs2.
    # A cube of vd2 makes 1.5^3 the IM3 current of the same cube of vs2: 5.28 dB lower IIP3.
    cube = -0.1
    on_drain = ideal(m2_taylor=model.along(VD2, 0.0, 0.0, cube))
    on_source = ideal(m2_taylor=model.along(VS2, 0.0, 0.0, cube))
    n = model.network(on_source, model.F0)
    assert abs(n["vd2"] / n["vs2"]) == pytest.approx(1.5, rel=1e-3)
    drain, source = (model.iip3_devices_dbm(p, ("m2",)) for p in (on_drain, on_source))
    assert source - drain == pytest.approx(30 * math.log10(1.5), abs=0.02)


def test_stages_alone_and_together():
    p = ideal(m1_taylor=(GM, 0.0, -0.1), m2_taylor=model.along(VS2, -30e-3, 0.0, 0.05))
    m1, m2, both = model.iip3_stages_dbm(p)
    assert m1 == pytest.approx(model.iip3_devices_dbm(p, ("m1",)))
    assert m2 == pytest.approx(model.iip3_devices_dbm(p, ("m2",)))
    assert math.isfinite(both) and both != m1
    assert model.iip3_devices_dbm(ideal(), ("m1", "m2")) == math.inf


# TAYLOR FIT
def test_taylor_recovers_known_polynomial():
    v = np.arange(-0.1, 0.1001, 0.002)
    i = 1e-3 + 0.02 * v + 0.06 * v ** 2 - 0.1 * v ** 3
    gradient, hessian, cubic = model.taylor({"v": v, "i": i})
    assert gradient == pytest.approx([0.02], rel=1e-6)
    assert hessian == pytest.approx(np.array([[0.06]]), rel=1e-6)
    assert cubic == pytest.approx(np.array([[[-0.1]]]), rel=1e-6)


def test_taylor_recovers_cross_terms():
    # i = 0.02 x - 0.001 y + 0.06 x^2 - 0.004 x y + 0.0002 y^2 - 0.1 x^3 + 0.03 x^2 y
    x, y = (axis.ravel() for axis in np.meshgrid(np.arange(-0.1, 0.1001, 0.002), np.linspace(-0.06, 0.06, 9)))
    i = 0.02 * x - 0.001 * y + 0.06 * x ** 2 - 0.004 * x * y + 0.0002 * y ** 2 - 0.1 * x ** 3 + 0.03 * x ** 2 * y
    gradient, hessian, cubic = model.taylor({"v": np.column_stack([x, y]), "i": i})
    assert gradient == pytest.approx([0.02, -0.001], rel=1e-6)
    assert hessian == pytest.approx(np.array([[0.06, -0.002], [-0.002, 0.0002]]), rel=1e-6)
    assert cubic[0, 0, 0] == pytest.approx(-0.1, rel=1e-6)
    for entry in ((0, 0, 1), (0, 1, 0), (1, 0, 0)):
        assert cubic[entry] == pytest.approx(0.01, rel=1e-6)
    assert cubic[0, 1, 1] == pytest.approx(0.0, abs=1e-9)


def test_taylor_refuses_short_sweep():
    v = np.array([-0.002, 0.0, 0.002])
    with pytest.raises(ValueError):
        model.taylor({"v": v, "i": v})


def test_taylor_refuses_a_grid_with_one_outer_step():
    v = np.arange(-0.1, 0.1001, 0.002)
    with pytest.raises(ValueError, match="every term"):
        model.taylor({"v": np.column_stack([v, np.zeros_like(v)]), "i": v})


@pytest.mark.parametrize("bad", ["nan", "short"])
def test_taylor_refuses_garbled_sweep(bad):
    v = np.arange(-0.1, 0.1001, 0.002)
    i = 0.02 * v
    if bad == "nan":
        i[10] = math.nan
    else:
        i = i[:-1]
    with pytest.raises(ValueError):
        model.taylor({"v": v, "i": i})


def test_stacked_sweeps_carry_their_outer_steps():
    sweep = {"v": np.array([-0.002, 0.0, 0.002]), "i": np.array([1.0, 2.0, 3.0])}
    table = blocks.stack_sweeps([(sweep, (0.01, -0.02)), (sweep, (0.03, 0.04))])
    assert table["v"].shape == (6, 3)
    assert table["v"][4].tolist() == pytest.approx([0.0, 0.03, 0.04])
    assert table["i"].tolist() == [1.0, 2.0, 3.0, 1.0, 2.0, 3.0]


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
    assert top["cout"] == pytest.approx((13.75, 13.75))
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


# CORE PARASITICS
def test_core_extraction_joins_its_elements():
    shunt = {"RFIN": 6e-15, "RFOUT": 7e-15, "S1": 1e-15, "D1": 11e-15, "S2": 0.0, "D2": 10e-15}
    series = {("D2", "RFOUT"): 20e-15, ("D1", "S2"): 0.1e-12, ("RFIN", "S1"): 0.5e-15}
    cout = np.zeros((len(W), 2, 2), dtype=complex)
    core_shunt, cout_y, y_c4 = model.with_core(cout, 1j * W * 2e-12,
                                             {"shunt": shunt, "series": series}, W)
    assert core_shunt["D1"] == pytest.approx(11e-15)
    assert core_shunt["RFIN"] == pytest.approx(6.5e-15) and core_shunt["S1"] == pytest.approx(1.5e-15)
    assert core_shunt["D2"] == pytest.approx(10e-15)
    assert cout_y[:, 0, 0] == pytest.approx(1j * W * 20e-15)
    assert cout_y[:, 0, 1] == pytest.approx(-1j * W * 20e-15)
    assert y_c4 == pytest.approx(1j * W * 2.1e-12)
    assert not cout.any()


def test_core_extraction_needs_every_wire():
    with pytest.raises(KeyError):
        model.with_core(np.zeros((len(W), 2, 2)), np.zeros(len(W)),
                        {"shunt": {"RFIN": 0.0}, "series": {}}, W)
