import argparse
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

from . import noise, pick, resistance, rf, spice, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
F0 = 2.44e9
BAND = (2.40e9, 2.48e9)
WIDE = (0.1e9, 10e9)
CODES = range(8)
INNER_CODES = range(7)          # the top step to code 7 is coarse by design
TRIM_TEMP, TRIM_VDD, TRIM_VDD18 = 27.0, 0.60, 1.80

DESIGN = ["lna/rovfbb_coil.sp", "lna/rovfbb_lna.sp", "benches/rovfbb_tb.sp", "benches/rovfbb_code.sp"]


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDD18")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"rovfbb.bench: {', '.join(missing)} not set")
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vdd18 = float(os.environ["SIGNOFF_VDD18"])
        self.design = [ROOT / path for path in DESIGN]
        # Extraction gives no resistance, so the gate estimates are added to a copy
        self.netlist = self._write_netlist(os.environ["SIGNOFF_NETLIST"])
        self.models = self._models(pathlib.Path(os.environ["SIGNOFF_HEADER"]))

    def _write_netlist(self, netlist):
        return resistance.write_netlist(netlist, self.folder)

    @staticmethod
    def _models(header):
        # The bench sets temperature and rails itself, because trim runs at 27 C,
        # 0.60 V and 1.80 V whatever the corner. Process, resistor, capacitor and
        # mismatch lines are kept as signoff wrote them.
        kept = []
        for line in header.read_text().splitlines():
            words = line.lower().split()
            if words[:1] == [".temp"]:
                continue
            if words[:1] == [".param"] and len(words) > 1 and words[1].split("=")[0] in ("vdd", "vdd18"):
                continue
            kept.append(line)
        return "\n".join(kept)

    def deck(self, title, temp, vdd, vdd18, code, body, mode="code", design=None, waking=False,
             netlist=None):
        lines = [f"* {title}", self.models, f".include {netlist or self.netlist}"]
        lines += [f".include {path}" for path in self.design] if design is None else design
        lines += [f".temp {temp:g}", f".param vdd={vdd:g} vdd18={vdd18:g}", code_params(code),
                  mode_params(mode, waking)]
        lines += [body, ".end"]
        return "\n".join(lines)


def code_params(code):
    return (f".param code2={(code >> 2) & 1} code1={(code >> 1) & 1} code0={code & 1}")


MODES = {"code": (0, 0), "loop": (1, 0), "standby": (0, 1)}


def mode_params(mode, waking=False):
    """Mode pins; a waking die is in standby at the operating point and PD falls at 0.1 us."""
    if mode not in MODES or (waking and mode == "standby"):
        raise ValueError(f"unknown mode {mode!r}")
    loop, pd = MODES[mode]
    return f".param loop={loop} pd=1 pd_after=0" if waking else f".param loop={loop} pd={pd}"


def alter_code(code):
    return (f"alterparam code2={(code >> 2) & 1}\nalterparam code1={(code >> 1) & 1}\n"
            f"alterparam code0={code & 1}\nreset\n")


# S-PARAMETER RUNS
PORTS = ("Vp1 port1 0 dc 0 ac 1 portnum 1 z0 50\n"
         "Vp2 port2 0 dc 0 ac 1 portnum 2 z0 50")


def band_lines(outfile):
    return "sp lin 17 2.40g 2.48g\n" + spice.wrdata_lines(outfile, rf.SP_NAMES)


def sweep_codes(corner, name, temp, vdd, vdd18, wide, codes=CODES, plot_code=None, mode="code"):
    control = ["set num_threads=1"]
    for code in codes:
        control.append(alter_code(code))
        control.append(band_lines(f"{name}_band_{code}.txt"))
        if wide:
            control.append(rf.sparam_control(f"{name}_wide_{code}.txt", *WIDE, 50))
    if plot_code is not None:
        control.append(alter_code(plot_code))
        control.append("sp lin 61 1g 4g\n" + spice.wrdata_lines(f"{name}_plot.txt", rf.SP_NAMES))
    body = PORTS + "\n.control\n" + "\n".join(control) + "\n.endc"
    spice.run(corner.deck(f"rovfbb {name}", temp, vdd, vdd18, 0, body, mode), corner.folder, name)
    band = {code: rf.read_network(corner.folder / f"{name}_band_{code}.txt") for code in codes}
    wide_nets = ({code: rf.read_network(corner.folder / f"{name}_wide_{code}.txt") for code in codes}
                 if wide else None)
    return band, wide_nets


def trim_die(corner):
    band, _ = sweep_codes(corner, "trim", TRIM_TEMP, TRIM_VDD, TRIM_VDD18, wide=False)
    table = {code: rf.s21_db(net, F0) for code, net in band.items()}
    return pick.trim_pick(table, trim.S21_TYP), table


def sparam(corner):
    code, _ = trim_die(corner)
    band, wide = sweep_codes(corner, "corner", corner.temp, corner.vdd, corner.vdd18, wide=True,
                             plot_code=code)
    s21 = {c: rf.s21_db(net, F0) for c, net in band.items()}
    steps = [abs(s21[c + 1] - s21[c]) for c in INNER_CODES if c + 1 in INNER_CODES]
    return {
        "code": code,
        "s21_db": s21[code],
        "s21_dev_db": s21[code] - trim.S21_TYP,
        "s21_untrimmed_dev_db": s21[trim.TYPICAL_CODE] - trim.S21_TYP,
        "s11_max_db": rf.s11_max_db(band[code], *BAND),
        "k_min": min(rf.k_min(net, *WIDE) for net in wide.values()),
        "mu_min": min(rf.mu_min(net, *WIDE) for net in wide.values()),
        "s12_max_db": max(rf.s12_max_db(net, *WIDE) for net in wide.values()),
        "s21_step_max_db": max(steps),
    }


def die(corner):
    code, _ = trim_die(corner)
    band, _ = sweep_codes(corner, "corner", corner.temp, corner.vdd, corner.vdd18, wide=False,
                          codes=[code])
    return {"code": code, "s21_dev_db": rf.s21_db(band[code], F0) - trim.S21_TYP}


# NOISE
NOISE_PORTS = ("vsrc source 0 dc 0 ac 1\nrsrc source port1 50\n"
               "rload port2 0 50 noisy=0")


def nf_at(corner, code, name="noise", mode="code"):
    control = (noise.noise_control(f"{name}.txt", "port2", "vsrc", 2.40e9, 2.48e9, 200)
               + noise.noise_control(f"{name}_plot.txt", "port2", "vsrc", 1.5e9, 3.5e9, 100))
    body = NOISE_PORTS + "\n.control\nset num_threads=1\n" + control + ".endc"
    deck = corner.deck(f"rovfbb {name}", corner.temp, corner.vdd, corner.vdd18, code, body, mode)
    spice.run(deck, corner.folder, name)
    return noise.nf_db(noise.read_noise(corner.folder / f"{name}.txt"), F0, corner.temp)


def noise_figure(corner):
    code, _ = trim_die(corner)
    return {"code": code, "nf_db": nf_at(corner, code)}


# POWER
def power(corner):
    code, _ = trim_die(corner)
    body = (PORTS + "\n.control\nset num_threads=1\nop\n"
            "print -i(vdd) -i(vdd18)\n"
            "let p_mw = 1000 * (-i(vdd) * v(vdd) - i(vdd18) * v(vdd18))\n"
            "print p_mw\n.endc")
    deck = corner.deck("rovfbb power", corner.temp, corner.vdd, corner.vdd18, code, body)
    log = spice.run(deck, corner.folder, "power")
    return {"code": code, "p_mw": printed(log, "p_mw")}


def printed(log, name):
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise spice.SpiceError(f"{log}: no value printed for {name}")


# BODY CURRENT
# LOOP and PD on VSS hold the ladder in code mode.
LADDER_ALONE = ("xladder vdd18 0 b2 b1 b0 vb 0 0 rovfbb_ladder\n"
                "Vdd18 vdd18 0 {vdd18}\n"
                f".include {ROOT / 'benches/rovfbb_code.sp'}\n"
                "Itest vb 0 0")
TEST_CURRENT = 1e-6


def ladder_alone(corner, code):
    # The ladder runs without the design files, so it gets a deck of its own.
    lines = [f"* rovfbb ladder alone", corner.models, f".include {corner.netlist}",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g} vdd18={corner.vdd18:g}",
             code_params(code), LADDER_ALONE, ".control", "set num_threads=1",
             "op", "let v_open = v(vb)", "print v_open",
             f"alter itest dc = {TEST_CURRENT:g}", "op", "let v_loaded = v(vb)", "print v_loaded",
             ".endc", ".end"]
    log = spice.run("\n".join(lines), corner.folder, f"ladder_{code}")
    v_open, v_loaded = printed(log, "v_open"), printed(log, "v_loaded")
    r_th = (v_open - v_loaded) / TEST_CURRENT
    if not r_th > 0:
        raise spice.SpiceError(f"ladder source resistance {r_th} ohm is not positive")
    return v_open, r_th


def vb_loaded(corner, code):
    body = (PORTS + "\n.control\nset num_threads=1\nop\nlet v_b = v(xdut.vb)\nprint v_b\n.endc")
    deck = corner.deck("rovfbb body", corner.temp, corner.vdd, corner.vdd18, code, body)
    return printed(spice.run(deck, corner.folder, f"body_{code}"), "v_b")


def body_current_ua(v_open, r_th, v_b):
    """Current out of the ladder's tap into both p-wells, from its Thevenin source."""
    if not r_th > 0:
        raise ValueError(f"ladder source resistance {r_th} ohm is not positive")
    return 1e6 * (v_open - v_b) / r_th


def body(corner):
    code, _ = trim_die(corner)
    v_open, r_th = ladder_alone(corner, code)
    v_b = vb_loaded(corner, code)
    v_open7, r_th7 = ladder_alone(corner, 7)
    v_b7 = vb_loaded(corner, 7)
    return {
        "code": code,
        "i_body_ua": body_current_ua(v_open, r_th, v_b),
        "i_body7_ua": body_current_ua(v_open7, r_th7, v_b7),
        "vb_droop_mv": 1e3 * (v_open - v_b),
        "vb7_droop_mv": 1e3 * (v_open7 - v_b7),
        "r_th_kohm": r_th / 1e3,
        "vb_max_v": v_b7,
    }


# COIL SELF-RESONANCE
COIL_LINE = re.compile(r"^(x\w+)\s+\S+\s+\S+\s+rovfbb_coil\s+l=([0-9.]+)n\b", re.I | re.M)


def coil_values(text):
    coils = {name.lower(): float(value) * 1e-9 for name, value in COIL_LINE.findall(text)}
    if not coils:
        raise ValueError("no rovfbb_coil instance in the top level")
    return coils


def peak_frequency(frequency, magnitude):
    # A parabola through the largest point and its neighbours, in log frequency.
    top = int(np.argmax(magnitude))
    if top == 0 or top == len(magnitude) - 1:
        raise ValueError("the impedance peak lies at the edge of the sweep")
    x = np.log(frequency[top - 1:top + 2])
    y = magnitude[top - 1:top + 2]
    a, b, _ = np.polyfit(x, y, 2)
    return float(np.exp(-b / (2 * a)))


def self_resonance(folder, name, inductance):
    deck = "\n".join([f"* rovfbb coil {name}", f".include {ROOT / 'lna/rovfbb_coil.sp'}",
                      f"xcoil a 0 rovfbb_coil l={inductance:g}", "idrive 0 a dc 0 ac 1",
                      ".control", "set num_threads=1", "ac dec 200 0.3g 300g", "let z = mag(v(a))",
                      spice.wrdata_lines(f"{name}.txt", ["z"]).rstrip(), ".endc", ".end"])
    spice.run(deck, folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt", ["z"])
    return peak_frequency(data["scale"], data["z"])


def coils(folder, top_level):
    figures = {}
    for name, inductance in coil_values(top_level).items():
        figures[f"srf_{name[1:]}_ghz"] = self_resonance(folder, name, inductance) / 1e9
    figures["srf_over_f0_min"] = min(figures.values()) * 1e9 / F0
    return figures


# DC CURRENTS OF THE CORE'S BRANCHES
EM_TABLE = ROOT / "layout/rovfbb_core_em.toml"
BRANCH_CURRENTS = {  # branch: expression in amperes
    "D1": "(v(xdut.xl5.m) - v(xdut.d1)) / @r.xdut.xl5.r1[resistance]",
    "S1": "v(xdut.xls.m) / @r.xdut.xls.r1[resistance]",
    "D2": "(v(xdut.xlload.m) - v(xdut.d2)) / @r.xdut.xlload.r1[resistance]",
    "S2": "v(xdut.xl4.m) / @r.xdut.xl4.r1[resistance]",
    "IREF": "@bref[i]",
    "VDD18": "-i(vdd18) - @bref[i] - @bsense[i]",
    "VSS": "-i(vdd18)",
}


def design_currents(path=EM_TABLE):
    """{branch: mA} that the core's cut arrays and straps are sized for."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    currents = {}
    for branch in table.get("branch", []):
        if not isinstance(branch.get("current_ma"), (int, float)) or branch["current_ma"] <= 0:
            raise ValueError(f"{path}: branch {branch.get('name')} has no positive current_ma")
        currents[branch["name"]] = float(branch["current_ma"])
    if set(currents) != set(BRANCH_CURRENTS):
        raise ValueError(f"{path}: branches {sorted(currents)} are not {sorted(BRANCH_CURRENTS)}")
    return currents


def currents(corner):
    # Every code, because the die runs them all during trim.
    control = ["set num_threads=1"]
    for code in CODES:
        control += [alter_code(code), "op"]
        for branch, expression in BRANCH_CURRENTS.items():
            control.append(f"let i_{branch.lower()}_{code} = 1000 * ({expression})")
        control.append("print " + " ".join(f"i_{branch.lower()}_{code}" for branch in BRANCH_CURRENTS))
    body = PORTS + "\n.control\n" + "\n".join(control) + "\n.endc"
    deck = corner.deck("rovfbb branch currents", corner.temp, corner.vdd, corner.vdd18, 0, body)
    log = spice.run(deck, corner.folder, "currents")
    design = design_currents()
    figures = {}
    for branch in BRANCH_CURRENTS:
        values = [printed(log, f"i_{branch.lower()}_{code}") for code in CODES]
        if min(values) < 0:
            raise spice.SpiceError(f"branch {branch} carries {min(values):g} mA the wrong way")
        figures[f"i_{branch.lower()}_ma"] = max(values)
    figures["em_ratio_max"] = max(figures[f"i_{branch.lower()}_ma"] / design[branch] for branch in design)
    return figures


# LOOP MODE
# The sensor's inner nodes, as its schematic names them.
LOOP_NODES = {"vb": "xdut.vb", "x": "xdut.x", "ref": "xdut.xsense.ref", "out": "xdut.xsense.out"}
TOP_SCALE, BOTTOM_SCALE = 3.0, 0.1    # ISENSE that rails the amplifier high and low
ISENSE_CORNERS = {"low": 0.88, "high": 1.17}   # ISENSE made as a voltage over res_high_po


def loop_point_lines(tag):
    lines = ["op"]
    for name, node in LOOP_NODES.items():
        lines.append(f"let {name}_{tag} = v({node})")
    lines.append(f"let p_{tag} = 1000 * (-i(vdd) * v(vdd) - i(vdd18) * v(vdd18))")
    lines.append("print " + " ".join(f"{name}_{tag}" for name in [*LOOP_NODES, "p"]))
    return lines


def loop_points(corner):
    """The settled loop, and the loop railed high and low by ISENSE."""
    control = ["set num_threads=1"]
    for tag, scale in (("settled", 1.0), ("top", TOP_SCALE), ("bottom", BOTTOM_SCALE)):
        control += [f"alterparam isense_scale={scale:g}", "reset", *loop_point_lines(tag)]
    body = PORTS + "\n.control\n" + "\n".join(control) + "\n.endc"
    deck = corner.deck("rovfbb loop points", corner.temp, corner.vdd, corner.vdd18, 0, body, "loop")
    log = spice.run(deck, corner.folder, "loop_points")
    return {tag: {name: printed(log, f"{name}_{tag}") for name in [*LOOP_NODES, "p"]}
            for tag in ("settled", "top", "bottom")}


def loop_margins(points):
    settled, top, bottom = points["settled"], points["top"], points["bottom"]
    if not bottom["vb"] < settled["vb"] < top["vb"]:
        raise ValueError(f"VB {settled['vb']:.4g} V is not between its stops "
                         f"{bottom['vb']:.4g} and {top['vb']:.4g} V")
    return 1e3 * (top["vb"] - settled["vb"]), 1e3 * (settled["vb"] - bottom["vb"])


def loop_sweeps(corner):
    control = ["set num_threads=1", band_lines("loop_band.txt"),
               rf.sparam_control("loop_wide.txt", *WIDE, 50)]
    for tag, scale in ISENSE_CORNERS.items():
        control += [f"alterparam isense_scale={scale:g}", "reset", band_lines(f"loop_band_{tag}.txt")]
    body = PORTS + "\n.control\n" + "\n".join(control) + "\n.endc"
    deck = corner.deck("rovfbb loop sweeps", corner.temp, corner.vdd, corner.vdd18, 0, body, "loop")
    spice.run(deck, corner.folder, "loop_sweeps")
    band = rf.read_network(corner.folder / "loop_band.txt")
    wide = rf.read_network(corner.folder / "loop_wide.txt")
    moved = {tag: rf.read_network(corner.folder / f"loop_band_{tag}.txt") for tag in ISENSE_CORNERS}
    return band, wide, moved


def loop(corner):
    points = loop_points(corner)
    margin_top, margin_bottom = loop_margins(points)
    band, wide, moved = loop_sweeps(corner)
    s21 = rf.s21_db(band, F0)
    settled = points["settled"]
    return {
        "s21_db": s21,
        "s21_dev_db": s21 - trim.S21_TYP,
        **{f"s21_dev_isense_{tag}_db": rf.s21_db(net, F0) - trim.S21_TYP for tag, net in moved.items()},
        "s11_max_db": rf.s11_max_db(band, *BAND),
        "k_min": rf.k_min(wide, *WIDE),
        "mu_min": rf.mu_min(wide, *WIDE),
        "s12_max_db": rf.s12_max_db(wide, *WIDE),
        "nf_db": nf_at(corner, 0, "loop_noise", "loop"),
        "p_mw": settled["p"],
        "vb_v": settled["vb"],
        "amp_out_v": settled["out"],
        "x_err_mv": 1e3 * (settled["x"] - settled["ref"]),
        "vb_top_v": points["top"]["vb"],
        "vb_bottom_v": points["bottom"]["vb"],
        "amp_out_top_v": points["top"]["out"],
        "amp_out_bottom_v": points["bottom"]["out"],
        "vb_margin_top_mv": margin_top,
        "vb_margin_bottom_mv": margin_bottom,
        "vb_margin_mv": min(margin_top, margin_bottom),
    }


# START-UP OF THE LOOP
# Both rails rise in 0.1 us, one 1 us after the other, with every capacitor
# empty but VB's. The references follow the 1.8 V rail through their compliance.
RAIL_LINES = {"vdd": "Vdd vdd 0 {vdd}", "vdd18": "Vdd18 vdd18 0 {vdd18}"}
RAIL_ORDERS = {"vdd18_first": ("vdd18", "vdd"), "vdd_first": ("vdd", "vdd18")}
RAIL_GAP, RAIL_RISE = 1e-6, 0.1e-6
T_CHECK, T_STOP = 5e-6, 6e-6


def ramped_testbench(text, order):
    if order not in RAIL_ORDERS:
        raise ValueError(f"unknown rail order {order!r}")
    for index, rail in enumerate(RAIL_ORDERS[order]):
        line = RAIL_LINES[rail]
        if text.count(line) != 1:
            raise ValueError(f"the testbench has no single line '{line}'")
        start = index * RAIL_GAP
        name = line.split()[0]
        text = text.replace(line, f"{name} {rail} 0 pwl(0 0 {start:g} 0 {start + RAIL_RISE:g} {{{rail}}})")
    return text


def startup_run(corner, order, vb_start, name):
    testbench = corner.folder / f"{name}_tb.sp"
    testbench.write_text(ramped_testbench((ROOT / "benches/rovfbb_tb.sp").read_text(), order))
    design = [f".include {ROOT / path}" for path in DESIGN if path != "benches/rovfbb_tb.sp"]
    design.append(f".include {testbench}")
    vb, x, ref = (LOOP_NODES[key] for key in ("vb", "x", "ref"))
    control = ["set num_threads=1", f"tran 10n {T_STOP:g} uic",
               f"let vb_peak = vecmax(v({vb}))",
               f"meas tran vb_end find v({vb}) at={T_CHECK:g}",
               f"meas tran x_end find v({x}) at={T_CHECK:g}",
               f"meas tran ref_end find v({ref}) at={T_CHECK:g}",
               "print vb_peak vb_end x_end ref_end"]
    body = (PORTS + f"\n.ic v({vb})={vb_start:g}\n.control\n" + "\n".join(control) + "\n.endc")
    deck = corner.deck(f"rovfbb start-up {name}", corner.temp, corner.vdd, corner.vdd18, 0, body,
                       "loop", design)
    log = spice.run(deck, corner.folder, name)
    return {key: printed(log, key) for key in ("vb_peak", "vb_end", "x_end", "ref_end")}


def startup_figures(runs, vb_settled):
    if not runs:
        raise ValueError("no start-up run")
    if not vb_settled > 0:
        raise ValueError(f"settled VB {vb_settled} V is not positive")
    return {
        "vb_peak_v": max(run["vb_peak"] for run in runs.values()),
        "x_err_mv": max(1e3 * abs(run["x_end"] - run["ref_end"]) for run in runs.values()),
        "vb_err_pct": max(100 * abs(run["vb_end"] / vb_settled - 1) for run in runs.values()),
    }


def startup(corner):
    points = loop_points(corner)
    runs = {}
    for order in RAIL_ORDERS:
        for start, vb_start in (("zero", 0.0), ("top", points["top"]["vb"])):
            runs[(order, start)] = startup_run(corner, order, vb_start, f"startup_{order}_{start}")
    settled = points["settled"]["vb"]
    figures = startup_figures(runs, settled)
    # A loop that cannot leave VB at 0 fails from that start (design review R28)
    for start in ("zero", "top"):
        figures[f"vb_err_{start}_pct"] = startup_figures(
            {key: run for key, run in runs.items() if key[1] == start}, settled)["vb_err_pct"]
    for (order, start), run in runs.items():
        figures[f"vb_end_{order}_{start}_v"] = run["vb_end"]
    figures["vb_settled_v"] = settled
    return figures


# STANDBY AND WAKE-UP
STANDBY_CURRENT = ("1e6 * (-i(vdd) - i(vdd18) - i(vpd) - i(vloop) - i(vbit2) - i(vbit1) - i(vbit0))")


def standby(corner):
    control = ["set num_threads=1"]
    for code in (0, 7):
        control += [alter_code(code), "op", f"let i_standby_{code} = {STANDBY_CURRENT}",
                    f"print i_standby_{code}"]
    body = PORTS + "\n.control\n" + "\n".join(control) + "\n.endc"
    deck = corner.deck("rovfbb standby", corner.temp, corner.vdd, corner.vdd18, 0, body, "standby")
    log = spice.run(deck, corner.folder, "standby")
    values = {code: printed(log, f"i_standby_{code}") for code in (0, 7)}
    return {"i_standby_ua": max(values.values()), **{f"i_standby_code{code}_ua": value
                                                     for code, value in values.items()}}


T_WAKE_STOP = 10e-6
PD_FALL = 0.1e-6


def wake_time_us(time, current, t_start=PD_FALL, tolerance=0.02):
    """Time after PD falls until the current stays within the tolerance of its last value."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or time.shape != current.shape:
        raise ValueError("no wake-up waveform")
    final = current[-1]
    if not final > 0:
        raise ValueError(f"final current {final} A is not positive")
    outside = np.abs(current / final - 1) > tolerance
    if outside[-2:].any():
        raise ValueError("the current has not settled by the end of the run")
    last = time[outside].max() if outside.any() else t_start
    return 1e6 * (max(last, t_start) - t_start)


def wake_run(corner, mode, name):
    code = trim.TYPICAL_CODE
    control = ["set num_threads=1", f"tran 10n {T_WAKE_STOP:g}",
               f"let i_m1 = {BRANCH_CURRENTS['D1']}",
               spice.wrdata_lines(f"{name}.txt", ["i_m1"]).rstrip()]
    body = PORTS + "\n.control\n" + "\n".join(control) + "\n.endc"
    deck = corner.deck(f"rovfbb wake-up {mode}", corner.temp, corner.vdd, corner.vdd18, code, body,
                       mode, waking=True)
    spice.run(deck, corner.folder, name)
    data = spice.read_wrdata(corner.folder / f"{name}.txt", ["i_m1"])
    return wake_time_us(data["scale"], data["i_m1"])


def wakeup(corner):
    code_mode = wake_run(corner, "code", "wake_code")
    loop_mode = wake_run(corner, "loop", "wake_loop")
    return {"t_wake_us": max(code_mode, loop_mode), "t_wake_code_us": code_mode,
            "t_wake_loop_us": loop_mode}


BENCHES = {"sparam": sparam, "die": die, "noise": noise_figure, "power": power, "body": body,
           "currents": currents, "loop": loop, "startup": startup, "standby": standby,
           "wakeup": wakeup}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run_bench(module, benches, argv=None, top_level=ROOT / "lna/rovfbb_lna.sp", coil_figures=None,
              corner=lambda bench: Corner()):
    """Command line of a bench module: run one bench at signoff's corner and print its figures."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}")
    parser.add_argument("bench", choices=sorted([*benches, "coils"]))
    args = parser.parse_args(argv)
    try:
        if args.bench == "coils":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise SystemExit(f"{module}: SIGNOFF_DIR not set")
            figures = (coil_figures or coils)(pathlib.Path(folder), pathlib.Path(top_level).read_text())
        else:
            figures = benches[args.bench](corner(args.bench))
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"{module} {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(argv=None):
    return run_bench("rovfbb.bench", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main())
