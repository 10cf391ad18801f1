import numpy as np
import pytest

from conftest import CASES, deck
from rovfbb import spice
from rovfbb.spice import SpiceError, read_wrdata

TINY_RC = """* resistive divider
V1 a 0 dc 1 ac 1
R1 a b 1k
R2 b 0 1k
"""


def control_deck(control: str) -> str:
    return (TINY_RC + ".control\nset num_threads=1\n" + control
            + "\n.endc\n.end\n")


# RUN()
def test_run_returns_log(tmp_path):
    log = spice.run(control_deck("op\nprint v(b)"), tmp_path, "ok")
    assert log == tmp_path / "ok.log"
    assert (tmp_path / "ok.sp").read_text().startswith("* resistive divider")
    assert "v(b) = 5.000000e-01" in log.read_text()


def test_run_unknown_model_raises(tmp_path):
    text = (CASES / "bad_model.sp").read_text()
    with pytest.raises(SpiceError) as err:
        spice.run(text, tmp_path, "bad_model")
    msg = str(err.value)
    # the message carries the log's own words
    assert "could not find a valid modelname" in msg
    assert "bad_model.log" in msg


def test_run_missing_vector_raises_although_exit_is_zero(tmp_path):
    with pytest.raises(SpiceError, match="no such vector"):
        spice.run(control_deck("op\nwrdata x.txt v(nosuch)"), tmp_path, "nv")


def test_run_failed_meas_raises(tmp_path):
    ctl = "ac lin 3 1k 3k\nmeas ac m1 when vm(b)=7"
    with pytest.raises(SpiceError, match="failed"):
        spice.run(control_deck(ctl), tmp_path, "meas")


def test_run_without_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(control_deck("op"), tmp_path, "nopath")


def test_run_timeout_raises(tmp_path):
    ctl = "tran 1p 10m"
    with pytest.raises(SpiceError, match="timed out"):
        spice.run(control_deck(ctl), tmp_path, "slow", timeout=1.0)


def test_run_rejects_path_as_name(tmp_path):
    with pytest.raises(ValueError):
        spice.run(control_deck("op"), tmp_path, "../escape")


# WRDATA LAYOUT, REAL
@pytest.fixture(scope="module")
def mixed(tmp_path_factory):
    d = tmp_path_factory.mktemp("mixed")
    spice.run((CASES / "mixed_vectors.sp").read_text(), d, "mixed")
    return d


@pytest.mark.parametrize("fname", ["multi.txt", "single.txt"])
def test_wrdata_real_and_complex_columns(mixed, fname):
    d = read_wrdata(mixed / fname, ["mag21", "S_2_1", "v(out)"])
    f = d["scale"]
    # dec 4 from 1e9 to 1e10: 5 points, both ends included
    assert len(f) == 5
    np.testing.assert_allclose(f, 1e9 * 10 ** (np.arange(5) / 4), rtol=1e-8)
    assert not np.iscomplexobj(d["mag21"])
    assert np.iscomplexobj(d["S_2_1"]) and np.iscomplexobj(d["v(out)"])
    np.testing.assert_allclose(d["mag21"], 0.5, rtol=1e-7)
    np.testing.assert_allclose(d["S_2_1"], 0.5 + 0j, rtol=1e-7, atol=1e-9)


def test_wrdata_layouts_agree(mixed):
    names = ["mag21", "S_2_1", "v(OUT)"]
    a = read_wrdata(mixed / "multi.txt", names)
    b = read_wrdata(mixed / "single.txt", names)
    for k in ["scale"] + names:
        np.testing.assert_array_equal(a[k], b[k])


def test_wrdata_file_layout_is_as_documented(mixed):
    multi = (mixed / "multi.txt").read_text().splitlines()
    single = (mixed / "single.txt").read_text().splitlines()
    assert multi[0].split() == ["frequency", "mag21", "frequency", "S_2_1",
                                "S_2_1", "frequency", "v(OUT)", "v(OUT)"]
    assert single[0].split() == ["frequency", "mag21", "S_2_1", "S_2_1",
                                 "v(OUT)", "v(OUT)"]
    assert len(multi[1].split()) == 8 and len(single[1].split()) == 6


def test_wrdata_without_header_is_refused(mixed):
    with pytest.raises(SpiceError, match="wr_vecnames"):
        read_wrdata(mixed / "nohead.txt", ["mag21", "S_2_1"])


def test_wrdata_named_vector_absent(mixed):
    with pytest.raises(SpiceError, match="not in file"):
        read_wrdata(mixed / "single.txt", ["mag21", "S_1_1"])


# WRDATA, DAMAGED FILES
HEADER = " frequency       a               b               b\n"
ROWS = [
    " 1.00000000e+09  1.00000000e+00  2.00000000e+00  3.00000000e+00 \n",
    " 2.00000000e+09  4.00000000e+00  5.00000000e+00  6.00000000e+00 \n",
    " 3.00000000e+09  7.00000000e+00  8.00000000e+00  9.00000000e+00 \n",
]


def write(tmp_path, text, name="w.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_wrdata_handwritten_good(tmp_path):
    d = read_wrdata(write(tmp_path, HEADER + "".join(ROWS)), ["a", "b"])
    np.testing.assert_array_equal(d["scale"], [1e9, 2e9, 3e9])
    np.testing.assert_array_equal(d["a"], [1.0, 4.0, 7.0])
    np.testing.assert_array_equal(d["b"], [2 + 3j, 5 + 6j, 8 + 9j])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_wrdata(tmp_path / "never.txt", ["a"])


def test_wrdata_empty_file(tmp_path):
    with pytest.raises(SpiceError, match="empty"):
        read_wrdata(write(tmp_path, ""), ["a"])


def test_wrdata_header_only(tmp_path):
    with pytest.raises(SpiceError, match="no data rows"):
        read_wrdata(write(tmp_path, HEADER), ["a"])


def test_wrdata_short_row(tmp_path):
    text = HEADER + ROWS[0] + " 2.00000000e+09  4.00000000e+00 \n" + ROWS[2]
    with pytest.raises(SpiceError, match="columns"):
        read_wrdata(write(tmp_path, text), ["a", "b"])


def test_wrdata_last_line_cut(tmp_path):
    text = HEADER + ROWS[0] + ROWS[1] + ROWS[2][:40]
    with pytest.raises(SpiceError, match="truncated"):
        read_wrdata(write(tmp_path, text), ["a", "b"])


def test_wrdata_non_numeric(tmp_path):
    text = HEADER + ROWS[0] + ROWS[1].replace("5.00000000e+00", "5.0000x000e+00") + ROWS[2]
    with pytest.raises(SpiceError, match="non-numeric"):
        read_wrdata(write(tmp_path, text), ["a", "b"])


def test_wrdata_nan(tmp_path):
    text = HEADER + ROWS[0] + ROWS[1].replace("5.00000000e+00", "nan") + ROWS[2]
    with pytest.raises(SpiceError, match="non-finite"):
        read_wrdata(write(tmp_path, text), ["a", "b"])


def test_wrdata_non_monotonic_scale(tmp_path):
    text = HEADER + ROWS[0] + ROWS[2] + ROWS[1]
    with pytest.raises(SpiceError, match="monotonic"):
        read_wrdata(write(tmp_path, text), ["a", "b"])


def test_wrdata_decreasing_scale_is_monotonic(tmp_path):
    d = read_wrdata(write(tmp_path, HEADER + "".join(ROWS[::-1])), ["a"])
    np.testing.assert_array_equal(d["a"], [7.0, 4.0, 1.0])


def test_wrdata_repeated_scale_must_match(tmp_path):
    header = " frequency a frequency b b\n"
    good = " 1e9 1 1e9 2 3 \n 2e9 4 2e9 5 6 \n"
    d = read_wrdata(write(tmp_path, header + good), ["a", "b"])
    np.testing.assert_array_equal(d["b"], [2 + 3j, 5 + 6j])
    bad = " 1e9 1 1e9 2 3 \n 2e9 4 2.5e9 5 6 \n"
    with pytest.raises(SpiceError, match="differs"):
        read_wrdata(write(tmp_path, header + bad, "bad.txt"), ["a", "b"])


def test_deck_helper_places_control_before_end():
    text = deck("pad_sparam.sp", "op", extra=".temp 70")
    lines = text.strip().splitlines()
    assert lines[-1] == ".end"
    assert lines.index(".temp 70") < lines.index(".control") < lines.index(".endc")
    assert "set num_threads=1" in lines
