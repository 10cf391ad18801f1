import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys
import tomllib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef"

# GDS LAYERS
# Magic writes each metal's text labels on datatype 5 and its pin shapes on 16.
METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
          "met5": (72, 20)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
CAPM = (89, 44)
STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"),
         ("met4", "via4", "met5")]
LABELS = {(layer, purpose): name for name, (layer, _) in METALS.items() for purpose in (5, 16, 20)}
LABELS[CAPM] = "capm"
KNOWN_LAYERS = set(METALS) | set(CUTS) | {"licon"}

# Magic draws contact arrays at the LEF's minimum cut SPACING, so every cut is grown by
# 0.6 of it and cuts that then touch form one group (mcon 0.114 um, via 0.102, via2 and
# via3 0.12, via4 0.48). Gaps of up to 1.2 spacings are joined, and separate arrays on a
# net stand further apart than that.
GROUP_GROWTH = 0.6

# TABLE KEYS
NUMBER = (int, float)
TOP_KEYS = {"cell": str, "corner": str, "branch": list, "cut": list, "strap": list}
BRANCH_KEYS = {"name": str, "current_ma": NUMBER, "about": str, "small": bool}
CUT_KEYS = {"branch": str, "layer": str, "box": list, "clusters": int, "share": NUMBER, "about": str}
STRAP_KEYS = {"branch": str, "layer": str, "box": list, "flow": str, "share": NUMBER, "about": str}
REQUIRED = {"top": {"cell", "corner", "branch"}, "branch": {"name", "current_ma"},
            "cut": {"branch", "layer", "box", "clusters"}, "strap": {"branch", "layer", "box", "flow"}}


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Item:
    branch: str
    place: str
    layer: str
    current: float = None   # mA
    needed: str = ""
    drawn: str = ""
    capacity: float = None  # mA
    passed: bool = False
    note: str = ""


# LEF
def read_lef(path):
    """Per LAYER block of a technology LEF: its type, WIDTH, SPACING and DC current limit."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the LEF {path}: {error}")
    layers = {}
    for match in re.finditer(r"^LAYER (\S+)[ \t]*\n(.*?)^END \1\b", text, re.M | re.S):
        name, body = match.groups()
        entry = {}
        for statement in re.sub(r"#[^\n]*", "", body).split(";"):
            words = statement.split()
            try:
                if words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
                    # The table form (per width) is not used by this kit
                    if len(words) != 3:
                        raise CheckError(f"LEF layer {name}: DCCURRENTDENSITY AVERAGE is not a single value")
                    entry["limit"] = float(words[2])
                elif words[:1] in (["WIDTH"], ["SPACING"]) and len(words) == 2:
                    entry[words[0].lower()] = float(words[1])
                elif words[:1] == ["TYPE"] and len(words) == 2:
                    entry["type"] = words[1]
            except ValueError:
                raise CheckError(f"LEF layer {name}: unreadable {' '.join(words)!r}")
        layers[name] = entry
    if not layers:
        raise CheckError(f"no LAYER block in the LEF {path}")
    return layers


def lef_value(lef, layer, key):
    words = {"limit": "DCCURRENTDENSITY AVERAGE", "width": "WIDTH", "spacing": "SPACING"}
    if layer not in lef:
        raise CheckError(f"the LEF has no layer {layer}")
    value = lef[layer].get(key)
    if value is None or value <= 0:
        raise CheckError(f"the LEF gives {layer} no {words[key]}")
    return value


# TABLE
def check_keys(entry, keys, kind, where):
    if not isinstance(entry, dict):
        raise CheckError(f"{where}: not a table")
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise CheckError(f"{where}: unknown key {', '.join(unknown)}")
    missing = sorted(REQUIRED[kind] - set(entry))
    if missing:
        raise CheckError(f"{where}: missing {', '.join(missing)}")
    for key, value in entry.items():
        expected = keys[key]
        if isinstance(value, bool) and expected is not bool or not isinstance(value, expected):
            raise CheckError(f"{where}: {key} = {value!r} is not a valid value")


def check_box(row, where):
    box = row["box"]
    if len(box) != 4 or not all(isinstance(v, NUMBER) and not isinstance(v, bool) for v in box):
        raise CheckError(f"{where}: box must be four numbers x1, y1, x2, y2 in um")
    x1, y1, x2, y2 = box
    if x1 >= x2 or y1 >= y2:
        raise CheckError(f"{where}: box {box} is empty")


def check_share(row, where):
    if not 0 <= row.get("share", 0) <= 1:
        raise CheckError(f"{where}: share {row['share']} is not between 0 and 1")


def read_table(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the table {path}: {error}")
    check_keys(table, TOP_KEYS, "top", str(path))

    branches = {}
    for index, branch in enumerate(table["branch"]):
        where = f"branch {index + 1}"
        check_keys(branch, BRANCH_KEYS, "branch", where)
        name = branch["name"]
        if name in branches:
            raise CheckError(f"branch {name} is given twice")
        if branch["current_ma"] <= 0:
            raise CheckError(f"branch {name}: current_ma must be above 0")
        branches[name] = branch
    if not branches:
        raise CheckError("the table has no branch")

    for kind, keys, layers in (("cut", CUT_KEYS, set(CUTS) | {"licon"}), ("strap", STRAP_KEYS, set(METALS))):
        for index, row in enumerate(table.get(kind, [])):
            where = f"{kind} {index + 1}"
            check_keys(row, keys, kind, where)
            check_box(row, where)
            check_share(row, where)
            if row["branch"] not in branches:
                raise CheckError(f"{where}: unknown branch {row['branch']}")
            if row["layer"] not in KNOWN_LAYERS:
                raise CheckError(f"{where}: unknown layer {row['layer']}")
            if row["layer"] not in layers:
                raise CheckError(f"{where}: {row['layer']} is not a {'cut' if kind == 'cut' else 'metal'} layer")
            if kind == "cut" and row["clusters"] < 1:
                raise CheckError(f"{where}: clusters must be 1 or more")
            if kind == "strap" and row["flow"] not in ("x", "y"):
                raise CheckError(f"{where}: flow must be \"x\" or \"y\"")
            if branches[row["branch"]].get("small", False):
                raise CheckError(f"{where}: branch {row['branch']} is small and takes no rows")
    return table


# CONNECTIVITY
class Layout:
    def __init__(self, path, cell):
        if not pathlib.Path(path).is_file():
            raise CheckError(f"no GDS {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"cannot read the GDS {path}: {error}")
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise CheckError(f"the GDS has no cell {cell}")
        self.dbu = self.layout.dbu

        # Labels are taken before flattening, so that a subcell's labels stay out
        self.labels = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    self.labels.setdefault(text.string, []).append(
                        ((info.layer, info.datatype), db.Point(text.x, text.y)))
        self.top.flatten(-1, True)

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        regions = {name: self.l2n.make_layer(self.layout.layer(*number), name)
                   for name, number in {**METALS, **CUTS, "capm": CAPM}.items()}

        # A via3 on the MIM's top plate joins it to metal 4 and never touches the bottom
        # plate on metal 3 under it.
        on_plate = regions["via3"].interacting(regions["capm"])
        off_plate = regions["via3"].not_interacting(regions["capm"])
        self.l2n.register(on_plate, "via3_plate")
        self.l2n.register(off_plate, "via3_metal")
        joins = [(regions[below], regions[cut], regions[above]) for below, cut, above in STACK if cut != "via3"]
        joins += [(regions["met3"], off_plate, regions["met4"]), (regions["capm"], on_plate, regions["met4"])]
        for region in regions.values():
            self.l2n.connect(region)
        for below, cut, above in joins:
            self.l2n.connect(cut)
            self.l2n.connect(below, cut)
            self.l2n.connect(cut, above)
        self.l2n.extract_netlist()
        self.regions = regions
        self.via3 = (on_plate, off_plate)
        self.found = {}

    def net(self, name):
        """The net under the top cell's labels of this text; every label must sit on one net."""
        placed = self.labels.get(name)
        if not placed:
            raise CheckError(f"no label {name} in the top cell")
        nets = set()
        for number, point in placed:
            where = f"label {name} at ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"
            layer = LABELS.get(number)
            if layer is None:
                raise CheckError(f"{where} is on {number[0]}/{number[1]}, which is no routing layer")
            net = self.l2n.probe_net(self.regions[layer], point)
            if net is None:
                raise CheckError(f"{where} is on no {layer} shape")
            nets.add(net.cluster_id)
            found = net
        if len(nets) > 1:
            raise CheckError(f"label {name} is on {len(nets)} different nets")
        return found

    def shapes(self, net, layer):
        if layer == "via3":
            region = db.Region()
            for part in self.via3:
                region += self.l2n.shapes_of_net(net, part, True)
            return region
        return self.l2n.shapes_of_net(net, self.regions[layer], True)

    def groups(self, net, layer, lef):
        """Cut groups of one layer on a net as (cuts, centre x, centre y) in um."""
        key = (net.cluster_id, layer)
        if key not in self.found:
            self.found[key] = self.find_groups(net, layer, lef)
        return self.found[key]

    def find_groups(self, net, layer, lef):
        width = lef_value(lef, layer, "width")
        grow = round(GROUP_GROWTH * lef_value(lef, layer, "spacing") / self.dbu)
        cuts = self.shapes(net, layer).merged()
        side = round(width / self.dbu)
        for cut in cuts.each():
            box = cut.bbox()
            if not cut.is_box() or box.width() != side or box.height() != side:
                raise CheckError(f"a {layer} cut at ({box.center().x * self.dbu:.3f}, "
                                 f"{box.center().y * self.dbu:.3f}) is not a {width} um square")
        found = []
        for cluster in cuts.sized(grow).merged().each():
            members = cuts.interacting(db.Region(cluster))
            centre = members.bbox().center()
            found.append((members.count(), centre.x * self.dbu, centre.y * self.dbu))
        return sorted(found, key=lambda group: (group[1], group[2]))

    def width(self, net, layer, box, flow):
        """Width of the net's metal on the box's centre line across the flow, inside the box."""
        x1, y1, x2, y2 = (round(value / self.dbu) for value in box)
        if flow == "x":
            middle = (x1 + x2) // 2
            line = db.Box(middle, y1, middle + 1, y2)
        else:
            middle = (y1 + y2) // 2
            line = db.Box(x1, middle, x2, middle + 1)
        metal = self.shapes(net, layer).merged()
        return (metal & db.Region(line)).area() * self.dbu


# ITEMS
def inside(box, x, y):
    x1, y1, x2, y2 = box
    return x1 <= x <= x2 and y1 <= y <= y2


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def place(row):
    return row.get("about") or "box " + ", ".join(f"{value:g}" for value in row["box"])


def cut_item(layout, net, branch, row, lef):
    layer, clusters = row["layer"], row["clusters"]
    share = row.get("share", 1.0 / clusters)
    current = branch["current_ma"] * share
    item = Item(branch["name"], place(row), layer, current)
    limit = lef_value(lef, layer, "limit")
    needed = math.ceil(current / limit - 1e-9)
    item.needed = plural(needed, "cut")
    found = [group for group in layout.groups(net, layer, lef) if inside(row["box"], group[1], group[2])]
    if not found:
        item.drawn, item.capacity, item.note = "none", 0.0, f"no {layer} group of {branch['name']} in the box"
        return item
    fewest = min(count for count, _, _ in found)
    item.drawn, item.capacity = plural(fewest, "cut"), fewest * limit
    notes = []
    if len(found) != clusters:
        notes.append(f"{plural(len(found), 'group')} in the box, {clusters} expected")
    if len({count for count, _, _ in found}) > 1:
        notes.append("groups of " + ", ".join(str(count) for count, _, _ in found))
    item.note = "; ".join(notes)
    item.passed = len(found) == clusters and fewest >= needed
    return item


def strap_item(layout, net, branch, row, lef):
    layer = row["layer"]
    current = branch["current_ma"] * row.get("share", 1.0)
    item = Item(branch["name"], place(row), layer, current)
    limit = lef_value(lef, layer, "limit")
    needed = current / limit
    width = layout.width(net, layer, row["box"], row["flow"])
    item.needed, item.drawn, item.capacity = f"{needed:.2f} um", f"{width:.2f} um", width * limit
    if width <= 0:
        item.note = f"no {layer} of {branch['name']} across the box"
    item.passed = width > 0 and width >= needed - 1e-9
    return item


def small_item(branch, lef):
    """A small branch passes below one cut of the weakest cut layer and a minimum wire of the weakest metal."""
    current = branch["current_ma"]
    cut = min(CUTS, key=lambda layer: lef_value(lef, layer, "limit"))
    cut_limit = lef_value(lef, cut, "limit")
    metal = min((layer for layer in METALS if layer != "li1"),
                key=lambda layer: lef_value(lef, layer, "limit") * lef_value(lef, layer, "width"))
    metal_width = lef_value(lef, metal, "width")
    wire_limit = metal_width * lef_value(lef, metal, "limit")
    capacity = min(cut_limit, wire_limit)
    passed = current < capacity
    limits = f"one {cut} cut ({cut_limit:.3f} mA) and a {metal_width:g} um {metal} wire ({wire_limit:.3f} mA)"
    note = f"below {limits}" if passed else f"not below both {limits}, so the branch needs rows"
    return Item(branch["name"], "small branch, no rows", f"{cut}, {metal}", current, f"< {capacity:.3f} mA",
                "", capacity, passed, note)


def branch_items(layout, table, branch, lef):
    name = branch["name"]
    rows = [(kind, row) for kind in ("cut", "strap") for row in table.get(kind, []) if row["branch"] == name]
    try:
        net = layout.net(name)
    except CheckError as error:
        return [Item(name, "label", "", branch["current_ma"], note=str(error))] + \
            [Item(name, place(row), row["layer"], note="no net") for _, row in rows]
    if branch.get("small", False):
        try:
            return [small_item(branch, lef)]
        except CheckError as error:
            return [Item(name, "small branch, no rows", "", branch["current_ma"], note=str(error))]
    if not rows:
        return [Item(name, "branch", "", branch["current_ma"],
                     note="no cut or strap rows for a branch that is not small")]

    items = []
    for kind, row in rows:
        try:
            items.append((cut_item if kind == "cut" else strap_item)(layout, net, branch, row, lef))
        except CheckError as error:
            items.append(Item(name, place(row), row["layer"], note=str(error)))

    # Every cut group on the net must be covered by a row of its layer
    for layer in CUTS:
        boxes = [row["box"] for kind, row in rows if kind == "cut" and row["layer"] == layer]
        try:
            groups = layout.groups(net, layer, lef)
        except CheckError as error:
            items.append(Item(name, f"every {layer} group", layer, note=str(error)))
            continue
        for count, x, y in groups:
            if not any(inside(box, x, y) for box in boxes):
                items.append(Item(name, f"{layer} group at ({x:.3f}, {y:.3f})", layer, drawn=plural(count, "cut"),
                                  note="no row covers this group"))
    return items


# OUTPUT
def cells(item):
    current = "" if item.current is None else f"{item.current:.3f}"
    capacity = "" if item.capacity is None else f"{item.capacity:.3f}"
    return [item.branch, item.place, item.layer, current, item.needed, item.drawn, capacity,
            "pass" if item.passed else "FAIL"]


def line(item):
    branch, where, layer, current, needed, drawn, capacity, verdict = cells(item)
    text = (f"{branch:<6} {where:<44} {layer:<10} {current:>7} mA  needed {needed:<9} drawn {drawn:<10} "
            f"capacity {capacity:>7} mA  {verdict}")
    return text + (f"  ({item.note})" if item.note else "")


def rst(items, gds, table_path, table):
    def shown(path):
        path = pathlib.Path(path).resolve()
        return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path

    lines = [f".. Generated by tools/cut_check.py from {shown(gds)} and {shown(table_path)}. Do not edit.", "",
             f".. list-table:: DC current of {table['cell']} at {table['corner']} against the kit's limits "
             "at Tj 90 C, per cut group and per strap",
             "   :header-rows: 1", "",
             "   * - branch", "     - place", "     - layer", "     - current (mA)", "     - needed",
             "     - drawn", "     - capacity (mA)", "     - result"]
    for item in items:
        first, *rest = cells(item)
        lines.append(f"   * - {first}")
        lines += [f"     - {cell}" if cell else "     -" for cell in rest]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="cut_check.py",
                                     description="Cut and strap check of a layout's DC paths against the "
                                                 "technology LEF's DC current limits.")
    parser.add_argument("gds")
    parser.add_argument("table")
    parser.add_argument("--table", dest="rst", metavar="RST", help="write the result as an RST list-table")
    parser.add_argument("--lef", help="technology LEF (default: the kit's sky130_fd_sc_hd max corner)")
    args = parser.parse_args(argv[1:])

    try:
        if args.lef:
            lef_path = pathlib.Path(args.lef)
        elif os.environ.get("PDK_ROOT"):
            lef_path = pathlib.Path(os.environ["PDK_ROOT"], KIT_LEF)
        else:
            raise CheckError("PDK_ROOT is not set; give --lef")
        lef = read_lef(lef_path)
        table = read_table(args.table)
        layout = Layout(args.gds, table["cell"])
    except CheckError as error:
        print(f"cut_check: {error}", file=sys.stderr)
        return 2

    print(f"{table['cell']} at {table['corner']}, limits from {lef_path}")
    items = []
    for branch in table["branch"]:
        items += branch_items(layout, table, branch, lef)
    for item in items:
        print(line(item))

    failed = sum(not item.passed for item in items)
    print(f"{table['cell']}: {len(items)} items, {failed} failed")
    if args.rst:
        pathlib.Path(args.rst).write_text(rst(items, args.gds, args.table, table))
        print(f"{args.rst}: {len(items)} rows")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
