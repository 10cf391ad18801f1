import math
import shutil
import struct
import sys

import pytest

from conftest import CASES, ROOT, garble
from rovfbb import rf
from rovfbb.spice import SpiceError

sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402

CONFIG = CASES / "plots_config.toml"
MODEL = CASES / "plots_model_codes.csv"
SPARAM = CASES / "plots_sparam.txt"
NOISE = CASES / "plots_noise.txt"
S21_DB = 20 * math.log10(4.0)   # S21 = 4 at 2.44 GHz in plots_sparam.txt


def run_folder(tmp_path, corners=("tt", "ss_hot")):
    run = tmp_path / "spec"
    for corner in corners:
        sparam, noise, model = (run / bench / corner for bench in ("sparam", "noise", "model"))
        for folder in (sparam, noise, model):
            folder.mkdir(parents=True)
            shutil.copy(CASES / "plots_command.log", folder / "command.log")
        shutil.copy(SPARAM, sparam / "corner_plot.txt")
        for code in range(8):
            shutil.copy(SPARAM, sparam / f"corner_band_{code}.txt")
        shutil.copy(NOISE, noise / "noise_plot.txt")
        shutil.copy(MODEL, model / "model_codes.csv")
    return run


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# MODEL TABLE
def test_model_codes_are_read():
    table = plots.read_model_codes(MODEL)
    assert sorted(table) == list(range(8))
    assert table[5]["iip3_dbm"] == -10.95
    assert table[7]["iip3_dbm"] == -12.60
    assert table[0]["s21_model_db"] == 12.90 and table[0]["s21_tran_db"] == 13.00
    assert table[3]["nf_model_db"] == 2.15 and table[3]["s11_model_db"] == -16.8


def test_missing_model_codes_fails(tmp_path):
    with pytest.raises(plots.InputError, match="missing"):
        plots.read_model_codes(tmp_path / "model_codes.csv")


def edited(tmp_path, change):
    lines = MODEL.read_text().splitlines()
    path = tmp_path / "model_codes.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[:4] + [lines[4].replace("-9.90", "-9.9O")] + lines[5:],
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[3]],
    lambda lines: [lines[0].replace("iip3_dbm", "iip3")] + lines[1:],
    lambda lines: lines[:2] + [lines[2] + ",1.0"] + lines[3:],
    lambda lines: lines[:2] + [lines[2].replace("1,", "8,", 1)] + lines[3:],
    lambda lines: lines[:2] + [lines[2].replace("-8.90", "nan")] + lines[3:],
    lambda lines: [],
], ids=["letter", "short", "repeat", "header", "extra", "code", "nan", "empty"])
def test_garbled_model_codes_fails(tmp_path, change):
    with pytest.raises(plots.InputError):
        plots.read_model_codes(edited(tmp_path, change))


# NOISE FIGURE
def test_nf_curve_known_values():
    # plots_noise.txt holds F = 4, 2, 4 for a 50 ohm source at 70 C
    frequency, nf = plots.nf_curve(NOISE, 70.0)
    assert list(frequency) == [1.5e9, 2.44e9, 3.5e9]
    assert nf[1] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert nf[0] == pytest.approx(10 * math.log10(4), abs=1e-3)
    assert nf[2] == pytest.approx(10 * math.log10(4), abs=1e-3)


def test_nf_curve_uses_the_corner_temperature():
    _, hot = plots.nf_curve(NOISE, 70.0)
    _, typical = plots.nf_curve(NOISE, 27.0)
    assert typical[1] - hot[1] > 0.2


def test_garbled_noise_fails(tmp_path):
    with pytest.raises(SpiceError):
        plots.nf_curve(garble(NOISE, tmp_path / "noise_plot.txt"), 27.0)


# CURVES AGAINST FREQUENCY
def test_db_curves_known_values():
    net = rf.read_network(SPARAM)
    frequency, s21 = plots.db_curve(net, "s21")
    _, s11 = plots.db_curve(net, "s11")
    assert list(frequency) == [1.0, 2.44, 4.0]
    assert s21[1] == pytest.approx(S21_DB, abs=1e-9)
    assert s11[1] == pytest.approx(10 * math.log10(0.1 ** 2 + 0.2 ** 2), abs=1e-9)
    assert s21[2] == pytest.approx(10 * math.log10(0.3 ** 2 + 0.6 ** 2), abs=1e-9)


# S21 AGAINST CODE
def test_s21_by_code_keeps_each_code(tmp_path):
    for code in range(8):
        shutil.copy(SPARAM, tmp_path / f"corner_band_{code}.txt")
    text = SPARAM.read_text().replace("4.0000000000e+00", "2.0000000000e+00")
    (tmp_path / "corner_band_2.txt").write_text(text)
    s21 = plots.s21_by_code(tmp_path)
    assert s21[2] == pytest.approx(20 * math.log10(2.0), abs=1e-6)
    for code in (0, 1, 3, 4, 5, 6, 7):
        assert s21[code] == pytest.approx(S21_DB, abs=1e-6)


def test_s21_by_code_missing_band_fails(tmp_path):
    for code in range(7):
        shutil.copy(SPARAM, tmp_path / f"corner_band_{code}.txt")
    with pytest.raises(plots.InputError, match="corner_band_7.txt"):
        plots.s21_by_code(tmp_path)


# WHOLE RUN
def test_limits_come_from_the_configuration(tmp_path):
    data = plots.gather(run_folder(tmp_path), plots.FIGURES, CONFIG)
    assert data["limits"] == {"s21": 8.0, "s11": -7.0, "nf": 4.5, "iip3": -13.0}
    assert [corner["name"] for corner in data["corners"]] == ["tt", "ss_hot"]
    assert data["corners"][1]["code"] == 3


def test_signoff_configuration_has_every_limit():
    rows = plots.spec_rows()
    assert plots.limit(rows, "s21", "min") == 8
    assert plots.limit(rows, "s11", "max") == -7
    assert plots.limit(rows, "nf", "max") == 4.5
    assert plots.limit(rows, "iip3", "min") == -13


def test_every_figure_is_written(tmp_path, capsys):
    out = tmp_path / "png"
    assert plots.main([str(run_folder(tmp_path)), "--out", str(out), "--config", str(CONFIG)]) == 0
    for name in plots.FIGURES:
        path = out / f"{name}.png"
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 60_000
        assert b"Generated by tools/plots.py" in path.read_bytes()
    assert capsys.readouterr().out.count(".png") == 5


def test_one_figure_reads_only_its_inputs(tmp_path):
    run = run_folder(tmp_path)
    shutil.rmtree(run / "model")
    out = tmp_path / "png"
    assert plots.main([str(run), "--out", str(out), "--config", str(CONFIG),
                       "--figure", "s21_code"]) == 0
    assert [path.name for path in out.iterdir()] == ["s21_code.png"]


@pytest.mark.parametrize("damage, message", [
    (lambda run: shutil.rmtree(run / "sparam/ss_hot"), "corner ss_hot"),
    (lambda run: shutil.rmtree(run / "model/tt"), "no model folder for corner tt"),
    (lambda run: (run / "noise/ss_hot/noise_plot.txt").unlink(), "noise_plot.txt: missing"),
    (lambda run: (run / "sparam/tt/corner_plot.txt").unlink(), "corner_plot.txt: missing"),
    (lambda run: (run / "sparam/tt/command.log").unlink(), "command.log: missing"),
    (lambda run: garble(SPARAM, run / "sparam/ss_hot/corner_band_4.txt"), "corner_band_4.txt"),
    (lambda run: (run / "model/ss_hot/model_codes.csv").write_text("code,iip3_dbm\n0,-9\n"),
     "header"),
], ids=["corner", "model", "noise", "plot", "log", "band", "csv"])
def test_damaged_run_fails(tmp_path, capsys, damage, message):
    run = run_folder(tmp_path)
    damage(run)
    out = tmp_path / "png"
    assert plots.main([str(run), "--out", str(out), "--config", str(CONFIG)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
