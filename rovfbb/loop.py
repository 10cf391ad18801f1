import argparse
import pathlib
import sys

import numpy as np

from . import bench, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The loop is broken between X and the gate of the amplifier's X input (MA1) and
# read by voltage and current injection at that break, which leaves the gate's
# load on X (design review R30).
CELL = "rovfbb_sense"
GATE_DEVICE = "XMA1"
GATE_NET = "X"
OPEN_NET = "X_OPEN"
VOLTAGE_SOURCE = "Vinject"
CURRENT_SOURCE = "Iinject"
VOLTAGE_FILE = "loop_voltage.txt"
CURRENT_FILE = "loop_current.txt"

SWEEP = "dec 40 10 1g"

# RF ports as terminations only
PORTS = bench.PORTS.replace(" ac 1 ", " ac 0 ")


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


# INJECTION
def break_lines(return_net, gate_net, ground):
    """A series voltage source from return_net to gate_net and a shunt current source
    into return_net, both off until the control lines turn one on."""
    return [f"{VOLTAGE_SOURCE} {gate_net} {return_net} dc 0 ac 0",
            f"{CURRENT_SOURCE} {ground} {return_net} dc 0 ac 0"]


def control_lines(return_node, gate_node, instance="", sweep=SWEEP):
    """Two ac runs: voltage injection writes Tv, then current injection writes Ti."""
    voltage, current = VOLTAGE_SOURCE.lower(), CURRENT_SOURCE.lower()
    if instance:
        voltage, current = f"v.{instance}.{voltage}", f"i.{instance}.{current}"
    return [
        f"alter @{voltage}[acmag] = 1",
        f"ac {sweep}",
        f"let tv = -v({return_node}) / v({gate_node})",
        spice.wrdata_lines(VOLTAGE_FILE, ["tv"]).rstrip(),
        f"alter @{voltage}[acmag] = 0",
        f"alter @{current}[acmag] = 1",
        f"ac {sweep}",
        # the return side carries the gate's current less the 1 A injected
        f"let gate_current = -i({voltage})",
        "let ti = (1 - gate_current) / gate_current",
        spice.wrdata_lines(CURRENT_FILE, ["ti"]).rstrip(),
    ]


def combine(tv, ti):
    """Loop gain from voltage and current injection at one break (Middlebrook)."""
    return (tv * ti - 1) / (tv + ti + 2)


def read_gain(folder):
    """(frequency, loop gain) from the two files of control_lines."""
    folder = pathlib.Path(folder)
    voltage = spice.read_wrdata(folder / VOLTAGE_FILE, ["tv"])
    current = spice.read_wrdata(folder / CURRENT_FILE, ["ti"])
    if not (np.iscomplexobj(voltage["tv"]) and np.iscomplexobj(current["ti"])):
        raise spice.SpiceError(f"{folder}: the injection ratios are not complex")
    if voltage["scale"].shape != current["scale"].shape or \
            not np.allclose(voltage["scale"], current["scale"], rtol=1e-9, atol=0):
        raise spice.SpiceError(f"{folder}: the two injection runs swept different frequencies")
    return voltage["scale"], combine(voltage["tv"], current["ti"])


# AC SOURCE GUARD
def ac_sources(text):
    """(name, magnitude) of every independent source given an ac value. The magnitude
    is None where it is not a plain number."""
    found = []
    control = False
    for line in text.replace("\n+", " ").splitlines():
        words = line.replace("=", " ").split()
        if not words:
            continue
        first = words[0].lower()
        if first in (".control", ".endc"):
            control = first == ".control"
            continue
        if control or first[0] not in "vi":
            continue
        lowered = [word.lower() for word in words]
        if "ac" not in lowered[3:]:
            continue
        index = lowered.index("ac", 3)
        value = words[index + 1] if index + 1 < len(words) else "1"
        try:
            magnitude = spice.spice_number(value)
        except ValueError:
            # a bare ac is 1 V or 1 A to ngspice
            magnitude = 1.0 if lowered[index + 1] in ("dc", "portnum", "z0", "distof1",
                                                      "distof2") else None
        found.append((words[0], magnitude))
    return found


def check_quiet(texts, allowed=(VOLTAGE_SOURCE, CURRENT_SOURCE)):
    """Refuse netlists in which any source but the injection has an ac value other than 0."""
    allowed = {name.lower() for name in allowed}
    for text in texts:
        for name, magnitude in ac_sources(text):
            if name.lower() not in allowed and magnitude != 0:
                value = "set by a parameter" if magnitude is None else f"of {magnitude:g}"
                raise NetlistError(f"{name} has an AC magnitude {value}, but only the "
                                   "injection may be on in a loop-gain run")


SENSOR_LINE = "xsense IREF D1 X VB VDD18 VSS LOOP PD ISENSE rovfbb_sense"


def open_top_level(text):
    """The top level with the sensor's amplifier gate on X_OPEN, joined to X by the
    injection sources."""
    if text.count(SENSOR_LINE) != 1:
        raise NetlistError(f"the top level has no single line '{SENSOR_LINE}'")
    return text.replace(SENSOR_LINE, "\n".join([
        f"{SENSOR_LINE[:-len(' rovfbb_sense')]} {OPEN_NET} rovfbb_sense",
        *break_lines(GATE_NET, OPEN_NET, "VSS")]))


def gain(corner):
    folder = corner.folder
    opened = folder / "cells_open.spice"
    opened.write_text(open_gate(pathlib.Path(corner.netlist).read_text()))
    top = folder / "rovfbb_lna_open.sp"
    top.write_text(open_top_level((ROOT / "lna/rovfbb_lna.sp").read_text()))
    included = [ROOT / path for path in bench.DESIGN if path != "lna/rovfbb_lna.sp"]
    included.insert(1, top)

    control = ["set num_threads=1", "op", "let vb_v = v(xdut.vb)", "print vb_v",
               *control_lines(f"xdut.{GATE_NET.lower()}", f"xdut.{OPEN_NET.lower()}", "xdut")]
    body = PORTS + "\n.control\n" + "\n".join(control) + "\n.endc"
    check_quiet([body, opened.read_text()] + [path.read_text() for path in included])
    deck = corner.deck("rovfbb loop gain", corner.temp, corner.vdd, corner.vdd18, 0, body, "loop",
                       [f".include {path}" for path in included], netlist=opened)
    log = spice.run(deck, folder, "loop_gain")
    pm, crossover, dc_db = margin(*read_gain(folder))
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
