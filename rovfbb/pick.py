from __future__ import annotations

import math
import numbers

__all__ = ["worst", "trim_pick"]


def _real(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {x!r} is not a number") from None
    if math.isnan(v):
        raise ValueError(f"{what} is NaN")
    return v


def _first_key(keys):
    """Deterministic pick among tied keys, whatever the dict order."""
    try:
        return min(keys)
    except TypeError:
        return min(keys, key=repr)


def worst(values: dict, lower=None, upper=None):
    """(key, value) with the least margin against the bound(s) given."""
    if not values:
        raise ValueError("no values to pick from")
    if lower is None and upper is None:
        raise ValueError("give a lower bound, an upper bound or both")
    lo = None if lower is None else _real(lower, "lower bound")
    hi = None if upper is None else _real(upper, "upper bound")
    if lo is not None and hi is not None and lo > hi:
        raise ValueError(f"lower bound {lo} is above upper bound {hi}")
    margins = {}
    for key, v in values.items():
        x = _real(v, f"value of {key!r}")
        m = math.inf
        if lo is not None:
            m = min(m, x - lo)
        if hi is not None:
            m = min(m, hi - x)
        margins[key] = m
    least = min(margins.values())
    key = _first_key([k for k, m in margins.items() if m == least])
    return key, values[key]


def trim_pick(s21_by_code: dict, target: float) -> int:
    """The code whose S21 is nearest ``target``; an exact tie in distance goes to the
    lower code."""
    if not s21_by_code:
        raise ValueError("empty trim table")
    t = _real(target, "target")
    if math.isinf(t):
        raise ValueError("target is infinite")
    best = None
    for code, s21 in s21_by_code.items():
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise ValueError(f"trim code {code!r} is not an integer")
        d = abs(_real(s21, f"S21 of code {code!r}") - t)
        if best is None or d < best[0] or (d == best[0] and code < best[1]):
            best = (d, code)
    return best[1]
