import pathlib
import sys

import klayout.db as db

MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT = {MET3: (70, 5), MET4: (71, 5)}
PITCH = 0.4   # via2 and via3 cuts of 0.2 um at the kit's 0.2 um spacing


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def cuts(cell, layer, x, y, columns, rows=1):
    """An array of 0.2 um cuts with its lower left cut at x, y."""
    for column in range(columns):
        for row in range(rows):
            left, bottom = x + column * PITCH, y + row * PITCH
            rect(cell, layer, left, bottom, left + 0.2, bottom + 0.2)


def pad(cell, x1, y1, x2, y2):
    rect(cell, MET2, x1, y1, x2, y2)
    rect(cell, MET3, x1, y1, x2, y2)


def draw(path, swapped):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cut_test")

    # FIVE AND FOUR
    # One row of via2 cuts each, between a metal 2 and a metal 3 pad.
    for name, y, count in (("FIVE", 0.0, 5), ("FOUR", 5.0, 4)):
        pad(top, 0.0, y, 3.0, y + 1.0)
        cuts(top, VIA2, 0.4, y + 0.4, count)
        label(top, MET3, name, 2.8, y + 0.5)

    # STRAP
    # A metal 2 strap of 1.0 um, 10 um long, joined at each end to metal 3 by 3 x 3 cuts.
    y = 10.0
    pad(top, 0.0, y, 2.0, y + 2.0)
    pad(top, 12.0, y, 14.0, y + 2.0)
    rect(top, MET2, 2.0, y + 0.5, 12.0, y + 1.5)
    cuts(top, VIA2, 0.6, y + 0.6, 3, 3)
    cuts(top, VIA2, 12.6, y + 0.6, 3, 3)
    label(top, MET3, "STRAP", 0.2, y + 0.2)

    # PAIR AND UNEVEN
    # Two groups on one bar. UNEVEN has 4 cuts on the left and 5 on the right, and
    # the swapped layout has them the other way round, each written left first.
    y = 15.0
    pad(top, 0.0, y, 10.0, y + 1.0)
    cuts(top, VIA2, 0.4, y + 0.4, 5)
    cuts(top, VIA2, 6.4, y + 0.4, 5)
    label(top, MET3, "PAIR", 9.8, y + 0.5)

    y = 20.0
    pad(top, 0.0, y, 10.0, y + 1.0)
    for x, count in [(0.4, 5), (6.4, 4)] if swapped else [(0.4, 4), (6.4, 5)]:
        cuts(top, VIA2, x, y + 0.4, count)
    label(top, MET3, "UNEVEN", 9.8, y + 0.5)

    # PLATE
    # A MIM: bottom plate BOT on metal 3, top plate under metal 4 TOP, 5 x 5 via3 cuts on it.
    y = 25.0
    rect(top, MET3, 0.0, y, 8.0, y + 8.0)
    rect(top, CAPM, 1.0, y + 1.0, 7.0, y + 7.0)
    rect(top, MET4, 1.0, y + 1.0, 7.0, y + 7.0)
    cuts(top, VIA3, 2.0, y + 2.0, 5, 5)
    label(top, MET3, "BOT", 0.5, y + 0.5)
    label(top, MET4, "TOP", 6.5, y + 6.5)

    # LABELS
    # TWICE labels two separate pads, and SUB is labelled only inside a subcell.
    y = 35.0
    pad(top, 0.0, y, 1.0, y + 1.0)
    pad(top, 3.0, y, 4.0, y + 1.0)
    label(top, MET3, "TWICE", 0.5, y + 0.5)
    label(top, MET3, "TWICE", 3.5, y + 0.5)
    sub = layout.create_cell("cut_test_sub")
    pad(sub, 0.0, 0.0, 1.0, 1.0)
    label(sub, MET3, "SUB", 0.5, 0.5)
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(6.0, y))))

    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cut_check_layout.py FOLDER")
    folder = pathlib.Path(sys.argv[1])
    draw(folder / "cut_test.gds", swapped=False)
    draw(folder / "cut_test_swapped.gds", swapped=True)
