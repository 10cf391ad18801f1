import math

import numpy as np
import pytest
import skrf

from conftest import (cut_in_last_field, cut_mid_row, garble, half_rows,
                      simulate)
from rovfbb import rf
from rovfbb.spice import SpiceError

PAD_S21_DB = 20 * math.log10(0.5)            # -6.0206 dB

# gain_fb.sp by hand.  Shunt 50 ohm at each port, Rf = 250 ohm between them,
# VCCS term gm = -0.2 S in Y21.  Normalised to z0 = 50: g = 50/250 = 0.2,
# G = 50 * (-0.2) = -10, and
#   y = [[1+g, -g], [G-g, 1+g]],  S = (1 - y)(1 + y)^-1,  D = 4 + 4g + gG
#   S11 = S22 = -g(2+G)/D,  S12 = 2g/D,  S21 = 2(g-G)/D
# With D = 4 + 0.8 - 2 = 2.8: S11 = S22 = 1.6/2.8 = 4/7, S12 = 0.4/2.8 = 1/7,
# S21 = 20.4/2.8 = 51/7.
FB_S11 = 4 / 7
FB_S12 = 1 / 7
FB_S21 = 51 / 7
# Delta = S11 S22 - S12 S21 = 16/49 - 51/49 = -5/7
# K  = (1 - 16/49 - 16/49 + 25/49) / (2 * 51/49) = 42/102 = 7/17
# mu = (1 - 16/49) / (|4/7 + (5/7)(4/7)| + 51/49) = 33 / (48 + 51) = 1/3
FB_K = 7 / 17
FB_MU = 1 / 3


def network(f, s11, s21, s12, s22):
    n = len(f)
    s = np.empty((n, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (
        np.broadcast_to(np.asarray(x, dtype=complex), (n,))
        for x in (s11, s21, s12, s22))
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50)


# THE PAD
def test_pad_s21_and_s11(sims):
    net = rf.read_network(sims["pad_sp"])
    assert net.nports == 2
    np.testing.assert_allclose(net.z0, 50)
    assert rf.s21_db(net, 2.44e9) == pytest.approx(-6.02, abs=0.05)
    assert rf.s21_db(net, 2.44e9) == pytest.approx(PAD_S21_DB, abs=1e-4)
    assert rf.s11_max_db(net, 1e9, 1e10) < -60
    assert rf.s12_max_db(net, 1e9, 1e10) == pytest.approx(PAD_S21_DB, abs=1e-4)


def test_pad_k_and_mu(sims):
    # S11 = S22 = 0, S21 = S12 = 1/2: Delta = -1/4,
    # K = (1 + 1/16) / (2 * 1/4) = 2.125, mu = 1 / (0 + 1/4) = 4.
    net = rf.read_network(sims["pad_sp"])
    assert rf.k_min(net, 2.4e9, 2.48e9) == pytest.approx(2.125, abs=1e-4)
    assert rf.mu_min(net, 2.4e9, 2.48e9) == pytest.approx(4.0, abs=1e-4)


def test_pad_grid_includes_both_ends(sims):
    # dec 10 from 1e9 to 1e10 lies on the grid: 11 points, no extra one
    net = rf.read_network(sims["pad_sp"])
    assert len(net.f) == 11
    assert net.f[0] == 1e9 and net.f[-1] == 1e10


# ASYMMETRIC BLOCKS, PORT ORDER
def test_l_network_reflections_not_mixed(tmp_path):
    d = simulate(tmp_path, "lnet_sparam.sp",
                 rf.sparam_control("s.txt", 1e9, 1e10, 2), "lnet")
    net = rf.read_network(d / "s.txt")
    np.testing.assert_allclose(net.s[:, 0, 0], 0.2, atol=1e-9)
    np.testing.assert_allclose(net.s[:, 1, 1], -0.2, atol=1e-9)
    np.testing.assert_allclose(net.s[:, 1, 0], 0.4, atol=1e-9)
    np.testing.assert_allclose(net.s[:, 0, 1], 0.4, atol=1e-9)
    assert rf.s11_max_db(net, 1e9, 1e10) == pytest.approx(-13.9794, abs=1e-3)


def test_gain_block_known_s(sims):
    net = rf.read_network(sims["fb"])
    s = net.s
    np.testing.assert_allclose(s[:, 0, 0], FB_S11, atol=1e-6)
    np.testing.assert_allclose(s[:, 1, 1], FB_S11, atol=1e-6)
    np.testing.assert_allclose(s[:, 1, 0], FB_S21, atol=1e-6)
    np.testing.assert_allclose(s[:, 0, 1], FB_S12, atol=1e-6)
    assert rf.s21_db(net, 2.44e9) == pytest.approx(20 * math.log10(51 / 7), abs=1e-4)
    assert rf.s12_max_db(net, 2.4e9, 2.48e9) == pytest.approx(
        20 * math.log10(1 / 7), abs=1e-4)


def test_swapped_ports_exchange_s21_and_s12(sims):
    fwd = rf.read_network(sims["fb"])
    rev = rf.read_network(sims["fb_swapped"])
    # by hand: swapped, the gain is in S12 and the isolation in S21
    assert rf.s21_db(fwd, 2.44e9) == pytest.approx(17.2503, abs=1e-3)
    assert rf.s21_db(rev, 2.44e9) == pytest.approx(-16.9020, abs=1e-3)
    assert rf.s12_max_db(fwd, 2.4e9, 2.48e9) == pytest.approx(-16.9020, abs=1e-3)
    assert rf.s12_max_db(rev, 2.4e9, 2.48e9) == pytest.approx(17.2503, abs=1e-3)
    np.testing.assert_allclose(rev.s[:, 1, 0], fwd.s[:, 0, 1], atol=1e-9)
    np.testing.assert_allclose(rev.s[:, 0, 1], fwd.s[:, 1, 0], atol=1e-9)


def test_gain_block_k_below_one(sims):
    net = rf.read_network(sims["fb"])
    assert rf.k_min(net, 2.4e9, 2.48e9) == pytest.approx(FB_K, abs=1e-5)
    assert rf.mu_min(net, 2.4e9, 2.48e9) == pytest.approx(FB_MU, abs=1e-5)
    assert rf.k_min(net, 2.4e9, 2.48e9) < 1


# KNOWN S-MATRICES
F5 = np.array([1e9, 2e9, 3e9, 4e9, 5e9])


def test_k_mu_complex_asymmetric():
    # S11 = 0.5j, S21 = 2, S12 = 0.1, S22 = 0.4.
    # Delta = 0.2j - 0.2, |Delta|^2 = 0.08
    # K = (1 - 0.25 - 0.16 + 0.08) / (2 * 0.2) = 0.67 / 0.4 = 1.675
    # Delta conj(S11) = (-0.2 + 0.2j)(-0.5j) = 0.1 + 0.1j
    # mu = 0.75 / (|0.4 - 0.1 - 0.1j| + 0.2) = 0.75 / (sqrt(0.1) + 0.2)
    net = network(F5, 0.5j, 2.0, 0.1, 0.4)
    assert rf.k_min(net, 1e9, 5e9) == pytest.approx(1.675, abs=1e-9)
    assert rf.mu_min(net, 1e9, 5e9) == pytest.approx(
        0.75 / (math.sqrt(0.1) + 0.2), abs=1e-9)        # 1.452847
    # the output-side mu' would be 0.84 / (|0.5j - Delta conj(0.4)| + 0.2)
    # = 0.84 / (|0.08 + 0.42j| + 0.2) = 1.3385, so mu is the input-side one
    assert rf.mu_min(net, 1e9, 5e9) == pytest.approx(1.452847, abs=1e-6)


def test_k_below_one_known_matrix():
    # S11 = S22 = 0.5, S21 = 2, S12 = 0.2: Delta = 0.25 - 0.4 = -0.15
    # K = (1 - 0.25 - 0.25 + 0.0225) / (2 * 0.4) = 0.5225 / 0.8 = 0.653125
    # mu = 0.75 / (|0.5 + 0.075| + 0.4) = 0.75 / 0.975 = 0.769231
    net = network(F5, 0.5, 2.0, 0.2, 0.5)
    assert rf.k_min(net, 2e9, 4e9) == pytest.approx(0.653125, abs=1e-9)
    assert rf.mu_min(net, 2e9, 4e9) == pytest.approx(0.75 / 0.975, abs=1e-9)


def test_band_minimum_picks_the_worst_point():
    # K varies through S12 only
    s12 = np.array([0.1, 0.5, 0.2, 0.25, 0.1])
    net = network(F5, 0.0, 1.0, s12, 0.0)
    # S11 = S22 = 0, S21 = 1: K = (1 + |S12|^2) / (2 |S12|)
    k = (1 + s12 ** 2) / (2 * s12)
    assert rf.k_min(net, 1e9, 5e9) == pytest.approx(k[1])        # 1.25
    assert rf.k_min(net, 3e9, 5e9) == pytest.approx(k[3])        # 2.125
    # mu = 1 / |S12 S21| = 1/|S12|
    assert rf.mu_min(net, 3e9, 5e9) == pytest.approx(4.0)


def test_band_edges_on_grid_are_included():
    s11 = np.array([0.9, 0.5, 0.1, 0.2, 0.8])
    net = network(F5, s11, 0.5, 0.5 * s11, 0.0)
    assert rf.s11_max_db(net, 2e9, 4e9) == pytest.approx(20 * math.log10(0.5))
    assert rf.s11_max_db(net, 3e9, 4e9) == pytest.approx(20 * math.log10(0.2))
    assert rf.s12_max_db(net, 2e9, 4e9) == pytest.approx(20 * math.log10(0.25))
    # an edge given as ngspice prints it (9 digits) still hits the point
    assert rf.s11_max_db(net, 2.00000001e9, 3.99999999e9) == pytest.approx(
        20 * math.log10(0.5))
    # a single grid frequency as a band
    assert rf.s11_max_db(net, 3e9, 3e9) == pytest.approx(-20.0)


def test_band_edges_off_grid_are_interpolated():
    s11 = np.array([0.9, 0.5, 0.1, 0.2, 0.8])
    net = network(F5, s11, 0.5, 0.5, 0.0)
    # in dB, linear in log f between 2 GHz (-6.0206) and 3 GHz (-20)
    x = math.log10(2.5 / 2) / math.log10(3 / 2)
    at_25 = 20 * math.log10(0.5) + x * (-20 - 20 * math.log10(0.5))
    assert at_25 == pytest.approx(-13.714, abs=1e-3)
    assert rf.s11_max_db(net, 2.5e9, 3e9) == pytest.approx(at_25)


def test_s21_interpolates_between_points():
    s21 = np.array([1.0, 1.0, 10.0, 10.0, 10.0])      # 0 dB then 20 dB
    net = network(F5, 0.0, s21, 0.01, 0.0)
    fm = math.sqrt(2e9 * 3e9)                           # half way in log f
    assert rf.s21_db(net, fm) == pytest.approx(10.0)
    assert rf.s21_db(net, 3e9) == pytest.approx(20.0)


@pytest.mark.parametrize("call", [
    lambda n: rf.s21_db(n, 5.5e9),
    lambda n: rf.s21_db(n, 0.9e9),
    lambda n: rf.s11_max_db(n, 0.5e9, 3e9),
    lambda n: rf.s12_max_db(n, 2e9, 6e9),
    lambda n: rf.k_min(n, 2e9, 6e9),
    lambda n: rf.mu_min(n, 0.5e9, 2e9),
    lambda n: rf.s11_max_db(n, 4e9, 2e9),
])
def test_band_outside_data_raises(call):
    net = network(F5, 0.1, 0.5, 0.5, 0.1)
    with pytest.raises(ValueError):
        call(net)


# THE SWEEP GRID
def test_dec_sweep_on_grid_keeps_fstop():
    assert rf.dec_sweep(1e9, 1e10, 10) == "dec 10 1000000000 10000000000"


def test_dec_sweep_off_grid_moves_fstop_up():
    # 2e9 * 10**(k/10): ngspice would stop at 2.518e9 for fstop = 3e9
    top = float(rf.dec_sweep(2e9, 3e9, 10).split()[-1])
    assert top == pytest.approx(2e9 * 10 ** 0.2, rel=1e-11)


@pytest.mark.parametrize("args", [(0, 1e9, 10), (2e9, 1e9, 10), (1e9, 1e9, 10),
                                  (1e9, 2e9, 0), (1e9, 2e9, 2.5)])
def test_dec_sweep_rejects_bad_sweeps(args):
    with pytest.raises(ValueError):
        rf.dec_sweep(*args)


def test_lin_sweep_keeps_both_ends():
    assert rf.lin_sweep(2.4e9, 2.48e9, 17) == "lin 17 2400000000 2480000000"


@pytest.mark.parametrize("args", [(0, 1e9, 5), (2e9, 1e9, 5), (1e9, 1e9, 5),
                                  (1e9, 2e9, 1), (1e9, 2e9, 2.5), (1e9, float("nan"), 5)])
def test_lin_sweep_rejects_bad_sweeps(args):
    with pytest.raises(ValueError):
        rf.lin_sweep(*args)


def test_off_grid_sweep_covers_band_in_ngspice(tmp_path):
    d = simulate(tmp_path, "pad_sparam.sp",
                 rf.sparam_control("s.txt", 2e9, 3e9, 10), "offgrid")
    net = rf.read_network(d / "s.txt")
    assert net.f[0] == 2e9 and net.f[-1] >= 3e9
    assert len(net.f) == 3
    assert rf.s21_db(net, 3e9) == pytest.approx(PAD_S21_DB, abs=1e-4)


def test_sparam_control_text():
    text = rf.sparam_control("s.txt", 1e9, 1e10, 20)
    lines = text.strip().splitlines()
    assert lines[0] == "sp dec 20 1000000000 10000000000"
    assert lines[-1] == "wrdata s.txt S_1_1 S_2_1 S_1_2 S_2_2"
    assert "set wr_singlescale" in lines and "set wr_vecnames" in lines
    assert ".control" not in text and ".endc" not in text


# DAMAGED OR MISSING OUTPUT
def test_truncated_last_row_fails(sims, tmp_path):
    with pytest.raises(SpiceError, match="truncated"):
        rf.read_network(cut_mid_row(sims["pad_sp"], tmp_path / "cut.txt"))


def test_cut_inside_last_number_fails(sims, tmp_path):
    with pytest.raises(SpiceError, match="truncated"):
        rf.read_network(cut_in_last_field(sims["pad_sp"], tmp_path / "cut.txt"))


def test_half_sweep_does_not_cover_band(sims, tmp_path):
    net = rf.read_network(half_rows(sims["pad_sp"], tmp_path / "half.txt"))
    assert len(net.f) == 5                       # 1e9 .. 2.5e9
    for call in (lambda: rf.s21_db(net, 5e9),
                 lambda: rf.s11_max_db(net, 2e9, 8e9),
                 lambda: rf.s12_max_db(net, 2e9, 8e9),
                 lambda: rf.k_min(net, 2e9, 8e9),
                 lambda: rf.mu_min(net, 2e9, 8e9)):
        with pytest.raises(ValueError, match="does not cover"):
            call()


def test_garbled_field_fails(sims, tmp_path):
    with pytest.raises(SpiceError, match="non-numeric"):
        rf.read_network(garble(sims["pad_sp"], tmp_path / "garbled.txt"))


def test_missing_output_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        rf.read_network(tmp_path / "s.txt")


def test_real_columns_are_not_s_parameters(tmp_path):
    p = tmp_path / "real.txt"
    p.write_text(" frequency S_1_1 S_2_1 S_1_2 S_2_2\n"
                 " 1e9 0.1 0.5 0.5 0.1 \n 2e9 0.1 0.5 0.5 0.1 \n")
    with pytest.raises(SpiceError, match="real"):
        rf.read_network(p)
