import argparse
import os
import pathlib
import sys

import numpy as np

from . import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches/sense_tb.sp"

# The loop is broken at the gate of the amplifier's X input, so the gain is read
# into an open gate from Ms's few kOhm (design review R30).
CELL = "rovfbb_sense"
GATE_DEVICE = "XMA1"
GATE_NET = "X"
OPEN_NET = "X_OPEN"

# VB load, the ladder's 5.1 pF of MIM and the wells, with room both ways.
LOADS_PF = (4.0, 5.7, 7.0, 10.0)
SWEEP = "dec 40 10 1g"


class NetlistError(ValueError):
    pass


def open_gate(text, cell=CELL, device=GATE_DEVICE, net=GATE_NET, opened=OPEN_NET):
    """The netlist with the device's gate moved from net to a new last port of the cell."""
    lines = text.replace("\n+", " ").splitlines()
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words[:1] and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise NetlistError(f"no subcircuit {cell}")

    body = range(start + 1, end)
    nets = {word.lower() for index in body for word in lines[index].split()[1:]}
    nets.update(word.lower() for word in lines[start].split()[2:])
    if opened.lower() in nets:
        raise NetlistError(f"{cell} already has a net {opened}")

    found = [index for index in body if lines[index].split()[:1] and
             lines[index].split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise NetlistError(f"{cell} holds {len(found)} instances named {device}")
    words = lines[found[0]].split()
    if len(words) < 5 or words[2].lower() != net.lower():
        raise NetlistError(f"{cell}: the gate of {device} is not on {net}")
    words[2] = opened
    lines[found[0]] = " ".join(words)
    lines[start] = f"{lines[start].rstrip()} {opened}"
    return "\n".join(lines) + "\n"


def margin(frequency, gain):
    """(phase margin in degrees, crossover in Hz, low-frequency gain in dB) of a loop gain."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    below = np.nonzero(magnitude < 1.0)[0]
    if magnitude[0] <= 1.0 or len(below) == 0:
        raise ValueError(f"the loop gain does not cross 1 (it starts at {magnitude[0]:.3g})")
    k = below[0]
    x = np.log10(frequency[k - 1:k + 1])
    y = np.log10(magnitude[k - 1:k + 1])
    share = y[0] / (y[0] - y[1])
    crossover = 10 ** (x[0] + share * (x[1] - x[0]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at, crossover, 20 * np.log10(magnitude[0])


def deck(header, netlist, load_pf, outfile):
    return "\n".join([
        f"* rovfbb_sense loop gain, broken at {GATE_DEVICE}'s gate, VB load {load_pf:g} pF",
        header.rstrip(),
        f".include {netlist}",
        f".include {HARNESS}",
        f"xdut vg d1 x vb vdd18_dut 0 loop pd isense {OPEN_NET.lower()} {CELL}",
        f"Cvb vb 0 {load_pf:g}p",
        "* The inductor holds the DC loop closed, so the operating point is the",
        "* closed loop's, and the capacitor injects at the gate above 10 Hz.",
        f"Lbreak x {OPEN_NET.lower()} 1e9",
        f"Cinject {OPEN_NET.lower()} inject 1",
        "Vinject inject 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "let vb_v = v(vb)",
        "print vb_v",
        f"ac {SWEEP}",
        f"let loop_gain = -v(x) / v({OPEN_NET.lower()})",
        spice.wrdata_lines(outfile, ["loop_gain"]).rstrip(),
        ".endc",
        ".end"])


def gain(folder, header, netlist):
    folder = pathlib.Path(folder)
    opened = folder / "cells_open.spice"
    opened.write_text(open_gate(pathlib.Path(netlist).read_text()))
    header = pathlib.Path(header).read_text()
    figures, margins = {}, []
    for load in LOADS_PF:
        name = f"loop_{load:g}p".replace(".", "p")
        log = spice.run(deck(header, opened, load, f"{name}.txt"), folder, name)
        data = spice.read_wrdata(folder / f"{name}.txt", ["loop_gain"])
        tag = f"{load:g}p".replace(".", "p")
        if load == LOADS_PF[0]:
            figures["vb_v"] = printed(log, "vb_v")
        figures[f"loop_gain_{tag}_db"] = 20 * np.log10(np.abs(data["loop_gain"][0]))
        try:
            pm, crossover, _ = margin(data["scale"], data["loop_gain"])
        except ValueError:
            continue
        figures[f"pm_{tag}_deg"] = pm
        figures[f"f_cross_{tag}_mhz"] = crossover / 1e6
        margins.append((pm, crossover, load))

    # A loop held at a stop has no crossover, and then prints no margin at all.
    figures["crossing_loads"] = len(margins)
    if margins:
        pm, crossover, load = min(margins)
        figures["pm_deg"] = pm
        figures["f_cross_mhz"] = crossover / 1e6
        figures["pm_load_pf"] = load
    return figures


def printed(log, name):
    for line in pathlib.Path(log).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise spice.SpiceError(f"{log}: no value printed for {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rovfbb.loop")
    parser.add_argument("bench", choices=["gain"])
    parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        print(f"rovfbb.loop: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        figures = gain(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"])
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"rovfbb.loop gain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
