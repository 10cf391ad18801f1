import sys

import numpy as np

from . import bench, mixed, noise, pick, resistance, spice, trim_diff
from .bench import BAND, CODES, F0, ROOT, TRIM_TEMP, TRIM_VDD, TRIM_VDD18, WIDE, alter_code, printed

DESIGN = ["lna/rovfbb_coil.sp", "lna/rovfbb_coil_ct.sp", "lna/rovfbb_diff.sp",
          "benches/rovfbb_diff_tb.sp", "benches/rovfbb_code.sp"]
CORE = ROOT / "lna/rovfbb_diff_core.sp"
TOP = ROOT / "lna/rovfbb_diff.sp"
SINGLE_ENDED_BENCH = ROOT / "benches/rovfbb_tb.sp"
INPUT_SECTION = "* INPUT"


def supplies(text):
    """The supplies, references and mode pins of the single-ended testbench."""
    head, found, _ = text.partition("\n" + INPUT_SECTION)
    if not found or "Vdd vdd 0 {vdd}" not in head:
        raise ValueError(f"the single-ended testbench has no supply section before '{INPUT_SECTION}'")
    return head.split("\n", 1)[1] + "\n"


class Corner(bench.Corner):
    def __init__(self, supply_edit=None):
        super().__init__()
        text = supplies(SINGLE_ENDED_BENCH.read_text())
        if supply_edit:
            text = supply_edit(text)
        path = self.folder / "supplies.sp"
        path.write_text(text)
        self.design = [path] + [ROOT / name for name in DESIGN]

    def _write_netlist(self, netlist):
        # The core is hand-written, so its Cout plates take their estimates here.
        return resistance.write_netlist(netlist, self.folder, levels=[CORE])


# S-PARAMETERS
PORTS = ("Vp1 inp 0 dc 0 ac 1 portnum 1 z0 50\n"
         "Vp2 inn 0 dc 0 ac 1 portnum 2 z0 50\n"
         "Vp3 outp 0 dc 0 ac 1 portnum 3 z0 50\n"
         "Vp4 outn 0 dc 0 ac 1 portnum 4 z0 50")


def sweep(corner, name, temp, vdd, vdd18, codes, wide, mode="code", first=()):
    control = ["set num_threads=1", *first]
    for code in codes:
        control += [alter_code(code), mixed.band_control4(f"{name}_band_{code}.txt", *BAND, 17)]
        if wide:
            control.append(mixed.sparam_control4(f"{name}_wide_{code}.txt", *WIDE, 50))
    body = PORTS + "\n.control\n" + "\n".join(control) + "\n.endc"
    spice.run(corner.deck(f"rovfbb_diff {name}", temp, vdd, vdd18, 0, body, mode), corner.folder, name)
    band = {code: mixed.mixed_mode(mixed.read_network4(corner.folder / f"{name}_band_{code}.txt"))
            for code in codes}
    wide_nets = ({code: mixed.mixed_mode(mixed.read_network4(corner.folder / f"{name}_wide_{code}.txt"))
                  for code in codes} if wide else None)
    return band, wide_nets


def trim_die(corner):
    band, _ = sweep(corner, "trim", TRIM_TEMP, TRIM_VDD, TRIM_VDD18, CODES, wide=False)
    table = {code: mixed.sdd21_db(mm, F0) for code, mm in band.items()}
    return pick.trim_pick(table, trim_diff.S21_TYP), table


def stability(wide):
    return {
        "kdd_min": min(mixed.kdd_min(mm, *WIDE) for mm in wide.values()),
        "mu_min": min(mixed.mu_dd_min(mm, *WIDE) for mm in wide.values()),
        "kcc_min": min(mixed.kcc_min(mm, *WIDE) for mm in wide.values()),
        "sdd12_max_db": max(mixed.sdd12_max_db(mm, *WIDE) for mm in wide.values()),
    }


def sparam(corner):
    code, _ = trim_die(corner)
    band, wide = sweep(corner, "corner", corner.temp, corner.vdd, corner.vdd18, CODES, wide=True)
    sdd21 = {c: mixed.sdd21_db(mm, F0) for c, mm in band.items()}
    return {
        "code": code,
        "sdd21_db": sdd21[code],
        "s21_dev_db": sdd21[code] - trim_diff.S21_TYP,
        "s21_untrimmed_dev_db": sdd21[trim_diff.TYPICAL_CODE] - trim_diff.S21_TYP,
        "sdd11_max_db": mixed.sdd11_max_db(band[code], *BAND),
        "scd21_below_db": mixed.scd21_below_sdd21_db(band[code], F0),
        **stability(wide),
        **gate_impedance(corner, code),
    }


# GATE IMPEDANCE
# The current into each core input is read across its route estimate.
GATE_F = 10e9
GATES = {"p": ("rfinp", "xdut.rfinp_core", "rrfinp"),
         "n": ("rfinn", "xdut.rfinn_core", "rrfinn")}


def route_ohms(name, text):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() == name:
            return spice.spice_number(words[3])
    raise ValueError(f"no resistor {name} in the top level")


def gate_impedance(corner, code):
    """Real part of the impedance into each M1 gate at 10 GHz, balanced drive, 50 ohm a side."""
    top = TOP.read_text()
    control = ["set num_threads=1", f"ac lin 1 {GATE_F:g} {GATE_F:g}"]
    for side, (pad, pin, resistor) in GATES.items():
        current = f"(v({pad}) - v({pin})) / {route_ohms(resistor, top):g}"
        control += [f"let z_{side} = v({pin}) / ({current})", f"let re_z_{side} = real(z_{side})",
                    f"print re_z_{side}"]
    body = (mixed.balun_lines("vsrc", "inp", "inn", "0") + "Rlp outp 0 50\nRln outn 0 50\n"
            ".control\n" + "\n".join(control) + "\n.endc")
    deck = corner.deck("rovfbb_diff gate impedance", corner.temp, corner.vdd, corner.vdd18, code, body)
    log = spice.run(deck, corner.folder, "gates")
    return {f"re_zgate_{side}_ohm": printed(log, f"re_z_{side}") for side in GATES}


# NOISE
def nf_at(corner, code, name="noise", mode="code"):
    control = noise.noise_control(f"{name}.txt", "outp,outn", "vsrc", 2.40e9, 2.48e9, 200)
    body = (mixed.balun_lines("vsrc", "inp", "inn", "0")
            + "Rlp outp 0 50 noisy=0\nRln outn 0 50 noisy=0\n"
            ".control\nset num_threads=1\n" + control + ".endc")
    deck = corner.deck(f"rovfbb_diff {name}", corner.temp, corner.vdd, corner.vdd18, code, body, mode)
    spice.run(deck, corner.folder, name)
    return mixed.nf_diff_db(noise.read_noise(corner.folder / f"{name}.txt"), F0, corner.temp)


def noise_figure(corner):
    code, _ = trim_die(corner)
    return {"code": code, "nf_db": nf_at(corner, code)}


# POWER
def power_mw(corner, code, mode="code", name="power"):
    body = (PORTS + "\n.control\nset num_threads=1\nop\n"
            "let p_mw = 1000 * (-i(vdd) * v(vdd) - i(vdd18) * v(vdd18))\n"
            "print p_mw\n.endc")
    deck = corner.deck(f"rovfbb_diff {name}", corner.temp, corner.vdd, corner.vdd18, code, body, mode)
    return printed(spice.run(deck, corner.folder, name), "p_mw")


def power(corner):
    code, _ = trim_die(corner)
    return {"code": code, "p_mw": power_mw(corner, code)}


# LOOP MODE
def loop(corner):
    band, wide = sweep(corner, "loop", corner.temp, corner.vdd, corner.vdd18, [0], wide=True,
                       mode="loop")
    return {
        "sdd21_db": mixed.sdd21_db(band[0], F0),
        "sdd11_max_db": mixed.sdd11_max_db(band[0], *BAND),
        **stability(wide),
        "nf_db": nf_at(corner, 0, "loop_noise", "loop"),
        "p_mw": power_mw(corner, 0, "loop", "loop_power"),
    }


# COUPLING OF THE SPIRALS' HALVES
COUPLINGS = (0.0, 0.3, 0.5, 0.7)


def coupling(corner):
    code = trim_diff.TYPICAL_CODE
    figures = {}
    for k in COUPLINGS:
        tag = f"k{round(10 * k)}"
        band, wide = sweep(corner, f"coupling_{tag}", corner.temp, corner.vdd, corner.vdd18, [code],
                           wide=True, first=[f"alterparam coupling={k:g}"])
        figures[f"sdd21_{tag}_db"] = mixed.sdd21_db(band[code], F0)
        figures[f"kcc_{tag}_min"] = mixed.kcc_min(wide[code], *WIDE)
    gains = [value for name, value in figures.items() if name.startswith("sdd21_")]
    figures["sdd21_spread_db"] = max(gains) - min(gains)
    return figures


# VDD KICK
# A 50 mV spike of 100 ps on VDD, the balun's tap floating, both outputs in 50 ohm.
# The pair is exactly symmetric, so the spike alone moves only the common mode; a
# 1 mA pulse into the P gate at the same time starts the differential mode too.
KICK_AT, KICK_STOP = 20e-9, 120e-9
EARLY, LATE = (KICK_AT, KICK_AT + 20e-9), (KICK_STOP - 20e-9, KICK_STOP)
KICK_FLOOR = 1e-6               # V; an exactly symmetric pair leaves its differential output at 1e-14


def kicked_supplies(text):
    line = "Vdd vdd 0 {vdd}"
    if text.count(line) != 1:
        raise ValueError(f"the supplies have no single line '{line}'")
    start, top, end = KICK_AT, KICK_AT + 50e-12, KICK_AT + 100e-12
    return text.replace(line, f"Vdd vdd 0 pwl(0 {{vdd}} {start:g} {{vdd}} {top:g} {{vdd+0.05}} "
                              f"{end:g} {{vdd}})")


def ringing(time, value, early=EARLY, late=LATE):
    """Peak deviation from the last value in the late window over that in the early one."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 10 or time.shape != value.shape or time[-1] < late[1] * (1 - 1e-6):
        raise ValueError("the kick waveform is missing or too short")
    rest = value[time < early[0]]
    if rest.size == 0:
        raise ValueError("no samples before the kick")
    settled = rest.mean()
    peaks = [np.abs(value[(time >= start) & (time <= stop)] - settled) for start, stop in (early, late)]
    if any(window.size == 0 for window in peaks) or not peaks[0].max() > KICK_FLOOR:
        raise ValueError("the kick moved nothing")
    return float(peaks[1].max() / peaks[0].max())


def kick(corner):
    code = trim_diff.TYPICAL_CODE
    names = ["v_diff", "v_common"]
    control = ["set num_threads=1", f"tran 2p {KICK_STOP:g}",
               "let v_diff = v(outp) - v(outn)", "let v_common = (v(outp) + v(outn)) / 2",
               "linearize v_diff v_common", spice.wrdata_lines("kick.txt", names).rstrip()]
    pulse = f"Ikick 0 rfinp pwl(0 0 {KICK_AT:g} 0 {KICK_AT + 50e-12:g} 1m {KICK_AT + 100e-12:g} 0)\n"
    body = (mixed.balun_lines("vsrc", "inp", "inn", "ct") + "Rlp outp 0 50\nRln outn 0 50\n" + pulse
            + ".options method=gear\n.control\n" + "\n".join(control) + "\n.endc")
    deck = corner.deck("rovfbb_diff kick", corner.temp, corner.vdd, corner.vdd18, code, body)
    spice.run(deck, corner.folder, "kick")
    data = spice.read_wrdata(corner.folder / "kick.txt", names)
    return {f"{name}_ring_ratio": ringing(data["scale"], data[name]) for name in names}


# COIL SELF-RESONANCE
def coils(folder, top_level):
    figures = {}
    for name, inductance in bench.coil_values(top_level).items():
        figures[f"srf_{name[1:]}_ghz"] = bench.self_resonance(folder, name, inductance) / 1e9
    for name, inductance in spiral_values(top_level).items():
        figures[f"srf_{name[1:]}_ghz"] = spiral_resonance(folder, name, inductance) / 1e9
    figures["srf_source_min_ghz"] = min(value for key, value in figures.items()
                                        if key.startswith("srf_ls"))
    figures["srf_over_f0_min"] = min(figures.values()) * 1e9 / F0
    return figures


def spiral_values(text):
    spirals = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[4].lower() == "rovfbb_coil_ct" and words[5].lower().startswith("l="):
            spirals[words[0].lower()] = spice.spice_number(words[5][2:])
    if not spirals:
        raise ValueError("no rovfbb_coil_ct instance in the top level")
    return spirals


def spiral_resonance(folder, name, inductance):
    """End-to-end self-resonance of a spiral with its tap floating."""
    deck = "\n".join([f"* rovfbb spiral {name}", f".include {ROOT / 'lna/rovfbb_coil_ct.sp'}",
                      f"xcoil a 0 ct rovfbb_coil_ct l={inductance:g} k=0", "Rct ct 0 1e9",
                      "idrive 0 a dc 0 ac 1", ".control", "set num_threads=1",
                      "ac dec 200 0.3g 300g", "let z = mag(v(a))",
                      spice.wrdata_lines(f"{name}.txt", ["z"]).rstrip(), ".endc", ".end"])
    spice.run(deck, folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt", ["z"])
    return bench.peak_frequency(data["scale"], data["z"])


BENCHES = {"sparam": sparam, "noise": noise_figure, "power": power, "loop": loop,
           "coupling": coupling, "kick": kick}


def main(argv=None):
    return bench.run_bench("rovfbb.diff", BENCHES, argv, TOP, coils,
                           lambda name: Corner(kicked_supplies if name == "kick" else None))


if __name__ == "__main__":
    sys.exit(main())
