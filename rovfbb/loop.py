import argparse
import pathlib
import sys

import numpy as np

from . import bench, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The loop is broken at the gate of the amplifier's X input, so the gain is read
# into an open gate from Ms's few kOhm (design review R30).
CELL = "rovfbb_sense"
GATE_DEVICE = "XMA1"
GATE_NET = "X"
OPEN_NET = "X_OPEN"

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


SENSOR_LINE = "xsense IREF D1 X VB VDD18 VSS LOOP PD ISENSE rovfbb_sense"


def open_top_level(text):
    """The top level with the sensor's amplifier gate on X_OPEN, held at X's DC
    by a very large inductor and driven above 10 Hz through a very large capacitor."""
    if text.count(SENSOR_LINE) != 1:
        raise NetlistError(f"the top level has no single line '{SENSOR_LINE}'")
    return text.replace(SENSOR_LINE, "\n".join([
        f"{SENSOR_LINE[:-len(' rovfbb_sense')]} {OPEN_NET} rovfbb_sense",
        f"Lbreak X {OPEN_NET} 1e9",
        f"Cinject {OPEN_NET} INJECT 1",
        "Vinject INJECT VSS dc 0 ac 1"]))


def gain(corner):
    folder = corner.folder
    opened = folder / "cells_open.spice"
    opened.write_text(open_gate(pathlib.Path(corner.netlist).read_text()))
    top = folder / "rovfbb_lna_open.sp"
    top.write_text(open_top_level((ROOT / "lna/rovfbb_lna.sp").read_text()))
    design = [f".include {ROOT / path}" for path in bench.DESIGN if path != "lna/rovfbb_lna.sp"]
    design.insert(1, f".include {top}")
    control = ["set num_threads=1", "op", "let vb_v = v(xdut.vb)", "print vb_v", f"ac {SWEEP}",
               f"let loop_gain = -v(xdut.x) / v(xdut.{OPEN_NET.lower()})",
               spice.wrdata_lines("loop_gain.txt", ["loop_gain"]).rstrip()]
    body = bench.PORTS + "\n.control\n" + "\n".join(control) + "\n.endc"
    deck = corner.deck("rovfbb loop gain", corner.temp, corner.vdd, corner.vdd18, 0, body, "loop",
                       design, netlist=opened)
    log = spice.run(deck, folder, "loop_gain")
    data = spice.read_wrdata(folder / "loop_gain.txt", ["loop_gain"])
    pm, crossover, dc_db = margin(data["scale"], data["loop_gain"])
    return {"pm_deg": pm, "f_cross_mhz": crossover / 1e6, "loop_gain_db": dc_db,
            "vb_v": bench.printed(log, "vb_v")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rovfbb.loop")
    parser.add_argument("bench", choices=["gain"])
    parser.parse_args(argv)
    try:
        figures = gain(bench.Corner())
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"rovfbb.loop gain: {error}", file=sys.stderr)
        return 1
    bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
