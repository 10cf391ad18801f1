import itertools
import re
from collections import defaultdict

CORE = "rovfbb_core"
RF_NETS = ("RFIN", "S1", "D1", "S2", "D2", "RFOUT")
GROUND = "AC ground"
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class ParasiticsError(ValueError):
    pass


def capacitance(text):
    found = NUMBER.match(text)
    if not found:
        raise ParasiticsError(f"{text!r} is not a capacitance")
    suffix = found.group(2).lower()
    if suffix and suffix[0] not in SUFFIX:
        raise ParasiticsError(f"{text!r} has an unknown unit")
    return float(found.group(1)) * (SUFFIX[suffix[0]] if suffix else 1.0)


def subcircuits(text):
    """{name: (ports, body lines)} of a netlist, continuation lines joined."""
    cells = {}
    for name, ports, body in re.findall(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text.replace("\n+", " "),
                                        re.M | re.S | re.I):
        cells[name.lower()] = ([port.upper() for port in ports.split()], body.splitlines())
    return cells


def pair_caps(lines, rename):
    """Capacitance between each pair of nets, nets renamed by ``rename`` (other nets are AC ground)."""
    caps = defaultdict(float)
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ParasiticsError(f"unreadable capacitor {line!r}")
        ends = sorted(rename(word.upper()) for word in words[1:3])
        if ends[0] != ends[1]:
            caps[tuple(ends)] += capacitance(words[3])
    return caps


def instances(core_text):
    """Leaf instances of the core: [(cell, [core net of each port])]."""
    found = []
    for line in core_text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower().startswith("rovfbb_"):
            found.append((words[-1].lower(), [word.upper() for word in words[1:-1]]))
    if not found:
        raise ParasiticsError("the core holds no leaf instance")
    return found


def core_extra(netlist_text, core_text):
    """Capacitance that the core's extraction adds to its leaves' own, on the RF nets.

    Returns {"shunt": {net: C}, "series": {(net, net): C}}: capacitance from an RF
    net to every other net of the core (taken as AC ground), and between two RF
    nets, in the core less the same in its leaves' extractions."""
    cells = subcircuits(netlist_text)
    if CORE not in cells:
        raise ParasiticsError(f"no {CORE} in the netlist")

    def on_core(net):
        return net if net in RF_NETS else GROUND

    extra = pair_caps(cells[CORE][1], on_core)
    for cell, nets in instances(core_text):
        if cell not in cells:
            raise ParasiticsError(f"no {cell} in the netlist")
        ports = cells[cell][0]
        if len(ports) != len(nets):
            raise ParasiticsError(f"{cell} has {len(ports)} ports, the core gives it {len(nets)}")
        mapping = dict(zip(ports, nets))
        for pair, value in pair_caps(cells[cell][1], lambda net: on_core(mapping.get(net, GROUND))).items():
            extra[pair] -= value

    shunt = {net: extra.get(tuple(sorted((net, GROUND))), 0.0) for net in RF_NETS}
    series = {pair: extra.get(pair, 0.0) for pair in itertools.combinations(sorted(RF_NETS), 2)}
    return {"shunt": shunt, "series": {pair: value for pair, value in series.items() if abs(value) > 1e-18}}
