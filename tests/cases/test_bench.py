import pytest

from rovfbb import bench, spice


def test_code_bits_msb_first():
    assert bench.code_params(5) == ".param code2=1 code1=0 code0=1"
    assert bench.code_params(6) == ".param code2=1 code1=1 code0=0"
    assert bench.code_params(1) == ".param code2=0 code1=0 code0=1"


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
