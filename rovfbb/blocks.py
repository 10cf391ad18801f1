import re

import numpy as np

from . import bench, noise, parasitics, resistance, spice

ROOT = bench.ROOT
CODES = list(bench.CODES)

# Every block runs on one grid, so f0, 2 f0 and the tone spacing are exact points.
F_STEP = 10e6
F_POINTS = 488
FREQUENCY = F_STEP * np.arange(1, F_POINTS + 1)
AC_LINE = f"ac lin {F_POINTS} {F_STEP:g} {F_STEP * F_POINTS:g}"

# Open at RF, short at DC, and the reverse. At 10 MHz the choke is still 63 MOhm.
FEED = "1"
COUPLE = "1"

spice_number = spice.spice_number


# APPLICATION CIRCUIT AND TOP LEVEL
def bench_param(name, path=ROOT / "benches/rovfbb_tb.sp"):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", path.read_text(), re.I | re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one .param {name}, found {len(found)}")
    return spice_number(found[0])


def bench_element(name, path=ROOT / "benches/rovfbb_tb.sp"):
    found = re.findall(rf"^{name}\s+\S+\s+\S+\s+(\S+)", path.read_text(), re.I | re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one element {name}, found {len(found)}")
    return spice_number(found[0])


def wire_caps(text):
    # Top-level wire estimates, each from a net of the amplifier to VSS
    caps = {}
    for node, value in re.findall(r"^C\w+\s+(\w+)\s+VSS\s+(\S+)\s*$", text, re.I | re.M):
        caps[node.upper()] = caps.get(node.upper(), 0.0) + spice_number(value)
    if not caps:
        raise ValueError("no wire capacitance in the top level")
    return caps


def cout_size(text):
    found = re.findall(r"^xcout\s+D2\s+RFOUT\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)",
                       text, re.I | re.M)
    if len(found) != 1:
        raise ValueError("no single Cout instance (xcout D2 RFOUT cap_mim_m3_1) in the core")
    return tuple(spice_number(value) for value in found[0])


def top_level():
    text = (ROOT / "lna/rovfbb_lna.sp").read_text()
    core = (ROOT / "lna/rovfbb_core.sp").read_text()
    return {"coils": bench.coil_values(text), "wires": wire_caps(text), "pins": resistance.pin_estimates(text),
            "devices": resistance.device_estimates(text), "cout": cout_size(core)}


# DECKS
def block_deck(corner, title, circuit, control):
    lines = [f"* {title}", corner.models, f".include {corner.netlist}",
             f".include {ROOT / 'lna/rovfbb_coil.sp'}",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g} vdd18={corner.vdd18:g}",
             bench.code_params(0), circuit, ".control", "set num_threads=1", control,
             ".endc", ".end"]
    return "\n".join(lines)


def run_printed(corner, name, deck, names):
    log = spice.run(deck, corner.folder, name)
    return {key: bench.printed(log, key) for key in names}


def admittance_runs(ports, prefix):
    # One AC run per driven port; the currents into every port give one column of Y.
    lines = []
    for driven in ports:
        for port in ports:
            lines.append(f"alter @v{port}ac[acmag] = {1 if port == driven else 0}")
        lines.append(AC_LINE)
        lines += [f"let i_{port} = -i(v{port}ac)" for port in ports]
        lines.append(spice.wrdata_lines(f"{prefix}_{driven}.txt", [f"i_{port}" for port in ports]))
    return "\n".join(lines)


def read_admittance(folder, prefix, ports):
    matrix = np.zeros((F_POINTS, len(ports), len(ports)), dtype=complex)
    for column, driven in enumerate(ports):
        data = spice.read_wrdata(folder / f"{prefix}_{driven}.txt", [f"i_{port}" for port in ports])
        if len(data["scale"]) != F_POINTS or not np.allclose(data["scale"], FREQUENCY, rtol=1e-6):
            raise spice.SpiceError(f"{prefix}_{driven}.txt: not the model's frequency grid")
        for row, port in enumerate(ports):
            matrix[:, row, column] = data[f"i_{port}"]
    return matrix


def noise_density(folder, name):
    data = noise.read_noise(folder / name)
    return float(np.interp(bench.F0, data["freq"], data["onoise"] ** 2))


# LADDER
def ladder(corner):
    circuit = bench.LADDER_ALONE
    control = []
    for code in CODES:
        control += [bench.alter_code(code), "op", f"let vb_{code} = v(vb)", f"print vb_{code}"]
    deck = block_deck(corner, "rovfbb model: ladder alone", circuit, "\n".join(control))
    values = run_printed(corner, "model_ladder", deck, [f"vb_{code}" for code in CODES])
    return {code: values[f"vb_{code}"] for code in CODES}


# MIRROR
def mirror(corner, loop=False):
    # The reference follows the testbench's PTAT source, scaled from its 27 C value.
    # PD sits on VSS, and LOOP on VSS in code mode or on the 1.8 V rail in loop mode.
    iref27 = bench_param("iref27")
    name = "model_mirror_loop" if loop else "model_mirror"
    circuit = "\n".join([
        "xmirror iref vg1 vg2 0 loop 0 rovfbb_mirror", "Vdd18 vdd18 0 {vdd18}",
        f"Vloop loop 0 {{vdd18*{int(loop)}}}",
        f"Bref vdd18 iref I={{{iref27:g}*(temper+273.15)/300.15}}",
        f"Cvg1ac vg1 vg1drive {COUPLE}", "Vvg1ac vg1drive 0 dc 0 ac 0", "Hsense nvg1 0 vvg1ac 1"])
    control = "\n".join([
        "op", "let vg = v(vg1)", "print vg", admittance_runs(["vg1"], name),
        noise.noise_control(f"{name}_noise.txt", "nvg1", "vvg1ac", 2.40e9, 2.48e9, 50)])
    deck = block_deck(corner, "rovfbb model: mirror alone", circuit, control)
    values = run_printed(corner, name, deck, ["vg"])
    return {"vg": values["vg"], "y": read_admittance(corner.folder, name, ["vg1"])[:, 0, 0],
            "noise": noise_density(corner.folder, f"{name}_noise.txt")}


# COILS AND COUT
def passives(corner, top):
    coils = top["coils"]
    width, length = top["cout"]
    circuit = [f"x{name} p{name} 0 rovfbb_coil l={value:g}" for name, value in coils.items()]
    circuit += [f"Vp{name}ac p{name} 0 dc 0 ac 0" for name in coils]
    # The top plate is on D2, through the route from M2's drain
    circuit += [f"Rtopcout pcouta pcouttop {top['devices']['rtop_cout']:g}",
                f"xcout pcouttop pcoutb sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g}",
                "Vpcoutaac pcouta 0 dc 0 ac 0", "Vpcoutbac pcoutb 0 dc 0 ac 0"]
    ports = [f"p{name}" for name in coils]
    control = "\n".join([admittance_runs(ports, "model_coils"),
                         admittance_runs(["pcouta", "pcoutb"], "model_cout")])
    deck = block_deck(corner, "rovfbb model: coils and Cout", "\n".join(circuit), control)
    spice.run(deck, corner.folder, "model_passives")
    matrix = read_admittance(corner.folder, "model_coils", ports)
    coil_y = {name: matrix[:, index, index] for index, name in enumerate(coils)}
    return {"coil_y": coil_y,
            "coil_r_dc": {name: float(np.real(1 / y[0])) for name, y in coil_y.items()},
            "cout_y": read_admittance(corner.folder, "model_cout", ["pcouta", "pcoutb"])}


# COMMON-SOURCE STAGE
def cs_stage(corner, vg, vb, r_ls, r_l5):
    cases = list(vb)
    circuit = "\n".join([
        "xcs g d s b vdd 0 rovfbb_cs", "Vdd vdd 0 {vdd}", "Vb b 0 dc 0",
        f"Vgac g 0 dc {vg:.6g} ac 0",
        f"Rdfeed vdd dfeed {r_l5:.6g}", f"Ldfeed dfeed d {FEED}",
        f"Rsfeed sfeed 0 {r_ls:.6g}", f"Lsfeed s sfeed {FEED}",
        f"Cdac d ddrive {COUPLE}", "Vdac ddrive 0 dc 0 ac 0",
        f"Csac s sdrive {COUPLE}", "Vsac sdrive 0 dc 0 ac 0",
        "Hdrain ndrain 0 vdac 1", "Hgate ngate 0 vgac 1"])
    control = []
    for code in cases:
        control += [f"alter vb dc = {vb[code]:.6g}", "op",
                    f"let id_{code} = (v(vdd) - v(dfeed)) / {r_l5:.6g}",
                    f"let vd_{code} = v(d)", f"let vs_{code} = v(s)",
                    f"print id_{code} vd_{code} vs_{code}",
                    admittance_runs(["g", "d", "s"], f"model_cs_{code}"),
                    noise.noise_control(f"model_cs_{code}_drain.txt", "ndrain", "vgac", 2.40e9, 2.48e9, 50),
                    noise.noise_control(f"model_cs_{code}_gate.txt", "ngate", "vgac", 2.40e9, 2.48e9, 50)]
    deck = block_deck(corner, "rovfbb model: rovfbb_cs at its bias", circuit, "\n".join(control))
    names = [f"{key}_{code}" for code in cases for key in ("id", "vd", "vs")]
    values = run_printed(corner, "model_cs", deck, names)
    stage = {}
    for code in cases:
        stage[code] = {
            "id": values[f"id_{code}"], "vd": values[f"vd_{code}"], "vs": values[f"vs_{code}"],
            "y": read_admittance(corner.folder, f"model_cs_{code}", ["g", "d", "s"]),
            "drain_noise": noise_density(corner.folder, f"model_cs_{code}_drain.txt"),
            "gate_noise": noise_density(corner.folder, f"model_cs_{code}_gate.txt")}
    sweeps = cs_sweeps(corner, vg, vb, stage)
    for code in cases:
        stage[code]["sweep"] = sweeps[code]
    return stage


def cs_sweeps(corner, vg, vb, stage):
    cases = list(vb)
    # M1 against G, S1 and D1
    circuit = "\n".join(["xcs g d s b vdd 0 rovfbb_cs", "Vdd vdd 0 {vdd}", "Vb b 0 dc 0",
                         f"Vg g 0 dc {vg:.6g}", "Vd d 0 dc 0", "Vs s 0 dc 0"])
    control = []
    for code in cases:
        control.append(f"alter vb dc = {vb[code]:.6g}")
        for step_s, source in enumerate(OFFSETS):
            for step_d, drain in enumerate(OFFSETS):
                control += [f"alter vs dc = {stage[code]['vs'] + source:.6g}",
                            f"alter vd dc = {stage[code]['vd'] + drain:.6g}",
                            sweep_line("vg", vg), "let id = -i(vd)",
                            spice.wrdata_lines(f"model_cs_sweep_{code}_{step_s}_{step_d}.txt", ["id"])]
    deck = block_deck(corner, "rovfbb model: M1 drain current against gate, source and drain",
                      circuit, "\n".join(control))
    spice.run(deck, corner.folder, "model_cs_sweep")
    sweeps = {}
    for code in cases:
        parts = [(read_sweep(corner.folder / f"model_cs_sweep_{code}_{step_s}_{step_d}.txt", vg), (source, drain))
                 for step_s, source in enumerate(OFFSETS) for step_d, drain in enumerate(OFFSETS)]
        sweeps[code] = stack_sweeps(parts)
    return sweeps


SWEEP_SPAN = 0.1
SWEEP_STEP = 0.002
OFFSETS = np.linspace(-0.06, 0.06, 9)      # outer steps of the grids, V from the operating point


def sweep_line(source, center):
    # The stop sits half a step past the span, so rounding cannot drop the last point.
    return f"dc {source} {center - SWEEP_SPAN:.6g} {center + SWEEP_SPAN + SWEEP_STEP / 2:.6g} {SWEEP_STEP:g}"


def read_sweep(path, center):
    data = spice.read_wrdata(path, ["id"])
    voltage = data["scale"]
    expected = int(round(2 * SWEEP_SPAN / SWEEP_STEP)) + 1
    if len(voltage) != expected:
        raise spice.SpiceError(f"{path}: {len(voltage)} sweep points where {expected} were asked")
    return {"v": voltage - center, "i": data["id"]}


def stack_sweeps(parts):
    """One table of terminal voltages (swept one first) and currents from sweeps at fixed outer steps."""
    voltages, currents = [], []
    for sweep, outer in parts:
        count = len(sweep["v"])
        voltages.append(np.column_stack([sweep["v"], *(np.full(count, value) for value in outer)]))
        currents.append(sweep["i"])
    return {"v": np.vstack(voltages), "i": np.concatenate(currents)}


# COMMON-GATE STAGE
def cg_stage(corner, vg, vb, vd1, r_l4, r_lload, r_top_c4):
    cases = list(vb)
    # D1 reaches C4's top plate through the core's route from M1's drain
    circuit = "\n".join([
        "xcg d1top s2 g d2 b vdd 0 rovfbb_cg", f"Rtopc4 d1 d1top {r_top_c4:g}",
        "Vdd vdd 0 {vdd}", "Vb b 0 dc 0",
        f"Vgdc gdc 0 dc {vg:.6g}", f"Lgfeed gdc g {FEED}",
        "Vd1ac d1 0 dc 0 ac 0",
        f"Rsfeed sfeed 0 {r_l4:.6g}", f"Lsfeed s2 sfeed {FEED}",
        f"Rdfeed vdd dfeed {r_lload:.6g}", f"Ldfeed dfeed d2 {FEED}",
        f"Cs2ac s2 sdrive {COUPLE}", "Vs2ac sdrive 0 dc 0 ac 0",
        f"Cd2ac d2 ddrive {COUPLE}", "Vd2ac ddrive 0 dc 0 ac 0",
        "Hdrain ndrain 0 vd2ac 1"])
    control = []
    for code in cases:
        control += [f"alter vb dc = {vb[code]:.6g}", f"alter vd1ac dc = {vd1[code]:.6g}", "op",
                    f"let id_{code} = (v(vdd) - v(dfeed)) / {r_lload:.6g}",
                    f"let vd_{code} = v(d2)", f"let vs_{code} = v(s2)",
                    f"print id_{code} vd_{code} vs_{code}",
                    admittance_runs(["d1", "s2", "d2"], f"model_cg_{code}"),
                    noise.noise_control(f"model_cg_{code}_drain.txt", "ndrain", "vd1ac", 2.40e9, 2.48e9, 50)]
    deck = block_deck(corner, "rovfbb model: rovfbb_cg at its bias", circuit, "\n".join(control))
    names = [f"{key}_{code}" for code in cases for key in ("id", "vd", "vs")]
    values = run_printed(corner, "model_cg", deck, names)
    stage = {}
    for code in cases:
        stage[code] = {
            "id": values[f"id_{code}"], "vd": values[f"vd_{code}"], "vs": values[f"vs_{code}"],
            "y": read_admittance(corner.folder, f"model_cg_{code}", ["d1", "s2", "d2"]),
            "drain_noise": noise_density(corner.folder, f"model_cg_{code}_drain.txt")}
    # M2 against S2 and D2
    circuit = "\n".join(["xcg d1 s2 g d2 b vdd 0 rovfbb_cg", "Vdd vdd 0 {vdd}", "Vb b 0 dc 0",
                         f"Vg g 0 dc {vg:.6g}", "Vd d2 0 dc 0", "Vs s2 0 dc 0", "Vd1 d1 0 dc 0"])
    control = []
    for code in cases:
        control += [f"alter vb dc = {vb[code]:.6g}", f"alter vd1 dc = {vd1[code]:.6g}"]
        for step_d, drain in enumerate(OFFSETS):
            control += [f"alter vd dc = {stage[code]['vd'] + drain:.6g}",
                        sweep_line("vs", stage[code]["vs"]), "let id = -i(vd)",
                        spice.wrdata_lines(f"model_cg_sweep_{code}_{step_d}.txt", ["id"])]
    deck = block_deck(corner, "rovfbb model: M2 drain current against source and drain", circuit,
                      "\n".join(control))
    spice.run(deck, corner.folder, "model_cg_sweep")
    for code in cases:
        parts = [(read_sweep(corner.folder / f"model_cg_sweep_{code}_{step_d}.txt", stage[code]["vs"]), (drain,))
                 for step_d, drain in enumerate(OFFSETS)]
        stage[code]["sweep"] = stack_sweeps(parts)
    return stage


def simulate(corner, loop_vb=None):
    """Block runs at every code, or in loop mode at the loop's settled VB."""
    top = top_level()
    vb = ladder(corner) if loop_vb is None else {"loop": loop_vb}
    bias = mirror(corner, loop=loop_vb is not None)
    parts = passives(corner, top)
    r_dc = parts["coil_r_dc"]
    cs = cs_stage(corner, bias["vg"], vb, r_dc["xls"], r_dc["xl5"])
    vd1 = {code: cs[code]["vd"] for code in vb}
    cg = cg_stage(corner, bias["vg"], vb, vd1, r_dc["xl4"], r_dc["xlload"], top["devices"]["rtop_c4"])
    core = parasitics.core_extra(corner.netlist.read_text(), (ROOT / "lna/rovfbb_core.sp").read_text())
    return {"top": top, "vb": vb, "mirror": bias, "passives": parts, "cs": cs, "cg": cg, "core": core}
