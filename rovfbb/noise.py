from __future__ import annotations

import math

import numpy as np

from .rf import REL_TOL, dec_sweep
from .spice import SpiceError, _check_token, read_wrdata, wrdata_lines

__all__ = ["noise_control", "read_noise", "nf_db", "K_BOLTZMANN", "T0"]

K_BOLTZMANN = 1.380649e-23   # J/K, exact (SI 2019)
T0 = 290.0                   # K, IEEE reference temperature for NF
KELVIN = 273.15
NOISE_NAMES = ["inoise_spectrum", "onoise_spectrum"]


def noise_control(outfile: str, out_node: str, source: str, fstart: float,
                  fstop: float, points_per_decade: int) -> str:
    """Control lines (no .control/.endc) running ``noise v(out_node) source dec ...``
    and writing inoise_spectrum and onoise_spectrum to ``outfile``."""
    _check_token(out_node, "output node")
    _check_token(source, "source name")
    # dec_sweep guarantees at least two points; with one point ngspice
    # makes no integrated-noise plot and "setplot previous" would miss.
    return ("option sparse\n"
            f"noise v({out_node}) {source} "
            f"{dec_sweep(fstart, fstop, points_per_decade)}\n"
            "setplot previous\n"
            + wrdata_lines(outfile, NOISE_NAMES))


def read_noise(path) -> dict:
    """{"freq": Hz, "inoise": V/sqrt(Hz) at the source EMF, "onoise": V/sqrt(Hz) at
    the output, "gain": onoise/inoise (voltage gain from the source EMF)} from a
    file written by ``noise_control``."""
    d = read_wrdata(path, NOISE_NAMES)
    f = d["scale"]
    if f[0] <= 0 or (len(f) > 1 and not np.all(np.diff(f) > 0)):
        raise SpiceError(f"{path}: frequencies are not positive and rising")
    vin = d["inoise_spectrum"]
    vout = d["onoise_spectrum"]
    for n, v in (("inoise_spectrum", vin), ("onoise_spectrum", vout)):
        if np.iscomplexobj(v):
            raise SpiceError(f"{path}: {n} is complex; expected a noise density")
        if np.any(v <= 0):
            raise SpiceError(f"{path}: {n} is not positive everywhere")
    return {"freq": f, "inoise": vin, "onoise": vout, "gain": vout / vin}


def nf_db(noise: dict, f_hz: float, temp_c: float, rs: float = 50.0) -> float:
    """Noise figure in dB at f_hz, the source referred to T0 = 290 K."""
    f = np.asarray(noise["freq"], dtype=float)
    vin = np.asarray(noise["inoise"], dtype=float)
    if len(f) == 0 or len(f) != len(vin):
        raise ValueError("noise data is empty or ragged")
    if f[0] <= 0 or (len(f) > 1 and not np.all(np.diff(f) > 0)):
        raise ValueError("noise frequencies must be positive and rising")
    f_hz = float(f_hz)
    temp_k = float(temp_c) + KELVIN
    rs = float(rs)
    if not (math.isfinite(temp_k) and temp_k > 0):
        raise ValueError(f"bad temperature {temp_c!r} C")
    if not (math.isfinite(rs) and rs > 0):
        raise ValueError(f"bad source resistance {rs!r}")
    if not math.isfinite(f_hz) or f_hz < f[0] * (1 - REL_TOL) \
            or f_hz > f[-1] * (1 + REL_TOL):
        raise ValueError(
            f"{f_hz:.6g} Hz is outside the noise data {f[0]:.6g}..{f[-1]:.6g} Hz")
    p = vin ** 2
    if len(f) == 1:
        v2 = float(p[0])
    else:
        x = math.log10(min(max(f_hz, f[0]), f[-1]))
        v2 = float(np.interp(x, np.log10(f), p))
    k = K_BOLTZMANN
    factor = (v2 - 4 * k * temp_k * rs + 4 * k * T0 * rs) / (4 * k * T0 * rs)
    if not factor > 0:
        raise ValueError(f"noise factor {factor!r} is not positive")
    return 10.0 * math.log10(factor)
