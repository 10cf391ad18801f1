import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "lna/rovfbb_lna.sp"
RF_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
PIN_NETS = ("RFIN", "S1", "D1", "S2", "D2", "RFOUT")

# Each gate estimate goes on the fingers that touch a given drain net, in
# whichever of these cells the netlist holds.
GATES = {
    "rgate_m1": (("rovfbb_core", "D1"), ("rovfbb_cs", "D")),
    "rgate_m2": (("rovfbb_core", "D2"), ("rovfbb_cg", "D")),
}

NUMBER = re.compile(r"^((?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:e[-+]?[0-9]+)?)(m|k)?$", re.I)
SCALE = {None: 1.0, "m": 1e-3, "k": 1e3}


class EstimateError(ValueError):
    pass


def ohms(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise EstimateError(f"{text!r} is not a resistance")
    suffix = found.group(2).lower() if found.group(2) else None
    return float(found.group(1)) * SCALE[suffix]


def gate_estimates(text):
    """{parameter: ohm} of the gate resistance estimates in the top level."""
    values = {}
    for name, value in re.findall(r"^\.param\s+(rgate_\w+)\s*=\s*(\S+)", text, re.I | re.M):
        if name.lower() in values:
            raise EstimateError(f"{name} is given twice")
        values[name.lower()] = ohms(value)
    missing = sorted(set(GATES) - set(values))
    if missing:
        raise EstimateError(f"no estimate for {', '.join(missing)} in the top level")
    return values


def pin_estimates(text):
    """{pin: ohm} of the series resistors between the core's RF pins and the top level."""
    values = {}
    for net, core_net, value in re.findall(r"^R\w+\s+(\w+)\s+(\w+)\s+(\S+)", text, re.I | re.M):
        if core_net.upper() != f"{net.upper()}_CORE":
            continue
        if net.upper() in values:
            raise EstimateError(f"two resistors on the pin {net}")
        values[net.upper()] = ohms(value)
    missing = [net for net in PIN_NETS if net not in values]
    if missing:
        raise EstimateError(f"no series estimate on {', '.join(missing)} in the top level")
    return values


def _subcircuit_spans(lines):
    spans, start = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            start, name = index, words[1].lower()
        elif words[:1] and words[0].lower() == ".ends" and start is not None:
            spans[name] = (start, index)
            start = None
    return spans


def with_gate_resistance(text, values):
    """The netlist with each gate estimate in series with the gates of its fingers."""
    if "\n+" in text:
        raise EstimateError("continuation lines are not read; join them first")
    lines = text.splitlines()
    spans = _subcircuit_spans(lines)
    inserts = {}
    for parameter, places in GATES.items():
        placed = False
        for cell, drain in places:
            if cell not in spans:
                continue
            start, end = spans[cell]
            gates = set()
            for index in range(start + 1, end):
                words = lines[index].split()
                if (len(words) >= 6 and words[0][0] in "xX" and words[5] == RF_DEVICE
                        and drain in (words[1].upper(), words[3].upper())):
                    gates.add(words[2])
                    inner = f"{parameter}_fingers"
                    lines[index] = " ".join([words[0], words[1], inner, *words[3:]])
            if len(gates) != 1:
                raise EstimateError(f"{cell}: the fingers on {drain} have {len(gates)} gate nets, not one")
            inserts.setdefault(end, []).append(
                f"R{parameter} {gates.pop()} {parameter}_fingers {values[parameter]:g}")
            placed = True
        if not placed:
            raise EstimateError(f"the netlist holds none of the cells that carry {parameter}")
    for end in sorted(inserts, reverse=True):
        lines[end:end] = inserts[end]
    return "\n".join(lines) + "\n"


def write_netlist(netlist, folder, top_level=TOP_LEVEL):
    """Write the netlist with the gate estimates into folder; return its path."""
    text = pathlib.Path(netlist).read_text()
    path = pathlib.Path(folder) / "cells_estimates.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(with_gate_resistance(text, gate_estimates(pathlib.Path(top_level).read_text())))
    return path
