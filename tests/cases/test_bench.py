import pathlib

import pytest

from rovfbb import bench, spice, trim

ROOT = pathlib.Path(__file__).resolve().parents[2]


def test_code_bits_msb_first():
    assert bench.code_params(5) == ".param code2=1 code1=0 code0=1"
    assert bench.code_params(6) == ".param code2=1 code1=1 code0=0"
    assert bench.code_params(1) == ".param code2=0 code1=0 code0=1"


def test_typical_code_deck_matches_the_trim_target():
    # Both files are written by make trim-target; an edit to one alone fails here.
    lines = (ROOT / "rovfbb/trim_code.sp").read_text().splitlines()
    assert bench.code_params(trim.TYPICAL_CODE) in lines


def test_alter_code_matches_params():
    for code in range(8):
        alters = bench.alter_code(code).split("\n")
        values = dict(line.split()[1].split("=") for line in alters if line.startswith("alterparam"))
        assert bench.code_params(code) == ".param " + " ".join(f"{k}={v}" for k, v in values.items())


def test_header_keeps_process_drops_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param MC_MM_SWITCH=1\n.include models.spice\n.temp 70\n"
                      ".param vdd=0.57\n.param vdd18=1.71\n.param vddx=3\n")
    kept = bench.Corner._models(header).splitlines()
    assert kept == ["* ss", ".param MC_MM_SWITCH=1", ".include models.spice", ".param vddx=3"]


def test_printed_reads_named_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\np_mw = 2.500000e+00\nv_b = -1.0e-03\n")
    assert bench.printed(log, "p_mw") == 2.5
    assert bench.printed(log, "v_b") == -1.0e-3


def test_printed_missing_or_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("p_mw = \nv_b failed\n")
    with pytest.raises(spice.SpiceError):
        bench.printed(log, "v_b")
    with pytest.raises((spice.SpiceError, ValueError)):
        bench.printed(log, "p_mw")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        bench.Corner()


# COIL SELF-RESONANCE
TWO_COILS = ("xla VDD D1 rovfbb_coil l=7n    $ first\n"
             "xcout D2 RFOUT sky130_fd_pr__cap_mim_m3_1 W=15 L=15\n"
             "xlb S2 VSS rovfbb_coil l=2n\n")


def test_coil_values_reads_every_coil():
    assert bench.coil_values(TWO_COILS) == pytest.approx({"xla": 7e-9, "xlb": 2e-9})


def test_coil_values_without_coils_fails():
    with pytest.raises(ValueError):
        bench.coil_values("xcout D2 RFOUT sky130_fd_pr__cap_mim_m3_1 W=15 L=15\n")


def test_self_resonance_of_a_7_nh_coil(tmp_path):
    # 7 nH with 140 fF across it resonates at 1 / (2 pi sqrt(L C)) = 5.086 GHz.
    f = bench.self_resonance(tmp_path, "x7", 7e-9)
    assert f == pytest.approx(5.086e9, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_least_self_resonance_in_both_orders(tmp_path, order):
    lines = TWO_COILS.splitlines()[::order]
    figures = bench.coils(tmp_path, "\n".join(lines) + "\n")
    assert figures["srf_over_f0_min"] == pytest.approx(5.086e9 / 2.44e9, rel=0.01)
    assert figures["srf_lb_ghz"] == pytest.approx(17.8, rel=0.01)


def test_peak_at_the_sweep_edge_fails():
    import numpy as np
    with pytest.raises(ValueError):
        bench.peak_frequency(np.array([1e9, 2e9, 3e9]), np.array([3.0, 2.0, 1.0]))


# BODY CURRENT
def test_body_current_known_answer():
    # 0.38 V open, 8 kOhm source, 0.37 V under load: 1.25 uA into the p-wells
    assert bench.body_current_ua(0.38, 8e3, 0.37) == pytest.approx(1.25)
    assert bench.body_current_ua(0.37, 8e3, 0.38) == pytest.approx(-1.25)


@pytest.mark.parametrize("r_th", [0.0, -8e3, float("nan")])
def test_body_current_without_a_source_resistance_fails(r_th):
    with pytest.raises(ValueError):
        bench.body_current_ua(0.38, r_th, 0.37)
