from __future__ import annotations

import math

import numpy as np
import skrf

from .spice import SpiceError, read_wrdata, wrdata_lines

__all__ = ["sparam_control", "read_network", "s21_db", "s11_max_db",
           "s12_max_db", "k_min", "mu_min", "dec_sweep", "lin_sweep"]

Z0 = 50.0


def port_names(nports: int) -> list[str]:
    """Names of the S-parameters of an n-port in wrdata order, S_1_1, S_2_1, ..."""
    return [f"S_{i}_{j}" for j in range(1, nports + 1) for i in range(1, nports + 1)]


SP_NAMES = port_names(2)

# Relative slack when matching frequencies: ngspice prints 9 significant
# digits, and a missing sweep point is at least a whole step away.
REL_TOL = 1e-6


def _num(x: float) -> str:
    return format(float(x), ".12g")


def _sweep_bounds(fstart: float, fstop: float) -> tuple[float, float]:
    fstart = float(fstart)
    fstop = float(fstop)
    if not (math.isfinite(fstart) and math.isfinite(fstop)) or fstart <= 0:
        raise ValueError(f"bad sweep {fstart!r} to {fstop!r}")
    if fstop <= fstart:
        raise ValueError(f"fstop {fstop!r} must be above fstart {fstart!r}")
    return fstart, fstop


def dec_sweep(fstart: float, fstop: float, points_per_decade: int) -> str:
    """``dec N fstart fstop`` for ngspice, with fstop moved up to the next point of
    the grid fstart * 10**(k/N) when it is not on it."""
    if isinstance(points_per_decade, bool) or int(points_per_decade) != points_per_decade \
            or points_per_decade < 1:
        raise ValueError(f"points_per_decade must be a positive integer, not {points_per_decade!r}")
    n = int(points_per_decade)
    fstart, fstop = _sweep_bounds(fstart, fstop)
    steps = n * math.log10(fstop / fstart)
    k = round(steps)
    if abs(steps - k) < 1e-7:
        top = fstop                 # on the grid: ngspice includes it
    else:
        top = fstart * 10.0 ** (math.ceil(steps) / n)
    return f"dec {n} {_num(fstart)} {_num(top)}"


def lin_sweep(fstart: float, fstop: float, points: int) -> str:
    """``lin N fstart fstop`` for ngspice: ``points`` evenly spaced frequencies,
    both ends included."""
    if isinstance(points, bool) or int(points) != points or points < 2:
        raise ValueError(f"points must be an integer of at least 2, not {points!r}")
    fstart, fstop = _sweep_bounds(fstart, fstop)
    return f"lin {int(points)} {_num(fstart)} {_num(fstop)}"


def sparam_control(outfile: str, fstart: float, fstop: float,
                   points_per_decade: int) -> str:
    """Control lines (no .control/.endc) running ``sp dec ...`` and writing S11, S21,
    S12, S22 to ``outfile`` (relative to the deck's folder)."""
    return (f"sp {dec_sweep(fstart, fstop, points_per_decade)}\n"
            + wrdata_lines(outfile, SP_NAMES))


def read_ports(path, nports: int) -> skrf.Network:
    """The n-port network (z0 50) whose S-parameters wrdata wrote to ``path``."""
    names = port_names(nports)
    d = read_wrdata(path, names)
    f = d["scale"]
    if f[0] <= 0 or (len(f) > 1 and not np.all(np.diff(f) > 0)):
        raise SpiceError(f"{path}: frequencies are not positive and rising")
    for n in names:
        if not np.iscomplexobj(d[n]):
            raise SpiceError(f"{path}: {n} is real; S-parameters must be complex")
    s = np.empty((len(f), nports, nports), dtype=complex)
    for i in range(nports):
        for j in range(nports):
            s[:, i, j] = d[f"S_{i + 1}_{j + 1}"]
    freq = skrf.Frequency.from_f(f, unit="Hz")
    return skrf.Network(frequency=freq, s=s, z0=Z0, name=str(path))


def read_network(path) -> skrf.Network:
    """The 2-port network (z0 50) written by ``sparam_control``."""
    return read_ports(path, 2)


# HELPERS
def _freq(net, nports: int = 2) -> np.ndarray:
    if net.nports != nports:
        raise ValueError(f"need a {nports}-port network, not {net.nports} ports")
    f = np.asarray(net.f, dtype=float)
    if len(f) == 0:
        raise ValueError("network has no frequency points")
    if f[0] <= 0 or (len(f) > 1 and not np.all(np.diff(f) > 0)):
        raise ValueError("network frequencies must be positive and rising")
    return f


def _covered(f: np.ndarray, lo: float, hi: float) -> None:
    if not (math.isfinite(lo) and math.isfinite(hi)):
        raise ValueError(f"bad frequency range {lo!r}..{hi!r}")
    if lo > hi:
        raise ValueError(f"band {lo!r}..{hi!r} is reversed")
    if lo < f[0] * (1 - REL_TOL) or hi > f[-1] * (1 + REL_TOL):
        raise ValueError(
            f"data {f[0]:.6g}..{f[-1]:.6g} Hz does not cover {lo:.6g}..{hi:.6g} Hz")


def _interp(f: np.ndarray, y: np.ndarray, at: float) -> float:
    """y at ``at``, linear in log frequency; ``at`` must be covered."""
    _covered(f, at, at)
    if len(f) == 1:
        return float(y[0])
    x = math.log10(min(max(at, f[0]), f[-1]))
    return float(np.interp(x, np.log10(f), y))


def _band(f: np.ndarray, y: np.ndarray, f1: float, f2: float) -> np.ndarray:
    """Values of y at the sweep points in [f1, f2] and at f1 and f2."""
    f1 = float(f1)
    f2 = float(f2)
    _covered(f, f1, f2)
    inside = (f >= f1 * (1 - REL_TOL)) & (f <= f2 * (1 + REL_TOL))
    edges = [_interp(f, y, f1), _interp(f, y, f2)]
    return np.concatenate([y[inside], edges])


def _db(x: np.ndarray) -> np.ndarray:
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


def _k(s: np.ndarray) -> np.ndarray:
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return ((1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2)
                / (2 * np.abs(s12 * s21)))


def _mu(s: np.ndarray) -> np.ndarray:
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return ((1 - np.abs(s11) ** 2)
                / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)))


# FIGURES
def s21_db(net, f_hz: float) -> float:
    """|S21| in dB at f_hz (interpolated in log frequency)."""
    f = _freq(net)
    return _interp(f, _db(net.s[:, 1, 0]), float(f_hz))


def s11_max_db(net, f1: float, f2: float) -> float:
    """Largest |S11| in dB over [f1, f2]."""
    f = _freq(net)
    return float(np.max(_band(f, _db(net.s[:, 0, 0]), f1, f2)))


def s12_max_db(net, f1: float, f2: float) -> float:
    """Largest |S12| (reverse isolation, as gain) in dB over [f1, f2]."""
    f = _freq(net)
    return float(np.max(_band(f, _db(net.s[:, 0, 1]), f1, f2)))


def k_min(net, f1: float, f2: float) -> float:
    """Smallest Rollett K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11
    S22 - S12 S21, over [f1, f2]."""
    f = _freq(net)
    return float(np.min(_band(f, _k(net.s), f1, f2)))


def mu_min(net, f1: float, f2: float) -> float:
    """Smallest Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
    over [f1, f2]."""
    f = _freq(net)
    return float(np.min(_band(f, _mu(net.s), f1, f2)))
