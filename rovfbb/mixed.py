from __future__ import annotations

import dataclasses
import math

import numpy as np
import skrf

from .noise import nf_db
from .pick import worst as worst_corner
from .rf import _band, _db, _freq, _interp, _k, _mu, _num, dec_sweep, lin_sweep, port_names, read_ports
from .spice import _check_token, wrdata_lines

__all__ = ["SP4_NAMES", "sparam_control4", "band_control4", "read_network4",
           "MixedMode", "mixed_mode", "sdd21_db", "sdd11_max_db", "sdd12_max_db",
           "scd21_db", "scd21_below_sdd21_db", "kdd_min", "mu_dd_min", "kcc_min",
           "imbalance", "balun_lines", "nf_diff_db", "worst_corner"]

Z0 = 50.0
RS_DIFF = 100.0                 # bench balun source, 2 * Z0
CT_LEAK = 1e9                   # floating centre tap to ground

# Port order: 1 = P in, 2 = N in, 3 = P out, 4 = N out
SP4_NAMES = port_names(4)

# Single-ended waves to mixed-mode waves (d1, d2, c1, c2), Bockelman and
# Eisenstadt, with differential ports of 2 * Z0 and common ports of Z0 / 2
_M = np.array([[1, -1, 0, 0],
               [0, 0, 1, -1],
               [1, 1, 0, 0],
               [0, 0, 1, 1]], dtype=float) / math.sqrt(2)


# SWEEPS
def sparam_control4(outfile: str, fstart: float, fstop: float,
                    points_per_decade: int) -> str:
    """Control lines (no .control/.endc) running ``sp dec ...`` and writing all 16
    S-parameters of a 4-port to ``outfile``."""
    return (f"sp {dec_sweep(fstart, fstop, points_per_decade)}\n"
            + wrdata_lines(outfile, SP4_NAMES))


def band_control4(outfile: str, fstart: float, fstop: float, points: int) -> str:
    """As ``sparam_control4``, on ``points`` evenly spaced frequencies from fstart to
    fstop inclusive (``sp lin``)."""
    return (f"sp {lin_sweep(fstart, fstop, points)}\n"
            + wrdata_lines(outfile, SP4_NAMES))


def read_network4(path) -> skrf.Network:
    """The 4-port network (z0 50) written by ``sparam_control4``."""
    return read_ports(path, 4)


# MIXED MODE
@dataclasses.dataclass(frozen=True)
class MixedMode:
    """Mixed-mode 2-port blocks, each (nfreq, 2, 2), index [:, out, in]."""
    f: np.ndarray
    sdd: np.ndarray
    sdc: np.ndarray             # differential out, common in
    scd: np.ndarray             # common out, differential in
    scc: np.ndarray


def mixed_mode(net4) -> MixedMode:
    """Sdd, Sdc, Scd, Scc of a 4-port in the port order P in, N in, P out, N out."""
    f = _freq(net4, 4)
    # The transform assumes 50 ohm on every single-ended port; a renormalised
    # network would give mixed-mode terms against the wrong reference.
    if not np.allclose(net4.z0, Z0):
        raise ValueError("mixed_mode needs z0 = 50 ohm on all four ports")
    smm = _M @ np.asarray(net4.s, dtype=complex) @ _M.T
    return MixedMode(f=f, sdd=smm[:, :2, :2].copy(), sdc=smm[:, :2, 2:].copy(),
                     scd=smm[:, 2:, :2].copy(), scc=smm[:, 2:, 2:].copy())


# FIGURES
def sdd21_db(mm: MixedMode, f_hz: float) -> float:
    """|Sdd21| in dB at f_hz (interpolated in log frequency)."""
    return _interp(mm.f, _db(mm.sdd[:, 1, 0]), float(f_hz))


def sdd11_max_db(mm: MixedMode, f1: float, f2: float) -> float:
    """Largest |Sdd11| in dB over [f1, f2]."""
    return float(np.max(_band(mm.f, _db(mm.sdd[:, 0, 0]), f1, f2)))


def sdd12_max_db(mm: MixedMode, f1: float, f2: float) -> float:
    """Largest |Sdd12| (differential reverse isolation, as gain) in dB over [f1, f2]."""
    return float(np.max(_band(mm.f, _db(mm.sdd[:, 0, 1]), f1, f2)))


def scd21_db(mm: MixedMode, f_hz: float) -> float:
    """|Scd21| in dB at f_hz: common-mode output for a differential input."""
    return _interp(mm.f, _db(mm.scd[:, 1, 0]), float(f_hz))


def scd21_below_sdd21_db(mm: MixedMode, f_hz: float) -> float:
    """Sdd21 minus Scd21 in dB at f_hz (mode-conversion rejection)."""
    return sdd21_db(mm, f_hz) - scd21_db(mm, f_hz)


def kdd_min(mm: MixedMode, f1: float, f2: float) -> float:
    """Smallest Rollett K of the Sdd 2-port over [f1, f2]."""
    return float(np.min(_band(mm.f, _k(mm.sdd), f1, f2)))


def mu_dd_min(mm: MixedMode, f1: float, f2: float) -> float:
    """Smallest Edwards-Sinsky mu of the Sdd 2-port over [f1, f2]."""
    return float(np.min(_band(mm.f, _mu(mm.sdd), f1, f2)))


def kcc_min(mm: MixedMode, f1: float, f2: float) -> float:
    """Smallest Rollett K of the Scc 2-port over [f1, f2]."""
    return float(np.min(_band(mm.f, _k(mm.scc), f1, f2)))


def imbalance(net4, f_hz: float) -> tuple[float, float]:
    """(amplitude dB, phase degrees) of the P output wave against the negated N output
    wave for a balanced drive at the inputs; (0, 0) for a perfect 180 degree pair."""
    f = _freq(net4, 4)
    s = np.asarray(net4.s, dtype=complex)
    b_p = s[:, 2, 0] - s[:, 2, 1]
    b_n = s[:, 3, 0] - s[:, 3, 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = b_p / -b_n
    if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise ValueError("an output carries no signal for a balanced drive")

    # Interpolate the unwrapped phase, then wrap, so a pair near 180 degrees
    # does not average +179 and -179 to 0.
    amp = _interp(f, _db(ratio), float(f_hz))
    phase = _interp(f, np.degrees(np.unwrap(np.angle(ratio))), float(f_hz))
    phase = (phase + 180.0) % 360.0 - 180.0
    if phase == -180.0:
        phase = 180.0
    return amp, phase


# BENCH BALUN
def balun_lines(source: str = "vsrc", p: str = "inp", n: str = "inn",
                ct: str = "ct", rs: float = RS_DIFF) -> str:
    """Netlist lines of the differential bench source: ``source`` (ac 1) behind rs
    into a noiseless ideal 1:1 balun with secondary p-n, centre tap ct."""
    for name, what in ((source, "source name"), (p, "P node"), (n, "N node"),
                       (ct, "centre tap node")):
        _check_token(name, what)
    if source[0] not in "vV":
        raise ValueError(f"source {source!r} must be a voltage source name (V...)")
    if len({p.lower(), n.lower(), ct.lower()}) != 3:
        raise ValueError(f"P {p!r}, N {n!r} and centre tap {ct!r} must differ")
    rs = float(rs)
    if not (math.isfinite(rs) and rs > 0):
        raise ValueError(f"bad source resistance {rs!r}")

    emf = f"{source}_emf"
    pri = f"{source}_pri"
    lines = [
        f"{source} {emf} 0 dc 0 ac 1",
        f"R{source} {emf} {pri} {_num(rs)}",
        # half the primary voltage across each half of the secondary
        f"E{source}_p {p} {ct} {pri} 0 0.5",
        f"E{source}_n {n} {ct} {pri} 0 -0.5",
        # The primary draws half of each side's load current, so the source
        # sees the load; E sources alone would drive each side from 0 ohm.
        f"F{source}_p {pri} 0 E{source}_p -0.5",
        f"F{source}_n {pri} 0 E{source}_n 0.5",
    ]
    if ct.lower() not in ("0", "gnd"):
        lines.append(f"R{source}_ct {ct} 0 {_num(CT_LEAK)} noisy=0")
    return "\n".join(lines) + "\n"


def nf_diff_db(noise: dict, f_hz: float, temp_c: float, rs: float = RS_DIFF) -> float:
    """Noise figure in dB at f_hz through the bench balun, the 100 ohm source referred
    to 290 K."""
    return nf_db(noise, f_hz, temp_c, rs=rs)
