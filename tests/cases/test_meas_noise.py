import math

import numpy as np
import pytest

from conftest import (cut_in_last_field, cut_mid_row, garble, half_rows,
                      simulate)
from rovfbb import noise, spice
from rovfbb.spice import SpiceError

K = 1.380649e-23
T0 = 290.0
# A matched pad of loss L = 4 (6.02 dB) at physical temperature T has
# F = 1 + (L - 1) T / T0: 4 at 290 K (6.0206 dB), and at 70 C
# 1 + 3 * 343.15 / 290 = 4.54983 (6.5799 dB).
NF_290 = 10 * math.log10(4.0)
NF_343 = 10 * math.log10(1 + 3 * 343.15 / 290)


def test_constants():
    assert noise.K_BOLTZMANN == 1.380649e-23
    assert noise.T0 == 290.0


def test_pad_nf_at_290k(sims):
    nz = noise.read_noise(sims["pad_nz_290"])
    for f in (1e9, 2.44e9, 1e10):
        assert noise.nf_db(nz, f, 16.85) == pytest.approx(6.02, abs=0.05)
        assert noise.nf_db(nz, f, 16.85) == pytest.approx(NF_290, abs=1e-3)


def test_pad_nf_at_70c(sims):
    nz = noise.read_noise(sims["pad_nz_343"])
    assert noise.nf_db(nz, 2.44e9, 70.0) == pytest.approx(6.58, abs=0.05)
    assert noise.nf_db(nz, 2.44e9, 70.0) == pytest.approx(NF_343, abs=1e-3)
    # the source resistor's own noise (at 343.15 K) must be taken out:
    # left in, the figure would read 10 log10(4 * 343.15 / 290) = 6.75 dB
    vin2 = nz["inoise"][0] ** 2
    assert 10 * math.log10(vin2 / (4 * K * T0 * 50)) == pytest.approx(6.751, abs=2e-3)


def test_pad_gain_from_emf(sims):
    # EMF -> port 1 halves, the pad halves again
    nz = noise.read_noise(sims["pad_nz_290"])
    np.testing.assert_allclose(nz["gain"], 0.25, rtol=1e-6)
    assert set(nz) >= {"freq", "inoise", "onoise"}
    assert len(nz["freq"]) == 11


def test_noisy_load_changes_nf(sims):
    quiet = noise.read_noise(sims["pad_nz_290"])
    loud = noise.read_noise(sims["pad_nz_noisy"])
    nf_q = noise.nf_db(quiet, 2.44e9, 16.85)
    nf_l = noise.nf_db(loud, 2.44e9, 16.85)
    # a 50 ohm load at 290 K doubles the output noise of a matched pad
    # (its source side is 50 ohm at 290 K too): F = 8, 9.03 dB
    assert nf_l - nf_q > 1.0
    assert nf_l == pytest.approx(10 * math.log10(8), abs=0.05)


def test_noise_runs_in_a_klu_deck(tmp_path):
    # ngspice 45 stops noise under option klu ("not (yet) supported")
    ctl = noise.noise_control("n.txt", "out", "Vs", 1e9, 1e10, 1)
    simulate(tmp_path, "pad_noise.sp", ctl, "klu", extra=".option klu\n.temp 16.85")
    nz = noise.read_noise(tmp_path / "n.txt")
    assert noise.nf_db(nz, 2.44e9, 16.85) == pytest.approx(NF_290, abs=1e-3)


# RESISTOR NOISE TEMPERATURE IN NGSPICE
RES_DECK = """* one noisy 50 ohm resistor seen through a noiseless 50 ohm source
Vs s 0 dc 0 ac 1
Rs s n 50 noisy=0
Rn n 0 50 {opt}
{temp}
.control
set num_threads=1
{control}.endc
.end
"""


def resistor_temperature(tmp_path, name, opt="", temp=""):
    ctl = noise.noise_control("n.txt", "n", "Vs", 1e9, 1e10, 1)
    spice.run(RES_DECK.format(opt=opt, temp=temp, control=ctl), tmp_path, name)
    nz = noise.read_noise(tmp_path / "n.txt")
    # onoise^2 = 4 k T R / 4 across the two 50 ohm halves
    return nz["onoise"][0] ** 2 / (K * 50)


@pytest.mark.parametrize("temp_c", [16.85, 70.0])
def test_dot_temp_sets_resistor_noise(tmp_path, temp_c):
    t = resistor_temperature(tmp_path, "rt", temp=f".temp {temp_c}")
    assert t == pytest.approx(temp_c + 273.15, abs=0.05)


def test_resistor_temp_parameter_is_an_offset(tmp_path):
    # why no resistor gets temp=: in this ngspice, temp=16.85 on a resistor
    # at the default 27 C is noisy at 27 + 16.85 + 273.15 = 317 K
    t = resistor_temperature(tmp_path, "rtp", opt="temp=16.85")
    assert t == pytest.approx(317.0, abs=0.1)


# SYNTHETIC KNOWN CASES
def spectra(f, vin):
    f = np.asarray(f, dtype=float)
    vin = np.broadcast_to(np.asarray(vin, dtype=float), f.shape)
    return {"freq": f, "inoise": vin, "onoise": vin / 4}


def test_nf_of_noiseless_circuit_is_zero_db_at_any_temperature():
    for temp_c in (-40.0, 16.85, 27.0, 125.0):
        vin = math.sqrt(4 * K * (temp_c + 273.15) * 50)   # the source only
        nz = spectra([1e9, 1e10], vin)
        assert noise.nf_db(nz, 2.44e9, temp_c) == pytest.approx(0.0, abs=1e-9)


def test_nf_uses_rs():
    # rs = 100, source plus an equal amount of noise at 290 K: F = 2
    vin = math.sqrt(2 * 4 * K * T0 * 100)
    nz = spectra([1e9, 1e10], vin)
    assert noise.nf_db(nz, 2.44e9, 16.85, rs=100.0) == pytest.approx(
        10 * math.log10(2), abs=1e-9)
    assert noise.nf_db(nz, 2.44e9, 16.85, rs=50.0) == pytest.approx(
        10 * math.log10(4), abs=1e-9)


def test_nf_interpolates_noise_power_in_log_f():
    f = [1e9, 1e11]
    vin = np.sqrt(4 * K * T0 * 50 * np.array([2.0, 4.0]))   # F = 2, then 4
    nz = spectra(f, vin)
    # half way in log f the noise power is the mean: F = 3
    assert noise.nf_db(nz, 1e10, 16.85) == pytest.approx(10 * math.log10(3), abs=1e-9)


@pytest.mark.parametrize("f_hz", [0.5e9, 2e10, float("nan")])
def test_nf_outside_data_raises(f_hz):
    nz = spectra([1e9, 1e10], 1e-9)
    with pytest.raises(ValueError):
        noise.nf_db(nz, f_hz, 27.0)


def test_noise_control_text():
    text = noise.noise_control("n.txt", "out", "Vs", 1e9, 1e10, 10)
    lines = text.strip().splitlines()
    assert lines[0] == "option sparse"
    assert lines[1] == "noise v(out) Vs dec 10 1000000000 10000000000"
    assert lines[2] == "setplot previous"
    assert lines[-1] == "wrdata n.txt inoise_spectrum onoise_spectrum"
    with pytest.raises(ValueError):
        noise.noise_control("n.txt", "out node", "Vs", 1e9, 1e10, 10)


# DAMAGED OR MISSING OUTPUT
def test_truncated_last_row_fails(sims, tmp_path):
    with pytest.raises(SpiceError, match="truncated"):
        noise.read_noise(cut_mid_row(sims["pad_nz_290"], tmp_path / "cut.txt"))


def test_cut_inside_last_number_fails(sims, tmp_path):
    with pytest.raises(SpiceError, match="truncated"):
        noise.read_noise(cut_in_last_field(sims["pad_nz_290"], tmp_path / "cut.txt"))


def test_half_sweep_does_not_cover_frequency(sims, tmp_path):
    nz = noise.read_noise(half_rows(sims["pad_nz_290"], tmp_path / "half.txt"))
    assert nz["freq"][-1] < 3e9
    assert noise.nf_db(nz, 2.44e9, 16.85) == pytest.approx(NF_290, abs=1e-3)
    with pytest.raises(ValueError, match="outside"):
        noise.nf_db(nz, 5e9, 16.85)


def test_garbled_field_fails(sims, tmp_path):
    with pytest.raises(SpiceError, match="non-numeric"):
        noise.read_noise(garble(sims["pad_nz_290"], tmp_path / "garbled.txt"))


def test_missing_output_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        noise.read_noise(tmp_path / "n.txt")


def test_s_parameter_file_is_not_noise(sims):
    with pytest.raises(SpiceError, match="not in file"):
        noise.read_noise(sims["pad_sp"])
