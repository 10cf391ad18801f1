import argparse
import csv
import itertools
import math
import sys

import numpy as np

from . import bench, blocks, noise, parasitics, rf, spice

F0 = bench.F0
RS = 50.0
K = noise.K_BOLTZMANN
T0 = noise.T0
SPACING = 10e6                       # two-tone spacing, one grid step
FIT_DEGREE = 6
FIT_SPAN = 0.06                      # V either side of the bias point
Q_LG = 30.0                          # the off-chip gate coil, as the testbench's Rlg


def grid_index(frequency):
    index = int(round(frequency / blocks.F_STEP)) - 1
    if index < 0 or index >= blocks.F_POINTS or abs(blocks.FREQUENCY[index] - frequency) > 1:
        raise ValueError(f"{frequency:g} Hz is not on the model's grid")
    return index


# TAYLOR COEFFICIENTS
def monomials(dimension, degree):
    """Exponents of every monomial in dimension variables up to degree, lowest order first."""
    return [powers for total in range(degree + 1)
            for powers in itertools.product(range(total + 1), repeat=dimension) if sum(powers) == total]


def taylor(sweep):
    """Gradient g, matrix H and tensor C of i = I0 + g.v + v.H.v + C(v, v, v) about the bias point.

    The columns of sweep["v"] are the terminal voltages from the bias point, the swept one first.
    """
    v = np.asarray(sweep["v"], dtype=float)
    i = np.asarray(sweep["i"], dtype=float)
    if v.ndim == 1:
        v = v[:, np.newaxis]
    if v.ndim != 2 or len(v) != len(i):
        raise ValueError("the sweep needs one current for every row of terminal voltages")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("the sweep holds a value that is not finite")
    dimension = v.shape[1]
    terms = monomials(dimension, FIT_DEGREE)
    window = np.all(np.abs(v) <= FIT_SPAN + 1e-9, axis=1)
    if window.sum() < len(terms) + 3:
        raise ValueError("too few sweep points about the bias point for the fit")

    # Scaled to the span so that the terms of each order are of one size
    scaled = v[window] / FIT_SPAN
    matrix = np.column_stack([np.prod(scaled ** np.array(powers), axis=1) for powers in terms])
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, i[window], rcond=None)
    if rank < len(terms):
        raise ValueError("the sweep points do not fix every term of the fit")

    # Each monomial shared evenly over the symmetric entries of its order
    tensors = {1: np.zeros(dimension), 2: np.zeros((dimension,) * 2), 3: np.zeros((dimension,) * 3)}
    for powers, value in zip(terms, coefficients):
        order = sum(powers)
        if order not in tensors:
            continue
        axes = tuple(axis for axis, power in enumerate(powers) for _ in range(power))
        entries = set(itertools.permutations(axes))
        for entry in entries:
            tensors[order][entry] += value / FIT_SPAN ** order / len(entries)
    return tensors[1], tensors[2], tensors[3]


def along(direction, g1, g2, g3):
    """Taylor tensors of a current that depends on one combination of the terminal voltages."""
    direction = np.asarray(direction, dtype=float)
    return (g1 * direction, g2 * np.einsum("i,j", direction, direction),
            g3 * np.einsum("i,j,k", direction, direction, direction))


# M1: HYBRID-PI FROM ITS Y MATRIX (G, D, S; BODY AT AC GROUND)
def m1_elements(y, w):
    g, d, s = 0, 1, 2
    cgd = -y[:, g, d].imag / w
    cgs = -y[:, g, s].imag / w
    cds = -y[:, s, d].imag / w
    gm = y[:, d, g].real
    gds = y[:, d, d].real
    return {"gm": gm, "gds": gds, "gmb": -y[:, d, s].real - gm - gds,
            "cgs": cgs, "cgd": cgd, "cds": cds,
            "cgb": y[:, g, g].imag / w - cgs - cgd,
            "cdb": y[:, d, d].imag / w - cgd - cds,
            "csb": y[:, s, s].imag / w - cgs - cds}


# CG CELL: C4 AND M2 AS A TWO-PORT FROM S2 TO D2
# C4 is kept as the branch admittance between D1 and S2, so that the route
# resistance in series with its top plate stays in it.
def cg_elements(y, w):
    d1, s2, d2 = 0, 1, 2
    y_c4 = -y[:, d1, s2]
    return {"y_c4": y_c4, "y_plate": y[:, d1, d1] - y_c4,
            "y_ss": y[:, s2, s2] - y_c4, "y_sd": y[:, s2, d2],
            "y_ds": y[:, d2, s2], "y_dd": y[:, d2, d2]}


def with_core(cout_y, y_c4, core, w):
    """Capacitance that the core's extraction adds on each RF net, Cout's admittance and C4's.

    The leaves' extractions leave out the core's routes and Cout's plate edges.
    Capacitance between D2 and RFOUT joins Cout, between D1 and S2 joins C4, and
    between any other two RF nets is taken to ground at both ends."""
    shunt = {net: core["shunt"][net] for net in parasitics.RF_NETS}
    cout_y = cout_y.copy()
    for (a, b), value in core["series"].items():
        if (a, b) == ("D2", "RFOUT"):
            cout_y = cout_y + 1j * w[:, None, None] * value * np.array([[1, -1], [-1, 1]])
        elif (a, b) == ("D1", "S2"):
            y_c4 = y_c4 + 1j * w * value
        else:
            shunt[a] += value
            shunt[b] += value
    return shunt, cout_y, y_c4


class Parameters:
    """Block figures at one corner and code, on the model's frequency grid."""

    def __init__(self, blocks_run, code):
        w = 2 * math.pi * blocks.FREQUENCY
        top, passives = blocks_run["top"], blocks_run["passives"]
        cs, cg = blocks_run["cs"][code], blocks_run["cg"][code]
        self.code = code
        self.w = w
        self.cs_y = cs["y"]
        self.m1 = m1_elements(cs["y"], w)
        self.cg = cg_elements(cg["y"], w)
        self.coil = passives["coil_y"]

        self.wire = top["wires"]
        self.route = top["pins"]
        self.core_shunt, self.cout, self.cg["y_c4"] = with_core(passives["cout_y"], self.cg["y_c4"],
                                                              blocks_run["core"], w)
        self.choke = blocks_run["mirror"]["y"]
        self.choke_noise = blocks_run["mirror"]["noise"]
        self.m1_noise = cs["drain_noise"]
        self.m1_gate_noise = cs["gate_noise"]
        self.m2_noise = cg["drain_noise"]
        self.m1_taylor = taylor(cs["sweep"])
        self.m2_taylor = taylor(cg["sweep"])
        self.lg = blocks.bench_element("Lg")
        self.cdc = blocks.bench_element("Cdc")
        self.cpad_in = blocks.bench_element("Cpadin")
        self.cpad_out = blocks.bench_element("Cpadout")
        self.q_lg = Q_LG


# SMALL-SIGNAL NETWORK
def through_pin(p, net, y_outside, w):
    """What hangs outside a pin of the core, seen at the pin through its route resistance.

    Returns the admittance at the pin with the core's own capacitance on the net,
    the share of a current injected outside that reaches the pin, and the noise
    current density that the route resistor puts into the pin (4 k T0 r |y|^2,
    scaled to the circuit's temperature by the caller)."""
    r = p.route[net]
    y_outside = y_outside + 1j * w * p.wire[net]
    reach = 1 / (1 + r * y_outside)
    y_series = y_outside * reach
    return y_series + 1j * w * p.core_shunt[net], reach, r * abs(y_series) ** 2


def network(p, frequency):
    """Node voltages and port figures per volt of source EMF, at one grid frequency."""
    k = grid_index(frequency)
    w = p.w[k]
    cg = {name: value[k] for name, value in p.cg.items()}
    coil = {name: value[k] for name, value in p.coil.items()}
    cout = p.cout[k]
    n = {"w": w, "k": k, "m1": {name: value[k] for name, value in p.m1.items()}}

    # source, Cdc and the off-chip Lg of Q 30 at f0, the pad, then the route to the gate
    n["z_source"] = RS + 1 / (1j * w * p.cdc) + 1j * w * p.lg + 2 * math.pi * F0 * p.lg / p.q_lg
    y_rfin, n["reach_rfin"], n["route_rfin"] = through_pin(p, "RFIN", 1 / n["z_source"] + 1j * w * p.cpad_in, w)
    n["y_gate_node"] = y_rfin + p.choke[k]
    n["i_drive"] = n["reach_rfin"] / n["z_source"]

    # coil nodes: Ls, L5 and L4 through the routes from the core to them
    n["y_s1"], n["reach_s1"], n["route_s1"] = through_pin(p, "S1", coil["xls"], w)
    n["y_d1"], n["reach_d1"], n["route_d1"] = through_pin(p, "D1", coil["xl5"], w)
    n["y_s2"], n["reach_s2"], n["route_s2"] = through_pin(p, "S2", coil["xl4"], w)

    # output L-match: Lload at D2, Cout in series, pad and 50 ohm at RFOUT
    y_rfout, reach_rfout, _ = through_pin(p, "RFOUT", 1 / RS + 1j * w * p.cpad_out, w)
    y_arm = cout[0, 0] - cout[0, 1] * cout[1, 0] / (cout[1, 1] + y_rfout)
    n["out_per_d2"] = -cout[1, 0] / (cout[1, 1] + y_rfout) * reach_rfout
    y_lload, n["reach_d2"], n["route_d2"] = through_pin(p, "D2", coil["xlload"], w)
    n["y_d2"] = y_lload + y_arm + cg["y_dd"]

    # common-gate input with its drain load: Y_in2 = y_ss - y_sd y_ds / (y_dd + Y_D2)
    n["y_in2"] = cg["y_ss"] - cg["y_sd"] * cg["y_ds"] / n["y_d2"]
    n["y_s2_outer"] = n["y_s2"] + n["y_in2"]

    # interstage: C4 in series into S2 against L5 at D1
    n["z_branch"] = 1 / cg["y_c4"] + 1 / n["y_s2_outer"]
    n["y_d1_load"] = n["y_d1"] + cg["y_plate"] + 1 / n["z_branch"]

    # M1's output with Ls under it and the source at its gate
    cell = p.cs_y[k]
    around = cell[np.ix_([0, 2], [0, 2])] + np.diag([n["y_gate_node"], n["y_s1"]])
    n["y_o1"] = cell[1, 1] - cell[1, [0, 2]] @ np.linalg.solve(around, cell[[0, 2], 1])
    n["y_d1_outer"] = n["y_d1_load"] - 1 / n["z_branch"] + n["y_o1"]

    # input stage: the source's Norton current into the gate node
    n["vg"], n["vs1"], n["vd1"] = input_stage(p, n, [n["i_drive"], 0, 0])
    n["vgs"] = n["vg"] - n["vs1"]
    v_pad = n["reach_rfin"] * (p.route["RFIN"] / n["z_source"] + n["vg"])
    i_source = (1 - v_pad) / n["z_source"]
    n["z_in"] = (1 - RS * i_source) / i_source
    n["s11"] = (n["z_in"] - RS) / (n["z_in"] + RS)
    n["i_d1"] = cell[1] @ np.array([n["vg"], n["vd1"], n["vs1"]])

    # common-gate stage and output
    n["vs2"] = n["vd1"] / (n["z_branch"] * n["y_s2_outer"])
    n["i_d2"] = cg["y_ds"] * n["vs2"]
    n["vd2"] = -n["i_d2"] / n["y_d2"]
    n["vout"] = n["vd2"] * n["out_per_d2"]
    n["s21"] = 2 * n["vout"]
    n["a_int"] = n["i_d2"] / n["i_d1"]
    return n


# RESPONSE TO CURRENTS INSIDE THE AMPLIFIER
# A current inside a stage sees that stage's own feedback (Ls under M1, L4 under
# M2), which the cascade above leaves out. Each stage is therefore solved from
# its node equations, the cell's own admittance matrix plus what hangs on each
# node, and the rest of the amplifier enters as the admittance it presents.
def input_stage(p, n, currents):
    """vg, vs1, vd1 for currents (A) injected into G, S1 and D1."""
    k = n["k"]
    y_external = np.diag([n["y_gate_node"], n["y_s1"], n["y_d1_load"]])
    cell = p.cs_y[k][np.ix_([0, 2, 1], [0, 2, 1])]          # ports in the order G, S, D
    return np.linalg.solve(cell + y_external, np.asarray(currents, dtype=complex))


def output_stage(p, n, current_s2, current_d2):
    """vs2, vd2 for currents injected into S2 and D2."""
    k = n["k"]
    cg = {name: value[k] for name, value in p.cg.items()}
    y_s2 = n["y_s2"] + 1 / (1 / cg["y_c4"] + 1 / n["y_d1_outer"])
    y_d2 = n["y_d2"] - cg["y_dd"]
    determinant = (cg["y_ss"] + y_s2) * (cg["y_dd"] + y_d2) - cg["y_sd"] * cg["y_ds"]
    vs2 = ((cg["y_dd"] + y_d2) * current_s2 - cg["y_sd"] * current_d2) / determinant
    vd2 = ((cg["y_ss"] + y_s2) * current_d2 - cg["y_ds"] * current_s2) / determinant
    return vs2, vd2


def transfers(p, n):
    """Output volts per ampere at each internal point."""
    out_per_d1 = n["vout"] / n["vd1"]
    _, _, vd1 = input_stage(p, n, [0, 1, -1])                 # M1 channel, D1 to S1
    _, _, vd1_s1 = input_stage(p, n, [0, 1, 0])
    _, _, vd1_d1 = input_stage(p, n, [0, 0, 1])
    _, _, vd1_g = input_stage(p, n, [1, 0, 0])
    _, vd2 = output_stage(p, n, 1, -1)                        # M2 channel, D2 to S2
    _, vd2_s2 = output_stage(p, n, 1, 0)
    _, vd2_d2 = output_stage(p, n, 0, 1)
    return {
        "source_emf": n["vout"],
        "gate": vd1_g * out_per_d1,
        "s1": vd1_s1 * out_per_d1,
        "m1_channel": vd1 * out_per_d1,
        "d1": vd1_d1 * out_per_d1,
        "s2": vd2_s2 * n["out_per_d2"],
        "m2_channel": vd2 * n["out_per_d2"],
        "d2": vd2_d2 * n["out_per_d2"],
    }


# NOISE FIGURE
def noise_shares(p, frequency, temp_c):
    """Output noise of each source over that of the 50 ohm source at 290 K."""
    n = network(p, frequency)
    k = grid_index(frequency)
    t = transfers(p, n)
    kt4 = 4 * K * (temp_c + 273.15)
    r_lg = 2 * math.pi * F0 * p.lg / p.q_lg
    coil = {name: value[k] for name, value in p.coil.items()}
    output = {
        "lg": kt4 * r_lg * abs(t["source_emf"]) ** 2,
        "choke": p.choke_noise * abs(t["gate"]) ** 2,
        "m1_gate": p.m1_gate_noise * abs(t["gate"]) ** 2,
        "ls": kt4 * coil["xls"].real * abs(n["reach_s1"] * t["s1"]) ** 2,
        "m1": p.m1_noise * abs(t["m1_channel"]) ** 2,
        "l5": kt4 * coil["xl5"].real * abs(n["reach_d1"] * t["d1"]) ** 2,
        "l4": kt4 * coil["xl4"].real * abs(n["reach_s2"] * t["s2"]) ** 2,
        "m2": p.m2_noise * abs(t["m2_channel"]) ** 2,
        "lload": kt4 * coil["xlload"].real * abs(n["reach_d2"] * t["d2"]) ** 2,
        # RFOUT's route is left out: a fraction of an ohm against 50 ohm, after the gain
        "routes": kt4 * (n["route_rfin"] * abs(t["gate"]) ** 2 + n["route_s1"] * abs(t["s1"]) ** 2
                         + n["route_d1"] * abs(t["d1"]) ** 2 + n["route_s2"] * abs(t["s2"]) ** 2
                         + n["route_d2"] * abs(t["d2"]) ** 2),
    }
    source = 4 * K * T0 * RS * abs(t["source_emf"]) ** 2
    return {name: value / source for name, value in output.items()}


def noise_figure_db(p, frequency, temp_c):
    return 10 * math.log10(1 + sum(noise_shares(p, frequency, temp_c).values()))


# WHOLE AMPLIFIER AS ONE NODAL MATRIX
G, S1, D1, S2, D2 = range(5)
DEVICES = {  # device: nodes in the order of its fit, drain, source
    "m1": ((G, S1, D1), D1, S1),
    "m2": ((S2, D2), D2, S2),
}


def nodal_matrix(p, n):
    """Admittance of G, S1, D1, S2 and D2, from the same elements as network()."""
    k, w = n["k"], n["w"]
    cg = {name: value[k] for name, value in p.cg.items()}
    c4 = cg["y_c4"]
    matrix = np.zeros((5, 5), dtype=complex)
    matrix[np.ix_([G, D1, S1], [G, D1, S1])] += p.cs_y[k]
    matrix[np.ix_([D1, S2, D2], [D1, S2, D2])] += np.array([
        [c4 + cg["y_plate"], -c4, 0],
        [-c4, cg["y_ss"] + c4, cg["y_sd"]],
        [0, cg["y_ds"], cg["y_dd"]]])
    matrix += np.diag([n["y_gate_node"], n["y_s1"], n["y_d1"], n["y_s2"], n["y_d2"] - cg["y_dd"]])
    return matrix


def channel_currents(currents):
    """Node currents of extra channel currents, each flowing from drain to source."""
    vector = np.zeros(5, dtype=complex)
    for name, current in currents.items():
        _, drain, source = DEVICES[name]
        vector[drain] -= current
        vector[source] += current
    return vector


def source_nodes(p, n):
    """Node voltages per volt of source EMF."""
    drive = np.zeros(5, dtype=complex)
    drive[G] = n["i_drive"]
    return np.linalg.solve(nodal_matrix(p, n), drive)


# IIP3 FROM THE TAYLOR TENSORS OF BOTH STAGES
def iip3_devices_dbm(p, devices, frequency=F0):
    """IIP3 in dBm of available power per tone, with only the named devices nonlinear."""
    fundamental = network(p, frequency)
    nodes = source_nodes(p, fundamental)
    taylors = {"m1": p.m1_taylor, "m2": p.m2_taylor}
    terminals = {name: list(DEVICES[name][0]) for name in devices}
    u = {name: nodes[terminals[name]] for name in devices}

    # second-order voltages at the tone spacing and at 2 f0
    difference = np.linalg.solve(
        nodal_matrix(p, network(p, SPACING)),
        channel_currents({name: u[name] @ taylors[name][1] @ np.conj(u[name]) for name in devices}))
    second = np.linalg.solve(
        nodal_matrix(p, network(p, 2 * frequency)),
        channel_currents({name: 0.5 * u[name] @ taylors[name][1] @ u[name] for name in devices}))

    # third-order currents at 2 f1 - f2, per cubed volt of EMF
    third = {}
    for name in devices:
        _, hessian, cubic = taylors[name]
        here = terminals[name]
        third[name] = (0.75 * np.einsum("ijk,i,j,k", cubic, u[name], u[name], np.conj(u[name]))
                       + u[name] @ hessian @ difference[here]
                       + np.conj(u[name]) @ hessian @ second[here])
    im3 = np.linalg.solve(nodal_matrix(p, fundamental), channel_currents(third))[D2]
    if not im3:
        return math.inf
    return 10 * math.log10(abs(nodes[D2]) / abs(im3) / (8 * RS) / 1e-3)


def iip3_stages_dbm(p, frequency=F0):
    """IIP3 of M1 alone, of M2 alone and of both, in dBm of available power per tone."""
    return tuple(iip3_devices_dbm(p, devices, frequency) for devices in (("m1",), ("m2",), ("m1", "m2")))


def iip3_dbm(p, frequency=F0):
    return iip3_devices_dbm(p, ("m1", "m2"), frequency)


def figures(p, temp_c):
    n = network(p, F0)
    m1 = n["m1"]
    av = n["vd1"] / n["vg"]
    c_in = (m1["cgs"] + m1["cgb"] + m1["cgd"] * (1 + abs(av)) + p.cpad_in + p.wire["RFIN"]
            + p.core_shunt["RFIN"])
    w_t = m1["gm"] / c_in
    w0 = 2 * math.pi * F0
    shares = noise_shares(p, F0, temp_c)
    iip3_m1, iip3_m2, iip3 = iip3_stages_dbm(p)
    return {
        "s21_db": 20 * math.log10(abs(n["s21"])),
        "s11_db": 20 * math.log10(abs(n["s11"])),
        "nf_db": 10 * math.log10(1 + sum(shares.values())),
        "iip3_dbm": iip3,
        "iip3_m1_dbm": iip3_m1,
        "iip3_m2_dbm": iip3_m2,
        **{f"noise_{name}": value for name, value in shares.items()},
        "gm1_ms": 1e3 * m1["gm"],
        "ft1_ghz": m1["gm"] / (2 * math.pi * (m1["cgs"] + m1["cgd"] + m1["cgb"])) / 1e9,
        "av1": abs(av),
        "c_in_ff": 1e15 * c_in,
        "q_in": abs(n["vgs"]),
        "q_in_first_cut": 1 / (2 * w0 * RS * c_in),
        "gm_ms": 1e3 * abs(n["i_d1"]),
        "gm_first_cut_ms": 1e3 * w_t / (2 * w0 * RS),
        "a_int_db": 20 * math.log10(abs(n["a_int"])),
        "m1_g1_over_g3_v2": p.m1_taylor[0][0] / p.m1_taylor[2][0, 0, 0],
        "m2_g1_over_g3_v2": p.m2_taylor[0][0] / p.m2_taylor[2][0, 0, 0],
        "iip3_eq20_dbm": iip3_eq20_dbm(p),
    }


def iip3_eq20_dbm(p):
    # The paper's first estimate, (2/3) (g1/g3) / Re(Zin): M1 alone, no Q_in
    g1, g3 = p.m1_taylor[0][0], p.m1_taylor[2][0, 0, 0]
    return 10 * math.log10((2 / 3) * abs(g1 / g3) / RS / 1e-3)


# MODEL BENCH
CODE_COLUMNS = ["code", "s21_model_db", "s21_tran_db", "s11_model_db", "nf_model_db", "iip3_dbm"]
PARAMETER_COLUMNS = ["code", "i_cs_ma", "i_cg_ma", "gm1_ms", "ft1_ghz", "av1", "c_in_ff", "q_in",
                     "q_in_first_cut", "gm_ms", "gm_first_cut_ms", "a_int_db", "m1_g1_over_g3_v2",
                     "m2_g1_over_g3_v2", "s21_db", "s11_db", "nf_db", "iip3_dbm", "iip3_m1_dbm",
                     "iip3_m2_dbm", "iip3_eq20_dbm", "noise_lg", "noise_choke", "noise_m1_gate",
                     "noise_ls", "noise_m1", "noise_l5", "noise_l4", "noise_m2", "noise_lload",
                     "noise_routes"]


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], int) else f"{row[name]:.6g}"
                             for name in columns])


def largest(values):
    """Key of the largest value, the lower key on a tie."""
    if not values:
        raise ValueError("no values")
    return max(sorted(values), key=lambda key: values[key])


def smallest(values):
    """Key of the smallest value, the lower key on a tie."""
    if not values:
        raise ValueError("no values")
    return min(sorted(values), key=lambda key: values[key])


def run(corner):
    # transistors: the die's own trim, then the corner over every code
    code, _ = bench.trim_die(corner)
    band, _ = bench.sweep_codes(corner, "lna", corner.temp, corner.vdd, corner.vdd18, wide=False)
    s21_tran = {c: rf.s21_db(net, F0) for c, net in band.items()}
    s11_tran = 20 * math.log10(abs(band[code].s[np.argmin(abs(band[code].f - F0)), 0, 0]))
    nf_tran = bench.nf_at(corner, code, "lna_noise")

    # model from the blocks at the same corner
    run_blocks = blocks.simulate(corner)
    model = {c: figures(Parameters(run_blocks, c), corner.temp) for c in bench.CODES}
    for c in bench.CODES:
        model[c].update(code=c, i_cs_ma=1e3 * run_blocks["cs"][c]["id"],
                        i_cg_ma=1e3 * run_blocks["cg"][c]["id"])
    write_csv(corner.folder / "model_params.csv", PARAMETER_COLUMNS, [model[c] for c in bench.CODES])
    write_csv(corner.folder / "model_codes.csv", CODE_COLUMNS,
              [{"code": c, "s21_model_db": model[c]["s21_db"], "s21_tran_db": s21_tran[c],
                "s11_model_db": model[c]["s11_db"], "nf_model_db": model[c]["nf_db"],
                "iip3_dbm": model[c]["iip3_dbm"]} for c in bench.CODES])

    errors = {c: abs(model[c]["s21_db"] - s21_tran[c]) for c in bench.CODES}
    worst_code = largest(errors)
    least_code = smallest({c: model[c]["iip3_dbm"] for c in bench.CODES})
    return {
        "code": code,
        "iip3_min_dbm": model[least_code]["iip3_dbm"],
        "iip3_min_code": least_code,
        "iip3_code0_dbm": model[0]["iip3_dbm"],
        "iip3_picked_dbm": model[code]["iip3_dbm"],
        "s21_err_db": errors[worst_code],
        "s21_err_code": worst_code,
        "s21_model_db": model[code]["s21_db"],
        "s21_tran_db": s21_tran[code],
        "s11_model_db": model[code]["s11_db"],
        "s11_tran_db": s11_tran,
        "nf_model_db": model[code]["nf_db"],
        "nf_tran_db": nf_tran,
        "q_in": model[code]["q_in"],
        "gm1_ms": model[code]["gm1_ms"],
        "a_int_db": model[code]["a_int_db"],
    }


def run_loop(corner):
    # Loop mode as one more case: the blocks at the loop's settled VB and lowered gate bias
    vb = bench.loop_points(corner)["settled"]["vb"]
    model = figures(Parameters(blocks.simulate(corner, loop_vb=vb), "loop"), corner.temp)
    band, _ = bench.sweep_codes(corner, "lna_loop", corner.temp, corner.vdd, corner.vdd18, wide=False,
                                codes=[0], mode="loop")
    s21_tran = rf.s21_db(band[0], F0)
    nf_tran = bench.nf_at(corner, 0, "lna_loop_noise", "loop")
    return {
        "vb_v": vb,
        "s21_model_db": model["s21_db"],
        "s21_tran_db": s21_tran,
        "s21_err_db": abs(model["s21_db"] - s21_tran),
        "nf_model_db": model["nf_db"],
        "nf_tran_db": nf_tran,
        "iip3_dbm": model["iip3_dbm"],
        "gm1_ms": model["gm1_ms"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rovfbb.model")
    parser.add_argument("--loop", action="store_true", help="loop mode instead of the eight codes")
    args = parser.parse_args(argv)
    try:
        results = (run_loop if args.loop else run)(bench.Corner())
    except (spice.SpiceError, ValueError) as error:
        print(f"rovfbb.model: {error}", file=sys.stderr)
        return 1
    bench.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
