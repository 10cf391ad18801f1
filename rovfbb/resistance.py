import pathlib
import re

from . import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "lna/rovfbb_lna.sp"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "mim": "sky130_fd_pr__cap_mim_m3_1"}
PIN_NETS = ("RFIN", "S1", "D1", "S2", "D2", "RFOUT")

# Each estimate sits in series with one terminal of an RF device, in whichever
# of the listed cells the netlist holds. A transistor is found by its fingers
# on the marking drain net, a MIM by its top plate.
M1 = (("rovfbb_core", "D1"), ("rovfbb_cs", "D"), ("rovfbb_cs2", "DP"), ("rovfbb_cs2", "DN"))
M2 = (("rovfbb_core", "D2"), ("rovfbb_cg", "D"), ("rovfbb_cg2", "DP"), ("rovfbb_cg2", "DN"))
ESTIMATES = {
    "rgate_m1": ("nfet", "gate", M1),
    "rdrain_m1": ("nfet", "drain", M1),
    "rsource_m1": ("nfet", "source", M1),
    "rgate_m2": ("nfet", "gate", M2),
    "rdrain_m2": ("nfet", "drain", M2),
    "rsource_m2": ("nfet", "source", M2),
    "rtop_c4": ("mim", "top", (("rovfbb_core", "D1"), ("rovfbb_cg2", "D1P"), ("rovfbb_cg2", "D1N"))),
    "rtop_cout": ("mim", "top", (("rovfbb_core", "D2"), ("rovfbb_diff_core", "D2P"),
                                 ("rovfbb_diff_core", "D2N"))),
}

class EstimateError(ValueError):
    pass


def ohms(text):
    try:
        return spice.spice_number(text)
    except ValueError:
        raise EstimateError(f"{text!r} is not a resistance") from None


def device_estimates(text):
    """{parameter: ohm} of the estimates at the RF devices' terminals in the top level."""
    values = {}
    for name, value in re.findall(r"^\.param\s+(r\w+)\s*=\s*(\S+)", text, re.I | re.M):
        if name.lower() not in ESTIMATES:
            raise EstimateError(f"{name} is no estimate that the testbenches know")
        if name.lower() in values:
            raise EstimateError(f"{name} is given twice")
        values[name.lower()] = ohms(value)
    missing = sorted(set(ESTIMATES) - set(values))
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


def _devices(lines, span, device, marker):
    """Line numbers of the device's instances in a subcircuit."""
    found = []
    for index in range(span[0] + 1, span[1]):
        words = lines[index].split()
        if not words or words[0][0] not in "xX":
            continue
        if device == "nfet" and len(words) >= 6 and words[5] == MODELS["nfet"]:
            if marker in (words[1].upper(), words[3].upper()):
                found.append(index)
        elif device == "mim" and len(words) >= 4 and words[3] == MODELS["mim"]:
            if words[1].upper() == marker:
                found.append(index)
    return found


def _terminal(words, device, terminal, marker):
    """Position in the instance line of the terminal that the estimate splits."""
    if device == "mim":
        return 1
    if terminal == "gate":
        return 2
    drain = 1 if words[1].upper() == marker else 3
    return drain if terminal == "drain" else 4 - drain


def with_series_resistance(text, values):
    """The netlist with each estimate in series with its terminal of every finger or plate."""
    if "\n+" in text:
        raise EstimateError("continuation lines are not read; join them first")
    lines = text.splitlines()
    spans = _subcircuit_spans(lines)

    # Every device is found before any net is renamed.
    plan = []
    for parameter, (device, terminal, places) in ESTIMATES.items():
        placed = False
        for cell, marker in places:
            if cell not in spans:
                continue
            indices = _devices(lines, spans[cell], device, marker)
            if not indices:
                raise EstimateError(f"{cell}: no {device} on {marker} for {parameter}")
            plan.append((parameter, device, terminal, marker, cell, indices))
            placed = True
        if not placed:
            raise EstimateError(f"the netlist holds none of the cells that carry {parameter}")

    # A cell with one device of each side names its inner nets by side.
    sides = {}
    for parameter, _, _, _, cell, _ in plan:
        sides[(parameter, cell)] = sides.get((parameter, cell), 0) + 1

    inserts = {}
    words_of = {index: lines[index].split() for *_, indices in plan for index in indices}
    for parameter, device, terminal, marker, cell, indices in plan:
        name = parameter if sides[(parameter, cell)] == 1 else f"{parameter}_{marker.lower()}"
        outer = set()
        for index in indices:
            words = words_of[index]
            position = _terminal(lines[index].split(), device, terminal, marker)
            outer.add(words[position])
            words[position] = f"{name}_inner"
        if len(outer) != 1:
            raise EstimateError(f"{cell}: the {terminal} of the device on {marker} spans {len(outer)} nets")
        inserts.setdefault(spans[cell][1], []).append(
            f"R{name} {outer.pop()} {name}_inner {values[parameter]:g}")
    for index, words in words_of.items():
        lines[index] = " ".join(words)
    for end in sorted(inserts, reverse=True):
        lines[end:end] = inserts[end]
    return "\n".join(lines) + "\n"


def write_netlist(netlist, folder, top_level=TOP_LEVEL, levels=()):
    """Write the netlist, and any hand-written levels after it, with the device estimates
    into folder; return its path."""
    text = pathlib.Path(netlist).read_text()
    for level in levels:
        text = text.rstrip("\n") + "\n" + pathlib.Path(level).read_text()
    path = pathlib.Path(folder) / "cells_estimates.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(with_series_resistance(text, device_estimates(pathlib.Path(top_level).read_text())))
    return path
