import cmath
import math

import numpy as np
import pytest
import skrf

from conftest import cut_in_last_field, cut_mid_row, simulate
from rovfbb import mixed, noise
from rovfbb.spice import SpiceError

PAD_DB = 20 * math.log10(0.5)                   # -6.0206 dB
# Two equal matched pads of loss L = 4 behind a matched 100 ohm source are
# one pad of L = 4 in differential mode: F = 1 + (L - 1) T / T0.
NF_290 = 10 * math.log10(4.0)                   # 6.0206 dB
NF_343 = 10 * math.log10(1 + 3 * 343.15 / 290)  # 6.5799 dB


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    top = tmp_path_factory.mktemp("mixed")
    out = {}

    # four-port S
    sweep = mixed.sparam_control4("s.txt", 1e9, 1e10, 10)
    band = mixed.band_control4("s.txt", 2.4e9, 2.48e9, 5)
    for tag, name, ctl in (("pads", "mixed_pads.sp", sweep),
                           ("crossed", "mixed_pads_crossed.sp", band),
                           ("inverted", "mixed_pads_inverted.sp", sweep)):
        out[tag] = simulate(top / tag, name, ctl, f"mixed_{tag}") / "s.txt"

    # balun noise
    ctl = noise.noise_control("n.txt", "outp,outn", "vsrc", 1e9, 1e10, 10)
    for tag, ct, temp in (("nz_290", "0", 16.85), ("nz_343", "0", 70.0),
                          ("nz_float", "ct", 16.85)):
        extra = mixed.balun_lines(ct=ct) + f".temp {temp}"
        out[tag] = simulate(top / tag, "balun_pads_noise.sp", ctl, f"balun_{tag}",
                            extra=extra) / "n.txt"
    return out


def network4(f, s):
    f = np.asarray(f, dtype=float)
    s = np.broadcast_to(np.asarray(s, dtype=complex), (len(f), 4, 4)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50)


F3 = np.array([1e9, 2.44e9, 5e9])


# THE PADS
def test_pads_read_as_four_port(runs):
    net = mixed.read_network4(runs["pads"])
    assert net.nports == 4
    np.testing.assert_allclose(net.z0, 50)
    assert len(net.f) == 11
    np.testing.assert_allclose(net.s[:, 2, 0], 0.5, atol=1e-9)       # P in to P out
    np.testing.assert_allclose(net.s[:, 3, 1], 0.5, atol=1e-9)       # N in to N out
    np.testing.assert_allclose(net.s[:, 3, 0], 0.0, atol=1e-12)


def test_pads_differential_and_common_gain(runs):
    mm = mixed.mixed_mode(mixed.read_network4(runs["pads"]))
    assert mixed.sdd21_db(mm, 2.44e9) == pytest.approx(PAD_DB, abs=1e-3)
    assert 20 * np.log10(abs(mm.scc[0, 1, 0])) == pytest.approx(PAD_DB, abs=1e-3)
    assert mixed.sdd12_max_db(mm, 1e9, 1e10) == pytest.approx(PAD_DB, abs=1e-3)
    assert mixed.sdd11_max_db(mm, 1e9, 1e10) < -60
    assert mixed.scd21_db(mm, 2.44e9) < -100
    assert np.all(np.abs(mm.sdc) < 1e-5) and np.all(np.abs(mm.scd) < 1e-5)
    assert mixed.scd21_below_sdd21_db(mm, 2.44e9) > 90


def test_pads_stability(runs):
    # Sdd = Scc = [[0, 1/2], [1/2, 0]]: Delta = -1/4,
    # K = (1 + 1/16) / (2 * 1/4) = 2.125, mu = 1 / (0 + 1/4) = 4
    mm = mixed.mixed_mode(mixed.read_network4(runs["pads"]))
    assert mixed.kdd_min(mm, 2.4e9, 2.48e9) == pytest.approx(2.125, abs=1e-4)
    assert mixed.kcc_min(mm, 2.4e9, 2.48e9) == pytest.approx(2.125, abs=1e-4)
    assert mixed.mu_dd_min(mm, 2.4e9, 2.48e9) == pytest.approx(4.0, abs=1e-4)


def test_pads_are_a_perfect_pair(runs):
    amp, phase = mixed.imbalance(mixed.read_network4(runs["pads"]), 2.44e9)
    assert amp == pytest.approx(0.0, abs=1e-6)
    assert phase == pytest.approx(0.0, abs=1e-6)


# P AND N SWAPPED
def test_crossed_outputs_flip_sdd21(runs):
    # S41 = S32 = 1/2: Sdd21 = (S31 - S32 - S41 + S42) / 2 = -1/2,
    # Scc21 = (S31 + S32 + S41 + S42) / 2 = +1/2
    net = mixed.read_network4(runs["crossed"])
    assert len(net.f) == 5 and net.f[0] == 2.4e9 and net.f[-1] == 2.48e9
    mm = mixed.mixed_mode(net)
    np.testing.assert_allclose(mm.sdd[:, 1, 0], -0.5, atol=1e-9)
    np.testing.assert_allclose(mm.scc[:, 1, 0], 0.5, atol=1e-9)
    assert mixed.sdd21_db(mm, 2.44e9) == pytest.approx(PAD_DB, abs=1e-3)
    assert mixed.scd21_db(mm, 2.44e9) < -100
    # still a clean pair, only inverted
    amp, phase = mixed.imbalance(net, 2.44e9)
    assert (amp, phase) == (pytest.approx(0.0, abs=1e-6), pytest.approx(0.0, abs=1e-6))


def test_inverted_side_turns_gain_into_mode_conversion(runs):
    # S31 = 1/2, S42 = -1/2: Sdd21 = Scc21 = 0,
    # Scd21 = (S31 - S32 + S41 - S42) / 2 = 1/2, Sdc21 = (S31 + S32 - S41 - S42) / 2 = 1/2
    net = mixed.read_network4(runs["inverted"])
    np.testing.assert_allclose(net.s[:, 3, 1], -0.5, atol=1e-9)
    np.testing.assert_allclose(net.s[:, 1, 3], -0.5, atol=1e-9)
    mm = mixed.mixed_mode(net)
    np.testing.assert_allclose(mm.sdd[:, 1, 0], 0.0, atol=1e-9)
    np.testing.assert_allclose(mm.scc[:, 1, 0], 0.0, atol=1e-9)
    np.testing.assert_allclose(mm.scd[:, 1, 0], 0.5, atol=1e-9)
    np.testing.assert_allclose(mm.sdc[:, 1, 0], 0.5, atol=1e-9)
    assert mixed.scd21_db(mm, 2.44e9) == pytest.approx(PAD_DB, abs=1e-3)
    assert mixed.sdd21_db(mm, 2.44e9) < -100
    assert mixed.sdd11_max_db(mm, 1e9, 1e10) < -60
    amp, phase = mixed.imbalance(net, 2.44e9)
    assert amp == pytest.approx(0.0, abs=1e-6)
    assert phase == pytest.approx(180.0, abs=1e-6)


# THE BENCH BALUN
def test_balun_lines_text():
    text = mixed.balun_lines()
    assert text.splitlines() == [
        "vsrc vsrc_emf 0 dc 0 ac 1",
        "Rvsrc vsrc_emf vsrc_pri 100",
        "Evsrc_p inp ct vsrc_pri 0 0.5",
        "Evsrc_n inn ct vsrc_pri 0 -0.5",
        "Fvsrc_p vsrc_pri 0 Evsrc_p -0.5",
        "Fvsrc_n vsrc_pri 0 Evsrc_n 0.5",
        "Rvsrc_ct ct 0 1000000000 noisy=0",
    ]
    assert "Rvsrc_ct" not in mixed.balun_lines(ct="0")
    for bad in ({"source": "Isrc"}, {"p": "in p"}, {"n": "inp"}, {"rs": 0}):
        with pytest.raises(ValueError):
            mixed.balun_lines(**bad)


def test_balun_nf_at_290k(runs):
    nz = noise.read_noise(runs["nz_290"])
    for f in (1e9, 2.44e9, 1e10):
        assert mixed.nf_diff_db(nz, f, 16.85) == pytest.approx(NF_290, abs=0.01)
    # the primary sees 100 ohm: EMF to primary 1/2, pads 1/2 again
    np.testing.assert_allclose(nz["gain"], 0.25, rtol=1e-6)


def test_balun_nf_at_70c(runs):
    nz = noise.read_noise(runs["nz_343"])
    assert mixed.nf_diff_db(nz, 2.44e9, 70.0) == pytest.approx(NF_343, abs=0.01)
    # referred to a 50 ohm source the same data would read 3 dB too high
    assert noise.nf_db(nz, 2.44e9, 70.0) > NF_343 + 2.5


def test_floating_centre_tap_same_nf(runs):
    nz = noise.read_noise(runs["nz_float"])
    assert mixed.nf_diff_db(nz, 2.44e9, 16.85) == pytest.approx(NF_290, abs=0.01)


# KNOWN MATRICES
def test_balanced_amplifier_stability():
    # Per side S11 = S22 = S33 = S44 = 0.2, input and output cross terms 0.1,
    # S31 = S42 = 2.5, S41 = S32 = 0.5, S13 = S24 = 0.06, S14 = S23 = -0.04.
    # Differential: Sdd11 = Sdd22 = 0.2 - 0.1 = 0.1, Sdd21 = 2.5 - 0.5 = 2,
    # Sdd12 = 0.06 + 0.04 = 0.1; Delta = 0.01 - 0.2 = -0.19,
    # K = (1 - 0.01 - 0.01 + 0.0361) / (2 * 0.2) = 1.0161 / 0.4 = 2.54025,
    # mu = 0.99 / (|0.1 + 0.019| + 0.2) = 0.99 / 0.319 = 3.103448.
    # Common: Scc11 = Scc22 = 0.3, Scc21 = 3, Scc12 = 0.02; Delta = 0.09 - 0.06
    # = 0.03, K = (1 - 0.09 - 0.09 + 0.0009) / (2 * 0.06) = 0.8209 / 0.12 = 6.840833.
    s = np.array([[0.2, 0.1, 0.06, -0.04],
                  [0.1, 0.2, -0.04, 0.06],
                  [2.5, 0.5, 0.2, 0.1],
                  [0.5, 2.5, 0.1, 0.2]])
    mm = mixed.mixed_mode(network4(F3, s))
    np.testing.assert_allclose(mm.sdd[0], [[0.1, 0.1], [2.0, 0.1]], atol=1e-12)
    np.testing.assert_allclose(mm.scc[0], [[0.3, 0.02], [3.0, 0.3]], atol=1e-12)
    np.testing.assert_allclose(mm.sdc, 0, atol=1e-12)
    np.testing.assert_allclose(mm.scd, 0, atol=1e-12)
    assert mixed.kdd_min(mm, 1e9, 5e9) == pytest.approx(2.54025, abs=1e-9)
    assert mixed.mu_dd_min(mm, 1e9, 5e9) == pytest.approx(0.99 / 0.319, abs=1e-9)
    assert mixed.kcc_min(mm, 1e9, 5e9) == pytest.approx(0.8209 / 0.12, abs=1e-9)
    assert mixed.sdd21_db(mm, 2.44e9) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert mixed.sdd12_max_db(mm, 1e9, 5e9) == pytest.approx(-20.0, abs=1e-9)


def test_kdd_takes_the_band_minimum():
    # S31 = S42 = g, S13 = S24 = r only: Sdd = [[0, r], [g, 0]],
    # K = (1 + (g r)^2) / (2 g r); g r = 0.2 gives 2.6, g r = 0.5 gives 1.25
    s = np.zeros((3, 4, 4))
    s[:, 2, 0] = s[:, 3, 1] = 4.0
    s[:, 0, 2] = s[:, 1, 3] = [0.05, 0.125, 0.05]
    mm = mixed.mixed_mode(network4(F3, s))
    assert mixed.kdd_min(mm, 1e9, 5e9) == pytest.approx(1.25)
    assert mixed.kdd_min(mm, 1e9, 1e9) == pytest.approx(2.6)
    assert mixed.mu_dd_min(mm, 1e9, 1e9) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        mixed.kdd_min(mm, 1e9, 6e9)


def test_sdc_and_scd_are_not_swapped():
    # S32 = 1 alone (N in to P out): Sdd21 = -S32/2, Scc21 = +S32/2,
    # Scd21 = (-S32)/2 = -1/2, Sdc21 = (+S32)/2 = +1/2
    s = np.zeros((4, 4))
    s[2, 1] = 1.0
    mm = mixed.mixed_mode(network4(F3, s))
    np.testing.assert_allclose(mm.sdd[:, 1, 0], -0.5)
    np.testing.assert_allclose(mm.scc[:, 1, 0], 0.5)
    np.testing.assert_allclose(mm.scd[:, 1, 0], -0.5)
    np.testing.assert_allclose(mm.sdc[:, 1, 0], 0.5)
    np.testing.assert_allclose(mm.sdd[:, 0, 1], 0.0)


def test_agrees_with_scikit_rf():
    rng = np.random.default_rng(7)
    s = rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4))
    net = network4(F3, s)
    mm = mixed.mixed_mode(net)
    ref = net.copy()
    ref.se2gmm(p=2)                 # pairs (1, 2), (3, 4); order d1 d2 c1 c2
    np.testing.assert_allclose(ref.s[:, :2, :2], mm.sdd, atol=1e-12)
    np.testing.assert_allclose(ref.s[:, :2, 2:], mm.sdc, atol=1e-12)
    np.testing.assert_allclose(ref.s[:, 2:, :2], mm.scd, atol=1e-12)
    np.testing.assert_allclose(ref.s[:, 2:, 2:], mm.scc, atol=1e-12)


def test_mixed_mode_needs_four_ports_at_50_ohm():
    two = skrf.Network(frequency=skrf.Frequency.from_f(F3, unit="Hz"),
                       s=np.zeros((3, 2, 2)), z0=50)
    with pytest.raises(ValueError):
        mixed.mixed_mode(two)
    net = network4(F3, np.eye(4) * 0.1)
    net.renormalize(75)
    with pytest.raises(ValueError):
        mixed.mixed_mode(net)


def test_imbalance_amplitude_and_phase():
    # S31 = 1/2, S42 = 1/2 at -1 dB and -10 degrees: P leads by 1 dB and 10 degrees
    s = np.zeros((4, 4), dtype=complex)
    s[2, 0] = 0.5
    s[3, 1] = 0.5 * 10 ** (-1 / 20) * cmath.exp(-1j * math.radians(10))
    amp, phase = mixed.imbalance(network4(F3, s), 2.44e9)
    assert amp == pytest.approx(1.0, abs=1e-9)
    assert phase == pytest.approx(10.0, abs=1e-9)


def test_imbalance_phase_near_180_interpolates():
    # +179 then -179 degrees: half way in log f lies at 180, not 0
    f = np.array([1e9, 4e9])
    s = np.zeros((2, 4, 4), dtype=complex)
    s[:, 2, 0] = 0.5
    s[:, 3, 1] = 0.5 * np.exp(-1j * np.radians([179.0, -179.0]))
    amp, phase = mixed.imbalance(network4(f, s), 2e9)
    assert abs(phase) == pytest.approx(180.0, abs=1e-9)


# WORST CORNER
@pytest.mark.parametrize("values", [{"tt": 9.0, "ss": 8.5}, {"ss": 8.5, "tt": 9.0}])
def test_worst_corner_lower_bound(values):
    assert mixed.worst_corner(values, lower=8.0) == ("ss", 8.5)


@pytest.mark.parametrize("values", [{"tt": -32.0, "ff": -28.5},
                                    {"ff": -28.5, "tt": -32.0}])
def test_worst_corner_upper_bound_on_sdd12(values):
    assert mixed.worst_corner(values, upper=-25.0) == ("ff", -28.5)


# SWEEPS
def test_sparam_control4_text():
    text = mixed.sparam_control4("s.txt", 1e9, 1e10, 10)
    lines = text.strip().splitlines()
    assert lines[0] == "sp dec 10 1000000000 10000000000"
    assert lines[-1].split()[:4] == ["wrdata", "s.txt", "S_1_1", "S_2_1"]
    assert lines[-1].split()[2:] == mixed.SP4_NAMES
    assert len(mixed.SP4_NAMES) == 16 and mixed.SP4_NAMES[4] == "S_1_2"
    assert ".control" not in text
    assert mixed.band_control4("s.txt", 2.4e9, 2.48e9, 5).startswith(
        "sp lin 5 2400000000 2480000000\n")
    for args in ((2.4e9, 2.48e9, 1), (2.48e9, 2.4e9, 5), (0, 2.4e9, 5)):
        with pytest.raises(ValueError):
            mixed.band_control4("s.txt", *args)


# DAMAGED OR MISSING OUTPUT
def rewrite(src, dst, edit):
    lines = src.read_text().splitlines()
    dst.write_text("".join(edit(i, line) + "\n" for i, line in enumerate(lines)))
    return dst


def test_truncated_last_row_fails(runs, tmp_path):
    with pytest.raises(SpiceError, match="truncated"):
        mixed.read_network4(cut_mid_row(runs["pads"], tmp_path / "cut.txt"))
    with pytest.raises(SpiceError, match="truncated"):
        mixed.read_network4(cut_in_last_field(runs["pads"], tmp_path / "cut2.txt"))


def test_short_rows_fail(runs, tmp_path):
    # every data row one number short of the 33 the header names
    path = rewrite(runs["pads"], tmp_path / "short.txt",
                   lambda i, line: line if i == 0 else " ".join(line.split()[:-1]))
    with pytest.raises(SpiceError, match="columns"):
        mixed.read_network4(path)


def test_missing_column_fails(runs, tmp_path):
    # the last column gone from header and rows: S_4_4 reads as real
    path = rewrite(runs["pads"], tmp_path / "real.txt",
                   lambda i, line: " ".join(line.split()[:-1]))
    with pytest.raises(SpiceError, match="real"):
        mixed.read_network4(path)
    # the last pair gone: S_4_4 is not there at all
    path = rewrite(runs["pads"], tmp_path / "fifteen.txt",
                   lambda i, line: " ".join(line.split()[:-2]))
    with pytest.raises(SpiceError, match="not in file"):
        mixed.read_network4(path)


def test_two_port_file_fails(tmp_path):
    p = tmp_path / "two.txt"
    p.write_text(" frequency S_1_1 S_1_1 S_2_1 S_2_1\n 1e9 0 0 0.5 0 \n")
    with pytest.raises(SpiceError, match="not in file"):
        mixed.read_network4(p)


def test_falling_frequencies_fail(runs, tmp_path):
    lines = runs["pads"].read_text().splitlines(keepends=True)
    path = tmp_path / "falling.txt"
    path.write_text(lines[0] + "".join(reversed(lines[1:])))
    with pytest.raises(SpiceError, match="rising"):
        mixed.read_network4(path)


def test_empty_and_missing_output_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SpiceError, match="empty"):
        mixed.read_network4(tmp_path / "empty.txt")
    with pytest.raises(SpiceError, match="missing"):
        mixed.read_network4(tmp_path / "s.txt")
