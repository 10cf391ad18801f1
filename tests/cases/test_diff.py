import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from rovfbb import diff, mixed, resistance, spice, trim_target

VALUES = {"rgate_m1": 4.5, "rdrain_m1": 0.6, "rsource_m1": 0.7, "rgate_m2": 5.3, "rdrain_m2": 1.0,
          "rsource_m2": 0.5, "rtop_c4": 0.85, "rtop_cout": 0.3}


# SUPPLIES FROM THE SINGLE-ENDED TESTBENCH
def test_supplies_stop_before_the_input():
    text = diff.supplies((ROOT / "benches/rovfbb_tb.sp").read_text())
    assert "Vdd vdd 0 {vdd}" in text and "Bsense vdd18 isense" in text and "Rpd pdin pd 1k" in text
    assert "Cdc" not in text and "xdut" not in text and "rovfbb_tb" not in text


def test_supplies_without_an_input_section_fail():
    with pytest.raises(ValueError):
        diff.supplies("* title\nVdd vdd 0 {vdd}\nxdut a b rovfbb_lna\n")
    with pytest.raises(ValueError):
        diff.supplies("* title\nVdd vdd 0 0.6\n* INPUT\n")


def test_kick_replaces_the_one_vdd_source():
    text = diff.kicked_supplies("Vdd vdd 0 {vdd}\nVdd18 vdd18 0 {vdd18}\n")
    assert text.splitlines() == ["Vdd vdd 0 pwl(0 {vdd} 2e-08 {vdd} 2.005e-08 {vdd+0.05} 2.01e-08 {vdd})",
                                 "Vdd18 vdd18 0 {vdd18}"]
    for bad in ("Vdd18 vdd18 0 {vdd18}\n", "Vdd vdd 0 {vdd}\nVdd vdd 0 {vdd}\n"):
        with pytest.raises(ValueError):
            diff.kicked_supplies(bad)


# RINGING AFTER THE KICK
def decay(tau):
    t = np.linspace(0, diff.KICK_STOP, 12001)
    v = np.where(t >= diff.KICK_AT, np.exp(-(t - diff.KICK_AT) / tau), 0.0) + 0.3
    return t, v


def test_ringing_known_decay():
    # the late window starts 80 ns after the kick: exp(-80 / 40) = 0.1353
    assert diff.ringing(*decay(40e-9)) == pytest.approx(math.exp(-2), rel=1e-3)


def test_ringing_that_grows_reads_above_one():
    t, v = decay(40e-9)
    grown = np.where(t >= diff.KICK_AT, 0.3 + 0.01 * np.exp((t - diff.KICK_AT) / 40e-9), 0.3)
    assert diff.ringing(t, grown) == pytest.approx(math.exp(2), rel=1e-3)


def test_ringing_of_a_short_or_still_waveform_fails():
    t, v = decay(40e-9)
    with pytest.raises(ValueError):
        diff.ringing(t[: len(t) // 2], v[: len(t) // 2])
    with pytest.raises(ValueError):
        diff.ringing(t, np.full_like(t, 0.3))
    with pytest.raises(ValueError):
        diff.ringing(t[t >= diff.KICK_AT], v[t >= diff.KICK_AT])


# SPIRALS
def test_spiral_values_of_the_top_level():
    spirals = diff.spiral_values(diff.TOP.read_text())
    assert spirals == pytest.approx({"xl5": 7.2e-9, "xl4": 7.2e-9, "xlload": 7.2e-9})
    with pytest.raises(ValueError):
        diff.spiral_values("xls S1 VSS rovfbb_coil l=2.13n\n")


def test_spiral_resonance_end_to_end(tmp_path):
    # 7.2 nH with 144 fF across the ends: 1 / (2 pi sqrt(L C)) = 4.943 GHz
    assert diff.spiral_resonance(tmp_path, "x72", 7.2e-9) == pytest.approx(4.943e9, rel=0.01)


@pytest.mark.parametrize("k", [0.0, 0.5])
def test_coupling_moves_only_the_common_mode(tmp_path, k):
    # Ends to ends: 7.2 nH whatever k. Ends joined to the tap: two halves of
    # 7.2 / (2 (1 + k)) nH, each (1 - k) of that in the common mode, in parallel.
    deck = "\n".join([
        "* spiral modes", f".include {ROOT / 'lna/rovfbb_coil_ct.sp'}",
        f"xdm a 0 ctd rovfbb_coil_ct l=7.2n k={k}", "Rct ctd 0 1e9", "Idm 0 a dc 0 ac 1",
        f"xcm c c ct rovfbb_coil_ct l=7.2n k={k}", "Icm ct c dc 0 ac 1", "Rc c 0 1e-6",
        ".control", "ac lin 1 0.5g 0.5g",
        "let l_dm = imag(v(a)) / (2 * 3.14159265 * 0.5e9)",
        "let l_cm = imag(v(c) - v(ct)) / (2 * 3.14159265 * 0.5e9)", "print l_dm l_cm", ".endc", ".end"])
    log = spice.run(deck, tmp_path, "modes")
    from rovfbb.bench import printed
    winding = 1 / (1 - (2 * math.pi * 0.5e9) ** 2 * 7.2e-9 * 144e-15)
    assert printed(log, "l_dm") == pytest.approx(7.2e-9 * winding, rel=0.01)
    assert printed(log, "l_cm") == pytest.approx(7.2e-9 / (2 * (1 + k)) * (1 - k) / 2, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_least_source_coil_in_both_orders(tmp_path, order):
    lines = ["xlsp S1P VSS rovfbb_coil l=2n", "xlsn S1N VSS rovfbb_coil l=3n",
             "xl5 D1P D1N VDD rovfbb_coil_ct l=7.2n k={coupling}"][::order]
    figures = diff.coils(tmp_path, "\n".join(lines) + "\n")
    # 3 nH with 60 fF: 11.86 GHz; 2 nH with 40 fF: 17.8 GHz
    assert figures["srf_source_min_ghz"] == pytest.approx(11.86, rel=0.01)
    assert figures["srf_lsp_ghz"] == pytest.approx(17.8, rel=0.01)
    assert figures["srf_over_f0_min"] == pytest.approx(4.943 / 2.44, rel=0.01)


# ROUTE ESTIMATES
def test_route_ohms_of_each_input():
    top = diff.TOP.read_text()
    assert diff.route_ohms("rrfinp", top) == pytest.approx(0.2)
    assert diff.route_ohms("rs2n", top) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        diff.route_ohms("rrfin", top)


# DEVICE ESTIMATES ON BOTH SIDES
def lines_of(text, cell):
    body = text.split(f".subckt {cell} ")[1].split(".ends")[0]
    return {words[0]: words for words in (line.split() for line in body.splitlines()[1:]) if words}


def test_each_side_gets_its_own_inner_nets():
    text = resistance.with_series_resistance((CASES / "diff_pair_cells.sp").read_text(), VALUES)
    cs = lines_of(text, "rovfbb_cs2")
    assert cs["XM1P"][1:5] == ["rdrain_m1_dp_inner", "rgate_m1_dp_inner", "rsource_m1_dp_inner", "B"]
    assert cs["XM1N"][1:5] == ["rdrain_m1_dn_inner", "rgate_m1_dn_inner", "rsource_m1_dn_inner", "B"]
    assert cs["Rrgate_m1_dp"][1:] == ["GP", "rgate_m1_dp_inner", "4.5"]
    assert cs["Rrgate_m1_dn"][1:] == ["GN", "rgate_m1_dn_inner", "4.5"]
    assert cs["XCexN"][1:3] == ["GN", "SN"]
    cg = lines_of(text, "rovfbb_cg2")
    assert cg["Rrgate_m2_dp"][1:] == ["G", "rgate_m2_dp_inner", "5.3"]
    assert cg["Rrsource_m2_dn"][1:] == ["S2N", "rsource_m2_dn_inner", "0.5"]
    assert [cg[name][1] for name in ("XC4P1", "XC4P2", "XC4N1")] == [
        "rtop_c4_d1p_inner", "rtop_c4_d1p_inner", "rtop_c4_d1n_inner"]
    assert cg["XCdP"][1:3] == ["DP", "VSS"]
    core = lines_of(text, "rovfbb_diff_core")
    assert core["Rrtop_cout_d2p"][1:] == ["D2P", "rtop_cout_d2p_inner", "0.3"]
    assert core["xcoutn"][1:3] == ["rtop_cout_d2n_inner", "RFOUTN"]


def test_a_missing_side_fails():
    text = (CASES / "diff_pair_cells.sp").read_text().replace("XM1N DN GN SN B", "XM1N DX GN SN B")
    with pytest.raises(resistance.EstimateError):
        resistance.with_series_resistance(text, VALUES)


# TRIM TARGET
def test_differential_target_from_the_pads(tmp_path, monkeypatch):
    from conftest import simulate
    simulate(tmp_path, "mixed_pads.sp", mixed.band_control4(
        f"trim_band_{trim_target.TYPICAL_CODE}.txt", 2.4e9, 2.48e9, 5), "pads")
    target = tmp_path / "trim_diff.py"
    monkeypatch.setattr(trim_target, "DIFF_TARGET", target)
    assert trim_target.main(["--diff", str(tmp_path)]) == 0
    assert "S21_TYP = -6.0206\n" in target.read_text()
    assert f"TYPICAL_CODE = {trim_target.TYPICAL_CODE}\n" in target.read_text()


def test_differential_target_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_target, "DIFF_TARGET", tmp_path / "trim_diff.py")
    with pytest.raises(spice.SpiceError):
        trim_target.main(["--diff", str(tmp_path)])
    assert not (tmp_path / "trim_diff.py").exists()
