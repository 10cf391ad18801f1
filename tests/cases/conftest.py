import pathlib
import sys

import pytest

CASES = pathlib.Path(__file__).resolve().parent
ROOT = CASES.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rovfbb import spice  # noqa: E402


def deck(name: str, control: str = "", extra: str = "") -> str:
    """Deck tests/cases/NAME with ``extra`` netlist lines and a control block (``set
    num_threads=1`` + ``control``) put before its .end."""
    text = (CASES / name).read_text()
    lines = text.rstrip().splitlines()
    assert lines[-1].strip().lower() == ".end", f"{name} must end in .end"
    body = "\n".join(lines[:-1]) + "\n"
    if extra:
        body += extra.rstrip("\n") + "\n"
    if control:
        body += ".control\nset num_threads=1\n" + control.rstrip("\n") + "\n.endc\n"
    return body + ".end\n"


def simulate(folder, deck_name, control, name, extra=""):
    """Run a deck from tests/cases in ``folder``; return the folder."""
    spice.run(deck(deck_name, control, extra), folder, name, timeout=60)
    return pathlib.Path(folder)


# DAMAGED COPIES
def cut_mid_row(src, dst):
    """Copy with the last line cut in the middle (fewer columns, no end of line), as
    when ngspice is killed while writing."""
    text = pathlib.Path(src).read_text()
    lines = text.splitlines(keepends=True)
    last = lines[-1]
    lines[-1] = last[: len(last) // 2]
    pathlib.Path(dst).write_text("".join(lines))
    return dst


def cut_in_last_field(src, dst):
    """Copy cut inside the last number: the column count is still right."""
    text = pathlib.Path(src).read_text().rstrip()
    pathlib.Path(dst).write_text(text[:-5])
    return dst


def half_rows(src, dst):
    """Copy keeping the header and the first half of the rows: a well-formed file for
    a sweep that stopped half way."""
    lines = pathlib.Path(src).read_text().splitlines(keepends=True)
    header, rows = lines[:1], lines[1:]
    pathlib.Path(dst).write_text("".join(header + rows[: len(rows) // 2]))
    return dst


def garble(src, dst, bad="0.5O0000e-01"):
    """Copy with one field of the middle row made non-numeric."""
    lines = pathlib.Path(src).read_text().splitlines(keepends=True)
    i = len(lines) // 2
    fields = lines[i].split()
    fields[2] = bad
    lines[i] = " " + " ".join(fields) + " \n"
    pathlib.Path(dst).write_text("".join(lines))
    return dst


@pytest.fixture(scope="session")
def sims(tmp_path_factory):
    """The decks every test module shares, simulated once per session."""
    from rovfbb import noise, rf

    top = tmp_path_factory.mktemp("sims")
    out = {}
    d = simulate(top / "pad_sp", "pad_sparam.sp",
                 rf.sparam_control("s.txt", 1e9, 1e10, 10), "pad_sp")
    out["pad_sp"] = d / "s.txt"
    d = simulate(top / "fb", "gain_fb.sp",
                 rf.sparam_control("s.txt", 1e9, 1e10, 10), "fb")
    out["fb"] = d / "s.txt"
    d = simulate(top / "fb_swapped", "gain_fb_swapped.sp",
                 rf.sparam_control("s.txt", 1e9, 1e10, 10), "fb_swapped")
    out["fb_swapped"] = d / "s.txt"
    for tag, temp in (("290", 16.85), ("343", 70.0)):
        d = simulate(top / f"pad_nz_{tag}", "pad_noise.sp",
                     noise.noise_control("n.txt", "out", "Vs", 1e9, 1e10, 10),
                     f"pad_nz_{tag}", extra=f".temp {temp}")
        out[f"pad_nz_{tag}"] = d / "n.txt"
    d = simulate(top / "pad_nz_noisy", "pad_noise_noisy_load.sp",
                 noise.noise_control("n.txt", "out", "Vs", 1e9, 1e10, 10),
                 "pad_nz_noisy", extra=".temp 16.85")
    out["pad_nz_noisy"] = d / "n.txt"
    return out
