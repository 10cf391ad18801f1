import math
import os
import pathlib
import re

import pytest

from rovfbb import noise, spice

ROOT = pathlib.Path(__file__).resolve().parents[2]
LEAVES = ["rovfbb_cs", "rovfbb_cg", "rovfbb_mirror", "rovfbb_ladder", "rovfbb_sense"]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined"


def cards(path):
    text = path.read_text().replace("\n+", " ")
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith(("*", "."))]


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_holds_kit_devices_and_wire_estimates_only(cell):
    path = ROOT / "build/netlists" / f"{cell}.spice"
    assert path.exists(), f"{path} missing: run make netlists"
    for card in cards(path):
        name = card[0].upper()
        if name.startswith("C"):
            assert name.startswith("CW"), f"{cell}: {card[0]} is an ideal capacitor"
            continue
        assert name.startswith("X"), f"{cell}: {card[0]} is not a kit device"
        model = next(word for word in card[1:] if word.startswith("sky130_fd_pr__"))
        if "fet" in model:
            sizes = dict(word.split("=", 1) for word in card if "=" in word)
            for key in ("ad", "as", "pd", "ps"):
                assert key in sizes and sizes[key] not in ("0", "'0'"), f"{cell}: {card[0]} has no {key}"


@pytest.mark.parametrize("level, wires", [("rovfbb_lna", True), ("rovfbb_core", False)])
def test_upper_levels_have_no_ideal_sources_and_no_m_on_own_cells(level, wires):
    for card in cards(ROOT / "lna" / f"{level}.sp"):
        name = card[0].upper()
        assert name[0] in ("XCR" if wires else "X"), f"{level}: {card[0]} is not a cell or a kit device"
        if name[0] == "C":
            assert name.startswith("CW")
        if name[0] == "R":
            assert card[2].upper() == card[1].upper() + "_CORE", f"{card[0]} is not a route estimate at a pin"
        if card[-1].startswith("rovfbb_") or any(w.startswith("rovfbb_") for w in card):
            assert not any(re.match(r"m=", w, re.I) for w in card), f"{card[0]} carries m="


def test_poly_resistor_is_noisy(tmp_path):
    # A res_high_po must show 4 k T R in .noise, or the choke and ladder noise vanish from NF.
    if not KIT.exists():
        pytest.fail(f"no SKY130 models under {KIT}")
    deck = "\n".join([
        "* res_high_po noise",
        f".include {KIT}/continuous/parameters_fet_tt.spice",
        f".include {KIT}/continuous/parameters_res_nom.spice",
        f".include {KIT}/continuous/parameters_cap_nom.spice",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/models_global.spice",
        f".include {KIT}/continuous/models_resistors.spice",
        f".include {KIT}/continuous/models_capacitors.spice",
        ".temp 16.85",
        "vsrc a 0 dc 1 ac 1",
        "xr a b 0 sky130_fd_pr__res_high_po W=0.35 L=60",
        "rload b 0 1e9 noisy=0",
        ".control", "set num_threads=1", "op", "let r_ohm = (v(a) - v(b)) * 1e9 / v(b)", "print r_ohm",
        noise.noise_control("rnoise.txt", "b", "vsrc", 1e6, 1e7, 2).rstrip(),
        ".endc", ".end"])
    log = spice.run(deck, tmp_path, "rnoise")
    r_ohm = next(float(line.split()[2]) for line in log.read_text().splitlines()
                 if line.startswith("r_ohm ="))
    onoise = noise.read_noise(tmp_path / "rnoise.txt")["onoise"][0]
    expected = math.sqrt(4 * 1.380649e-23 * 290.0 * r_ohm)
    assert 50e3 < r_ohm < 70e3
    assert onoise == pytest.approx(expected, rel=0.05)
