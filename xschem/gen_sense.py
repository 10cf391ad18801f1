#!/usr/bin/env python3
import textwrap
from pathlib import Path

PDK = "sky130_fd_pr"
OUT = Path(__file__).resolve().parent / "rovfbb_sense.sch"

# Resistor unit: the mirror's choke segment, so every chain ratio is a ratio of
# unit counts and the heads cancel.
UNIT_W, UNIT_L = 0.35, 60.0
R1_UNITS, R2_UNITS = 15, 4      # divider, OUT to TAP and TAP to VSS
RD_UNITS = 12                   # mirror's diode side
RF_UNITS = 6                    # D1 filter

lines = []
placed = {}
port_points = set()


def fmt(v):
    return f"{v:.6g}"


def inst(sym, x, y, attrs):
    body = "\n".join(f"{k}={v}" for k, v in attrs.items())
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{body}}}")


def text(s, x, y, size=0.25):
    """Text wrapped to 70 characters, its first line at y."""
    rows = textwrap.wrap(s.replace("{", "(").replace("}", ")"), 70)
    lines.append(f"T {{{chr(10).join(rows)}}} {x} {y} 0 0 {size} {size} {{}}")


def lab(net, x, y):
    """lab_pin on a pin point, one a point and none on a port."""
    if (x, y) in port_points:
        return
    if (x, y) in placed:
        assert placed[(x, y)] == net, (x, y, net, placed[(x, y)])
        return
    placed[(x, y)] = net
    inst("lab_pin.sym", x, y, {"name": f"l{len(placed)}", "lab": net})


def mos(kind, name, x, y, d, g, s, b, w, l, nf=1, geometry=None):
    """MOS at (x, y), unrotated, with a label on every pin."""
    attrs = {"name": name, "L": fmt(l), "W": fmt(w), "nf": nf, "mult": 1}
    if geometry:
        attrs.update(geometry)
    attrs.update({"model": kind, "spiceprefix": "X"})
    inst(f"{PDK}/{kind}.sym", x, y, attrs)
    top, bottom = (d, s) if kind.startswith("nfet") else (s, d)
    lab(top, x + 20, y - 30)
    lab(bottom, x + 20, y + 30)
    lab(g, x - 20, y)
    lab(b, x + 20, y)


def res(name, x, y, top, bottom, length, width=UNIT_W):
    inst(f"{PDK}/res_high_po.sym", x, y, {"name": name, "W": fmt(width), "L": fmt(length),
                                          "model": "res_high_po", "spiceprefix": "X", "mult": 1})
    lab(top, x, y - 30)
    lab(bottom, x, y + 30)
    lab("VSS", x - 20, y)


def chain(prefix, x, y, top, bottom, units, inner):
    """Units in series from top to bottom, one column, 80 apart."""
    for k in range(units):
        upper = top if k == 0 else f"{inner}{k}"
        lower = bottom if k == units - 1 else f"{inner}{k + 1}"
        res(f"{prefix}{k + 1}", x, y + 80 * k, upper, lower, UNIT_L)


def mim(name, x, y, top, bottom, side):
    inst(f"{PDK}/cap_mim_m3_1.sym", x, y, {"name": name, "W": fmt(side), "L": fmt(side), "MF": 1,
                                           "model": "cap_mim_m3_1", "spiceprefix": "X"})
    lab(top, x, y - 30)
    lab(bottom, x, y + 30)


lines += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# PORTS
# In subcircuit order, each on a device pin: Ms1's gate, drain and body, the
# first filter unit, the LOOP inverter, the NOR's PD gate and the ISENSE switch.
MS_X, MS_Y = 1900, 0
RF_X, RF_Y = 2600, 0
LG_X, LG_Y = 0, 0
ports = [
    ("VG", MS_X - 20, MS_Y),
    ("D1", RF_X, RF_Y - 30),
    ("X", MS_X + 20, MS_Y - 30),
    ("VB", MS_X + 20, MS_Y),
    ("VDD18", LG_X + 20, LG_Y - 30),
    ("VSS", LG_X + 20, LG_Y + 90),
    ("LOOP", LG_X - 20, LG_Y),
    ("PD", LG_X + 180, LG_Y + 100),
    ("ISENSE", MS_X + 20, MS_Y - 330),
]
for k, (net, x, y) in enumerate(ports):
    inst("iopin.sym", x, y, {"name": f"p{k + 1}", "lab": net})
    port_points.add((x, y))

# ENABLE LOGIC
text("LOOP inverter, pfet 0.84/0.15 and nfet 0.42/0.15 um, as the ladder's. EN, the NOR of "
     "LOOPB and PD, is the supply of the amplifier and its bias, so they run only in loop "
     "mode out of standby. Its series pfets are 8/0.15 um and drop under 25 mV at the 13 to "
     "24 uA of the corners; its pull-downs hold EN at VSS. ENB, a minimum inverter, drives "
     "the hold-down gates.", LG_X - 100, LG_Y - 260)
mos("pfet_01v8", "MLP", LG_X, LG_Y, "LOOPB", "LOOP", "VDD18", "VDD18", 0.84, 0.15)
mos("nfet_01v8", "MLN", LG_X, LG_Y + 60, "LOOPB", "LOOP", "VSS", "VSS", 0.42, 0.15)
mos("pfet_01v8", "MNP1", LG_X + 200, LG_Y, "nor1", "LOOPB", "VDD18", "VDD18", 8, 0.15, 2)
mos("pfet_01v8", "MNP2", LG_X + 200, LG_Y + 100, "EN", "PD", "nor1", "VDD18", 8, 0.15, 2)
mos("nfet_01v8", "MNN1", LG_X + 200, LG_Y + 200, "EN", "LOOPB", "VSS", "VSS", 0.42, 0.15)
mos("nfet_01v8", "MNN2", LG_X + 340, LG_Y + 200, "EN", "PD", "VSS", "VSS", 0.42, 0.15)
mos("pfet_01v8", "MEP", LG_X + 480, LG_Y, "ENB", "EN", "VDD18", "VDD18", 0.84, 0.15)
mos("nfet_01v8", "MEN", LG_X + 480, LG_Y + 60, "ENB", "EN", "VSS", "VSS", 0.42, 0.15)

# BIAS
BX, BY = -900, 500
text("Self-biased reference on EN, 0.65 uA a branch at tt. MB4 is four copies of MB3, so RB "
     "sets the current. RB is the divider's res_high_po, so the pair's gm follows the "
     "divider's current over the resistor corners. The pfets are long to match the tail; MB3 "
     "and MB4 at W 4, L 1 run near weak inversion.", BX - 100, BY - 200)
text("Start-up: MUP, pfet_01v8 0.42/20 um, lifts su while nb is low, and MU3 pulls pb down "
     "until the reference runs and MUN, 10/0.5 um on nb, takes su back to VSS. MUP costs "
     "0.35 to 0.73 uA while the loop runs. A diode chain from pb to nb started the reference "
     "only after microseconds, since pb carries the tail's gate. MBO and MUO hold nb and su "
     "at VSS while EN is off.", BX - 100, BY - 110)
mos("pfet_01v8", "MB1", BX, BY, "pb", "pb", "EN", "VDD18", 2, 2)
mos("pfet_01v8", "MB2", BX + 140, BY, "nb", "pb", "EN", "VDD18", 2, 2)
mos("nfet_01v8", "MB3", BX + 140, BY + 100, "nb", "nb", "VSS", "VSS", 4, 1)
for k, x in enumerate((0, 140, 280, 420)):
    mos("nfet_01v8", f"MB4{'abcd'[k]}", BX + x, BY + 200, "pb", "nb", "rs", "VSS", 4, 1)
res("RB", BX, BY + 300, "rs", "VSS", 75)
mos("pfet_01v8", "MUP", BX + 560, BY, "su", "VSS", "EN", "VDD18", 0.42, 20)
mos("nfet_01v8", "MUN", BX + 560, BY + 100, "su", "nb", "VSS", "VSS", 10, 0.5, 2)
mos("nfet_01v8", "MU3", BX + 280, BY + 100, "pb", "su", "VSS", "VSS", 1, 0.5)
mos("nfet_01v8", "MUO", BX + 700, BY + 100, "su", "ENB", "VSS", "VSS", 0.42, 0.15)
mos("nfet_01v8", "MBO", BX + 420, BY + 100, "nb", "ENB", "VSS", "VSS", 0.42, 0.15)
text("RB: W 0.35, L 75 um, 76 kOhm at tt.", BX + 30, BY + 340)

# LOOP AMPLIFIER
AX, AY = 800, 0
text("Tail MT: 26 fingers of MB1's 2/2 um pfet, 16 uA at tt. Pair MA1 (X) and MA2 (REF): "
     "pfet_01v8, 16 fingers of 5 um, L 1, body on VDD18. Their regular threshold and the "
     "reverse body bias hold the tail 0.98 to 1.08 V above REF, so OUT reaches 1.36 V at "
     "ss_hot with MA2 still saturated; the low-threshold pfet put the tail 0.3 V lower. Loads "
     "MA3 and MA4: nfet_01v8, 8 fingers of 1 um, L 4, for low output conductance.",
     AX - 100, AY - 260)
mos("pfet_01v8", "MT", AX + 100, AY - 60, "tail", "pb", "EN", "VDD18", 52, 2, 26)
mos("pfet_01v8", "MA1", AX, AY + 60, "dn", "X", "tail", "VDD18", 80, 1, 16)
mos("pfet_01v8", "MA2", AX + 200, AY + 60, "OUT", "REF", "tail", "VDD18", 80, 1, 16)
mos("nfet_01v8", "MA3", AX, AY + 160, "dn", "dn", "VSS", "VSS", 8, 4, 8)
mos("nfet_01v8", "MA4", AX + 200, AY + 160, "OUT", "dn", "VSS", "VSS", 8, 4, 8)
text(f"RD1 to RD{RD_UNITS}: {RD_UNITS} units on the diode side draw from dn (0.73 V) what "
     f"the divider's {R1_UNITS + R2_UNITS} units draw at OUT 1.15 V, so the mirror's output "
     "leg feeds the divider without an input error of its own. With the mirror's output "
     "conductance this centres X's error over the regulated outputs, -5.4 mV at 0.46 V "
     "(ff_hot) to +5.3 mV at 1.36 V (ss_hot), bench sense on the schematic.",
     AX - 100, AY + 260)
chain("RD", AX - 80, AY + 360, "dn", "VSS", RD_UNITS, "rd")
mos("nfet_01v8", "MAO", AX + 340, AY + 160, "OUT", "ENB", "VSS", "VSS", 0.42, 0.15)
text("Without the core rail REF sits near 0 V, and the amplifier would drive VB to its top "
     "stop and past it from a charged VB. MDN, nfet_01v8_lvt 4/0.5 um, reads REF against a "
     "quarter of the bias current from MDP (1/4 of MB1), and MAR (1/0.15 um) holds OUT low "
     "until REF passes about 0.3 V, well under the 0.55 V or more it has in use.",
     AX + 400, AY + 260)
mos("pfet_01v8", "MDP", AX + 480, AY + 360, "RLO", "pb", "EN", "VDD18", 0.5, 2)
mos("nfet_01v8_lvt", "MDN", AX + 480, AY + 460, "RLO", "REF", "VSS", "VSS", 4, 0.5)
mos("nfet_01v8", "MAR", AX + 340, AY + 360, "OUT", "RLO", "VSS", "VSS", 1, 0.15)

# DIVIDER TO VB
DX, DY = 1550, 0
ratio = R2_UNITS / (R1_UNITS + R2_UNITS)
text(f"Divider: {R1_UNITS} units from OUT to TAP and {R2_UNITS} to VSS, res_high_po "
     f"{fmt(UNIT_W)} x {fmt(UNIT_L)} um (57 kOhm, the mirror's choke), {ratio:.4f}, so VB "
     f"stays at {1.89 * ratio:.3f} V or less with OUT at 1.89 V. "
     f"{R1_UNITS + R2_UNITS} units, 1.08 MOhm, keep the divider under 1.3 uA. Cc, MIM "
     "25 x 25 um across the top part with its bottom plate on OUT, compensates the divider "
     "for 4.8 pF on VB, so VB follows OUT instead of lagging it by a pole near 0.16 MHz. MV, "
     "nfet_01v8 10/0.15 um, closes on LOOP; about 0.1 kOhm puts its pole with VB's load "
     "above 200 MHz.", DX - 100, DY - 260)
chain("R1_", DX, DY, "OUT", "TAP", R1_UNITS, "rt")
chain("R2_", DX, DY + 80 * R1_UNITS, "TAP", "VSS", R2_UNITS, "ru")
mim("Cc", DX + 120, DY, "TAP", "OUT", 25)
mos("nfet_01v8", "MV", DX + 120, DY + 200, "TAP", "LOOP", "VB", "VSS", 10, 0.15, 2)

# REPLICA
text("Ms1 to Ms4: Ms, one eighth of M1, four fingers of M1's 2.5 x 0.15 um. They are four "
     "instances, as the extraction gives M1's fingers, with the junctions of one four-finger "
     "device shared among them and the kit's default nrd and nrs (0.14/W) that M1's "
     "extracted fingers take. One nf 4 instance reads 7.7 to 8.6 times under M1 over the "
     "corners, four instances 8.000 (dc run against the extracted rovfbb_cs). Drawn in its "
     "own deep n-well with its p-well on VB.", MS_X - 100, MS_Y - 560)
text("MI, nfet_01v8 10/0.15 um on EN, passes ISENSE to X in loop mode; 2 um let the switch "
     "limit ISENSE at ss_hot. MXO holds X at VSS in code mode and standby, when MI is open "
     "and ISENSE is blocked.", MS_X - 100, MS_Y - 460)
ms_geometry = {"ad": 0.3625, "as": 0.54375, "pd": 2.79, "ps": 4.185, "nrd": 0.056, "nrs": 0.056}
for k in range(4):
    mos("nfet_01v8_lvt", f"Ms{k + 1}", MS_X + 140 * k, MS_Y, "X", "VG", "SM", "VB", 2.5, 0.15,
        geometry=ms_geometry)
mos("nfet_01v8", "MI", MS_X, MS_Y - 300, "ISENSE", "EN", "X", "VSS", 10, 0.15, 2)
mos("nfet_01v8", "MXO", MS_X + 140, MS_Y - 200, "X", "ENB", "VSS", "VSS", 0.42, 0.15)
inst(f"{PDK}/res_generic_po.sym", MS_X + 20, MS_Y + 140,
     {"name": "RS", "W": 20, "L": 13.5, "model": "res_generic_po", "spiceprefix": "X", "mult": 1})
lab("SM", MS_X + 20, MS_Y + 110)
lab("VSS", MS_X + 20, MS_Y + 170)
text("RS: res_generic_po 20 x 13.5 um, 48.2 ohm/sq x 0.675 = 32.5 ohm, eight times the 4.07 "
     "ohm of M1's source (Ls's 3.27 ohm, Rs1's 0.1 and rsource_m1's 0.7). Poly moves it to "
     "27.8 ohm at ff_cold and 39.2 ohm at ss_hot while the coil model holds still, about "
     "1.5 % of M1's current. Two licon rows at each end add about 1.3 ohm an end, which the "
     "drawing takes off the body.", MS_X + 60, MS_Y + 190)

# D1 FILTER
text(f"REF: D1 through {RF_UNITS} units (342 kOhm), Cf MIM 25 x 25 um (1.27 pF) to VSS. "
     "0.43 us, a pole at 0.37 MHz, 4.5 times under the slowest crossover (1.65 MHz, ff_hot "
     "with 10 pF on VB), and 1 % in 2 us. The first unit leaves D1 with about 1 fF.",
     RF_X - 100, RF_Y - 160)
chain("RF", RF_X, RF_Y, "D1", "REF", RF_UNITS, "rf")
mim("Cf", RF_X + 120, RF_Y + 80 * RF_UNITS, "REF", "VSS", 25)

text("Written by xschem/gen_sense.py; edit the generator, not this file.", 0, -700, 0.4)

OUT.write_text("\n".join(lines) + "\n")
