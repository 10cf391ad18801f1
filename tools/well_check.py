import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rovfbb.parasitics import subcircuits  # noqa: E402

SCRIPT = ROOT / "tools/well.tcl"
FINISHED = "exttospice finished."
TWO_NODES = "rcld"


class WellError(Exception):
    pass


# NETLISTS
def nets(words):
    """Nets of one element line, upper case."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = []
        for word in words[1:]:
            if "=" in word:
                break
            plain.append(word)
        if len(plain) < 2:
            raise WellError(f"unreadable instance {' '.join(words)!r}")
        found = plain[:-1]
    elif kind in TWO_NODES and len(words) >= 3:
        found = words[1:3]
    elif kind == "m" and len(words) >= 5:
        found = words[1:5]
    else:
        raise WellError(f"unreadable element {' '.join(words)!r}")
    return [net.upper() for net in found]


def elements(body):
    for line in body:
        words = line.split()
        if words and words[0][0] not in "*.$":
            yield words


def ties(cell):
    """Ports of a subcircuit that reach no element in it."""
    ports, body = cell
    used = set()
    for words in elements(body):
        used.update(nets(words))
    return [port for port in ports if port not in used]


def instances(body):
    """(subcircuit, nets) of every instance line."""
    for words in elements(body):
        if words[0][0] in "xX":
            found = nets(words)
            yield words[len(found) + 1].lower(), found


def subcircuit(cells, name, where):
    if name not in cells:
        raise WellError(f"{where} has no subcircuit {name}")
    return cells[name]


def one_instance(cells, top, name, where):
    found = [found for cell, found in instances(subcircuit(cells, top, where)[1]) if cell == name]
    if len(found) != 1:
        raise WellError(f"{top} in {where} holds {len(found)} instances of {name}, not one")
    return found[0]


# CHECK
def check(schematic, extracted, top):
    """(leaf, port, extracted net, schematic net, fault or None) for every leaf port that
    reaches no device in its schematic. A flat LVS sees such a tie on neither side, so its
    net in the hierarchical extraction must be the core's port that the schematic names."""
    drawn = subcircuits(schematic)
    laid = subcircuits(extracted)
    top = top.lower()
    top_ports, top_body = subcircuit(drawn, top, "the schematic")
    if sorted(subcircuit(laid, top, "the extraction")[0]) != sorted(top_ports):
        raise WellError(f"{top} has other ports in the extraction than in the schematic")

    rows = []
    leaves = sorted({cell for cell, _ in instances(top_body)} & set(drawn))
    for leaf in leaves:
        leaf_ports = drawn[leaf][0]
        tied = ties(drawn[leaf])
        if not tied:
            continue
        schematic_nets = one_instance(drawn, top, leaf, "the schematic")
        extracted_nets = one_instance(laid, top, leaf, "the extraction")
        laid_ports = subcircuit(laid, leaf, "the extraction")[0]
        for port in tied:
            wanted = schematic_nets[leaf_ports.index(port)]
            if wanted not in top_ports:
                raise WellError(f"the schematic ties {leaf} {port} to {wanted}, which is no port of {top}")
            if port not in laid_ports:
                rows.append((leaf, port, "-", wanted, "not a port of the drawn leaf"))
                continue
            net = extracted_nets[laid_ports.index(port)]
            if net not in top_ports:
                fault = f"reaches no port of {top}"
            elif net != wanted:
                fault = f"on {net}, not {wanted}"
            else:
                fault = None
            rows.append((leaf, port, net, wanted, fault))
    if not rows:
        raise WellError(f"no leaf of {top} has a port that reaches no device")
    return rows


# MAGIC
def extract(cell, folder):
    rcfile = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    output = pathlib.Path(folder) / f"{cell}.hier.spice"
    output.unlink(missing_ok=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                            cwd=folder, env={**os.environ, "WELL_CELL": cell},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{cell}.well.log").write_text(log)
    if FINISHED not in log or not output.is_file():
        raise WellError(f"Magic wrote no hierarchical netlist of {cell}")
    return output.read_text()


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: well_check.py CELL SCHEMATIC [FOLDER]")
    cell, schematic = argv[1], pathlib.Path(argv[2])
    folder = pathlib.Path(argv[3] if len(argv) > 3 else ROOT / "build/layout")
    try:
        if not (folder / f"{cell}.mag").is_file():
            raise WellError(f"no {folder / (cell + '.mag')}")
        if not schematic.is_file():
            raise WellError(f"no schematic {schematic}")
        rows = check(schematic.read_text(), extract(cell, folder), cell)
    except (WellError, subprocess.TimeoutExpired, KeyError, OSError) as error:
        print(f"{cell}: well check failed: {error}", file=sys.stderr)
        return 1
    for leaf, port, net, wanted, fault in rows:
        print(f"{leaf:14} {port:4} {net:20} {wanted:6} {fault or 'ok'}")
    faults = sum(1 for row in rows if row[4])
    print(f"{cell}: {len(rows)} ties, {faults} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
