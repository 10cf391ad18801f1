#!/usr/bin/env python3
import textwrap
from pathlib import Path

# Tap position of each code (B2 B1 B0 = 0 .. 7), in unit resistors above VSS.
TAP_UNITS = [0, 1, 2, 3, 4, 6, 9, 20]
N_UNITS = 97            # unit resistors from the string switches to VSS

# Unit resistor: every unit is the same res_high_po, so head and body ratio
# is the same in every unit and the tap ratios do not move with the res corner.
UNIT_SYM = "res_high_po_5p73"
UNIT_W = 5.73           # um, fixed by the symbol
UNIT_L = 5.265          # um
UNIT_OHM_TT = 371.0     # ohm at tt, 27 C, head included

# Pass devices (nfet_01v8, body at VSS), inverters, VB decoupling.
PASS_W, PASS_L, PASS_NF = 8.0, 0.15, 2
INV_NW, INV_PW, INV_L = 0.42, 0.84, 0.15
TOP_W, TOP_L, TOP_NF = 143.0, 0.18, 26   # string switches (pfet_01v8, body at VDD18)
DOWN_W, DOWN_L = 0.42, 0.15              # standby pull-down on VB
MIM_W, MIM_L, MIM_N = 25.0, 25.0, 4      # cap_mim_m3_1 units from VB to VSS

PDK = "sky130_fd_pr"
OUT = Path(__file__).resolve().parent / "rovfbb_ladder.sch"

lines = []


def fmt(v):
    return f"{v:.6g}"


def inst(sym, x, y, attrs, rot=0, flip=0):
    body = "\n".join(f"{k}={v}" for k, v in attrs.items())
    lines.append(f"C {{{sym}}} {x} {y} {rot} {flip} {{{body}}}")


def text(s, x, y, size=0.3):
    """Text wrapped to 60 characters, its last line ending at y."""
    rows = textwrap.wrap(s.replace("{", "(").replace("}", ")"), 60)
    y -= int(50 * size) * (len(rows) - 1)
    lines.append(f"T {{{chr(10).join(rows)}}} {x} {y} 0 0 {size} {size} {{}}")


n_lab = [0]
placed = {}


def lab(net, x, y):
    """lab_pin on a pin point; one label a point (pins that touch share it)."""
    if (x, y) in placed:
        assert placed[(x, y)] == net, (x, y, net, placed[(x, y)])
        return
    placed[(x, y)] = net
    n_lab[0] += 1
    inst("lab_pin.sym", x, y, {"name": f"l{n_lab[0]}", "lab": net})


def q(s):
    return '"' + s.replace('"', "'") + '"'


def mos_geom(w, nf):
    wf = w / nf
    return {
        "ad": fmt(int((nf + 1) / 2) * wf * 0.29),
        "as": fmt(int((nf + 2) / 2) * wf * 0.29),
        "pd": fmt(2 * int((nf + 1) / 2) * (wf + 0.29)),
        "ps": fmt(2 * int((nf + 2) / 2) * (wf + 0.29)),
        "nrd": fmt(0.29 / w),
        "nrs": fmt(0.29 / w),
    }


def mos(kind, name, x, y, d, g, s, b, w, l, nf, comment):
    """nfet_01v8 / pfet_01v8 at (x, y), unrotated, with a label on every pin."""
    attrs = {"name": name, "L": fmt(l), "W": fmt(w), "nf": nf, "mult": 1}
    attrs.update(mos_geom(w, nf))
    attrs.update({"sa": 0, "sb": 0, "sd": 0, "model": kind, "spiceprefix": "X",
                  "comment": q(comment)})
    inst(f"{PDK}/{kind}.sym", x, y, attrs)
    if kind == "nfet_01v8":
        lab_unless_port(d, x + 20, y - 30)
        lab_unless_port(s, x + 20, y + 30)
    else:
        lab_unless_port(s, x + 20, y - 30)
        lab_unless_port(d, x + 20, y + 30)
    lab_unless_port(g, x - 20, y)
    lab_unless_port(b, x + 20, y)


def node(k):
    """String node k units above VSS."""
    if k == 0:
        return "VSS"
    if k == N_UNITS:
        return "top"
    return f"s{k}"


assert TAP_UNITS[0] == 0 and len(TAP_UNITS) == 8
assert all(b > a for a, b in zip(TAP_UNITS, TAP_UNITS[1:]))
assert TAP_UNITS[-1] < N_UNITS

# GEOMETRY OF THE DRAWING
ROWS = 13                       # units per column of the string drawing
RX, RY = 160, 100               # column and row pitch
TX, TY = 2400, -1200            # switch tree origin
IX, IY = 3800, -1200            # inverters
CX, CY = 4300, -1200            # VB capacitors

r_pos = [(( (i - 1) // ROWS) * RX, -((i - 1) % ROWS) * RY) for i in range(1, N_UNITS + 1)]
inv_pos = {b: (IX, IY + 260 * k) for k, b in enumerate(["B2", "B1", "B0", "LOOP"])}
top_pos = {"LOOP": (1700, -1200), "PD": (1700, -1080)}
out_pos = (3450, -1100)
down_pos = (3450, -900)
cap_pos = [(CX + 120 * k, CY) for k in range(MIM_N)]

lines.append("v {xschem version=3.4.5 file_version=1.2}")
lines.append("G {}")
lines.append("K {}")
lines.append("V {}")
lines.append("S {}")
lines.append("E {}")

# Ports first, in subcircuit order, each on a device pin.
bot = r_pos[0]
ports = [
    ("VDD18", top_pos["LOOP"][0] + 20, top_pos["LOOP"][1] - 30),  # source of the top switch
    ("VSS", bot[0], bot[1] + 30),                         # M of the bottom unit
    ("B2", inv_pos["B2"][0] - 20, inv_pos["B2"][1] + 60),  # inverter nfet gate
    ("B1", inv_pos["B1"][0] - 20, inv_pos["B1"][1] + 60),
    ("B0", inv_pos["B0"][0] - 20, inv_pos["B0"][1] + 60),
    ("VB", cap_pos[0][0], cap_pos[0][1] - 30),            # c0 of the first MIM
    ("LOOP", inv_pos["LOOP"][0] - 20, inv_pos["LOOP"][1] + 60),
    ("PD", down_pos[0] - 20, down_pos[1]),                # pull-down gate
]
for k, (net, x, y) in enumerate(ports):
    inst("iopin.sym", x, y, {"name": f"p{k + 1}", "lab": net})
port_points = {(x, y) for _, x, y in ports}


def lab_unless_port(net, x, y):
    if (x, y) not in port_points:
        lab(net, x, y)


# RESISTOR STRING
vu = 1.80 / N_UNITS
text(f"String: {N_UNITS} identical units of {UNIT_SYM}, W {UNIT_W} um, L {UNIT_L} um, "
     f"about {UNIT_OHM_TT:.0f} ohm each at tt 27 C (head included), "
     f"{N_UNITS * UNIT_OHM_TT / 1e3:.1f} kOhm and {1.80 / (N_UNITS * UNIT_OHM_TT) * 1e6:.0f} uA at 1.80 V. "
     f"One unit is {vu * 1e3:.1f} mV at 1.80 V.", 0, -1450)
text("Tap units per code 0..7: " + ", ".join(str(u) for u in TAP_UNITS)
     + "; tap voltages at 1.80 V: "
     + ", ".join(f"{u * vu:.3f}" for u in TAP_UNITS) + " V", 0, -1400)
for i in range(1, N_UNITS + 1):
    x, y = r_pos[i - 1]
    taps_here = [c for c, u in enumerate(TAP_UNITS) if u == i]
    why = (f"unit {i} of {N_UNITS}: same {UNIT_W} x {UNIT_L} um as every unit so tap ratios "
           f"hold over res corners; {UNIT_OHM_TT:.0f} ohm sets 50 uA and {vu * 1e3:.1f} mV steps")
    if taps_here:
        why += f"; its top is the tap of code {taps_here[0]}"
    inst(f"{PDK}/{UNIT_SYM}.sym", x, y,
         {"name": f"R{i}", "L": fmt(UNIT_L), "model": UNIT_SYM, "spiceprefix": "X",
          "mult": 1, "comment": q(why)})
    lab_unless_port(node(i), x, y - 30)
    lab_unless_port(node(i - 1), x, y + 30)
    lab("VSS", x - 20, y)

# SWITCH TREE
text("Switch tree: nfet_01v8 pass devices, body at VSS. B0 picks within tap pairs, "
     "then B1, then B2. Each middle node always has one path on, so none floats.",
     TX - 100, TY - 250)
text(f"Pass devices W {fmt(PASS_W)} um (nf {PASS_NF}), L {fmt(PASS_L)} um: "
     "0.11 to 0.15 kOhm each with the gate at VDD18 and 0 to 0.39 V passed, three in "
     "series against the 5.9 kOhm string resistance at the code 7 tap.", TX - 100, TY - 200)
pass_why = (f"pass device W {fmt(PASS_W)} L {fmt(PASS_L)}: on-resistance 0.11 to 0.15 kOhm, "
            "small against the 5.9 kOhm string resistance at the top tap; minimum L for low "
            "resistance, its off leakage is far below the 1 uA body load")
comp = {"B0": "B0N", "B1": "B1N", "B2": "B2N", "LOOP": "LOOPN"}
for c in range(8):  # level 0: 8 devices, B0
    x, y = TX, TY + 130 * c
    mos("nfet_01v8", f"MT0_{c}", x, y, node(TAP_UNITS[c]),
        "B0" if c % 2 else "B0N", f"m0_{c // 2}", "VSS",
        PASS_W, PASS_L, PASS_NF, f"code {c} tap; " + pass_why)
for j in range(4):  # level 1: 4 devices, B1
    x, y = TX + 350, TY + 65 + 260 * j
    mos("nfet_01v8", f"MT1_{j}", x, y, f"m0_{j}",
        "B1" if j % 2 else "B1N", f"m1_{j // 2}", "VSS",
        PASS_W, PASS_L, PASS_NF, pass_why)
for k in range(2):  # level 2: 2 devices, B2
    x, y = TX + 700, TY + 195 + 520 * k
    mos("nfet_01v8", f"MT2_{k}", x, y, f"m1_{k}",
        "B2" if k % 2 else "B2N", "tree", "VSS",
        PASS_W, PASS_L, PASS_NF, pass_why)

# INVERTERS FOR THE COMPLEMENTS
text(f"Inverters on VDD18: pfet {fmt(INV_PW)}/{fmt(INV_L)}, nfet {fmt(INV_NW)}/{fmt(INV_L)} um. "
     "The code and LOOP are static, so small devices are enough.", IX - 100, IY - 150)
for b, (x, y) in inv_pos.items():
    mos("pfet_01v8", f"MIP_{b}", x, y, comp[b], b, "VDD18", "VDD18",
        INV_PW, INV_L, 1, f"{b} inverter pull-up, small: drives only static pass gates; "
            "twice the nfet width for a mid-rail threshold")
    mos("nfet_01v8", f"MIN_{b}", x, y + 60, comp[b], b, "VSS", "VSS",
        INV_NW, INV_L, 1, f"{b} inverter pull-down, minimum width: drives only static pass gates")

# STRING SWITCHES
text(f"String switches: two pfet_01v8 in series from VDD18 to the string top, each W {fmt(TOP_W)} um "
     f"(nf {TOP_NF}), L {fmt(TOP_L)} um. LOOP or PD high opens the string and every tap falls to VSS. "
     "They sit at the top so that no tap can rise towards VDD18. Code 7 moves 0.62 mV on the "
     "schematic and 0.56 mV on the extracted layout (ladder_alone at tt), a drop of about 3 mV "
     "across the pair at 50 uA. "
     "L is 0.18 um because an 80 um switch at L 0.15 let 1.1 uA through in standby at ff and 70 C "
     "(ladder_alone at ff_cold with --at temp=70, schematic).",
     top_pos["LOOP"][0] - 100, top_pos["LOOP"][1] - 100)
top_why = (f"string switch W {fmt(TOP_W)} L {fmt(TOP_L)}: the pair drops about 3 mV at 50 uA, so "
           "code 7 moves 0.56 mV at tt (extracted); L 0.18 keeps its standby leakage to nA")
mos("pfet_01v8", "MTOP_LOOP", *top_pos["LOOP"], "feed", "LOOP", "VDD18", "VDD18",
    TOP_W, TOP_L, TOP_NF, "opens the string in loop mode; " + top_why)
mos("pfet_01v8", "MTOP_PD", *top_pos["PD"], "top", "PD", "feed", "VDD18",
    TOP_W, TOP_L, TOP_NF, "opens the string in standby; " + top_why)

# OUTPUT SWITCH AND STANDBY PULL-DOWN
text(f"Output switch: nfet_01v8 W {fmt(PASS_W)} um (nf {PASS_NF}), L {fmt(PASS_L)} um from the tree "
     "to VB, gate on LOOPN. LOOP high opens it, so the sensor alone drives VB in loop mode. "
     "It is a fourth pass device in series, small against the 5.9 kOhm string resistance at the "
     f"code 7 tap. Standby pull-down: nfet_01v8 W {fmt(DOWN_W)} um, L {fmt(DOWN_L)} um from VB to "
     "VSS, gate on PD. Scaled from the pass devices it is about 2.5 kOhm, so it empties the 5 pF "
     "on VB with a time constant near 13 ns (estimate, not simulated).",
     out_pos[0] - 100, out_pos[1] - 100)
mos("nfet_01v8", "MOUT", *out_pos, "VB", "LOOPN", "tree", "VSS",
    PASS_W, PASS_L, PASS_NF,
    f"output switch W {fmt(PASS_W)} L {fmt(PASS_L)}, the pass devices' size: a fourth 0.11 to 0.15 kOhm "
    "in series, small against the 5.9 kOhm of the string at the top tap")
mos("nfet_01v8", "MDOWN", *down_pos, "VB", "PD", "VSS", "VSS",
    DOWN_W, DOWN_L, 1,
    f"standby pull-down W {fmt(DOWN_W)} L {fmt(DOWN_L)}, minimum width: about 2.5 kOhm against the "
    "5 pF on VB, and little leakage into VB in loop mode")

# VB DECOUPLING
c_pf = MIM_N * MIM_W * MIM_L * 2e-3
text(f"VB to VSS: {MIM_N} x cap_mim_m3_1 {fmt(MIM_W)} x {fmt(MIM_L)} um, {c_pf:.1f} pF in all. "
     "VB also ties the two RF p-wells of M1 and M2, so it must be an AC ground at "
     f"2.44 GHz (about {1 / (2 * 3.14159265 * 2.44e9 * c_pf * 1e-12):.0f} ohm).",
     CX - 100, CY - 150)
for k, (x, y) in enumerate(cap_pos):
    inst(f"{PDK}/cap_mim_m3_1.sym", x, y,
         {"name": f"CB{k + 1}", "model": "cap_mim_m3_1", "W": fmt(MIM_W), "L": fmt(MIM_L),
          "MF": 1, "spiceprefix": "X",
          "comment": q(f"VB AC ground at 2.44 GHz: VB ties the two RF p-wells of the amplifier; "
                       f"{fmt(MIM_W)} um square stays under the 30 um MIM maximum, "
                       f"{MIM_N} of them make {c_pf:.1f} pF")})
    lab_unless_port("VB", x, y - 30)
    lab("VSS", x, y + 30)

# LAYOUT
text("Drawn in layout/rovfbb_ladder.tcl: the units folded into 8 rows of 15 in one orientation, "
     "a dummy unit at each row end and the 7 spare units of the last row as dummies, every "
     "dummy end on VSS. The string switches stand over the VDD18 rail east of the inverters. "
     "Netgen drops the dummies as shorted devices, so they are not "
     "drawn here. The extracted netlist carries the wiring capacitance, so this schematic "
     "has no wire estimates.", CX - 100, CY + 350)

text("Written by xschem/gen_ladder.py; edit the generator, not this file.", 0, -1550, 0.4)

OUT.write_text("\n".join(lines) + "\n")
