from __future__ import annotations

import math
import os
import pathlib
import re
import shutil
import signal
import subprocess

import numpy as np

__all__ = ["SpiceError", "run", "read_wrdata", "wrdata_lines", "spice_number"]

LOG_TAIL_LINES = 25

# Patterns that mark a failed run in an ngspice log, checked line by line
# (leading blanks removed).  ngspice exits 0 after most of these.
_FATAL_PATTERNS = [
    (re.compile(r"^error\b", re.I), "error"),
    (re.compile(r"^fatal", re.I), "fatal error"),
    (re.compile(r"could not find a valid modelname", re.I), "unknown model"),
    (re.compile(r"no such vector", re.I), "missing vector"),
    (re.compile(r"singular matrix", re.I), "singular matrix"),
    (re.compile(r"timestep too small", re.I), "timestep too small"),
    (re.compile(r"\bmeas(ure)?\b.*\bfailed\b", re.I), "failed measurement"),
    (re.compile(r"simulation\(s\) aborted", re.I), "simulation aborted"),
    (re.compile(r"simulation interrupted due to error", re.I),
     "simulation interrupted"),
]

_VALUE_RE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$", re.I)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
           "g": 1e9, "t": 1e12, None: 1.0}


def spice_number(text: str) -> float:
    """A netlist value with its SPICE scale suffix."""
    match = _VALUE_RE.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SUFFIX[suffix]


_NAME_RE = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.+-]*$")


class SpiceError(RuntimeError):
    """ngspice failed, or its output is missing or malformed."""


def _tail(text: str, n: int = LOG_TAIL_LINES) -> str:
    lines = text.splitlines()
    return "\n".join(lines[-n:])


def _fatal_lines(text: str) -> list[tuple[str, str]]:
    found = []
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        for pat, what in _FATAL_PATTERNS:
            if pat.search(s):
                found.append((what, s))
                break
    return found


def run(deck: str, folder, name: str, timeout: float = 600) -> pathlib.Path:
    """Write ``folder/name.sp``, run ``ngspice -b name.sp`` in ``folder``."""
    if not isinstance(name, str) or not _NAME_RE.match(name):
        raise ValueError(f"bad deck name {name!r}: use a plain file stem")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sp = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    if not deck.endswith("\n"):
        deck += "\n"
    sp.write_text(deck)

    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")

    with open(log, "wb") as out:
        try:
            proc = subprocess.Popen(
                [exe, "-b", sp.name], cwd=folder, stdin=subprocess.DEVNULL,
                stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as exc:
            raise SpiceError(f"cannot start ngspice: {exc}") from exc
        try:
            rc = proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            proc.wait()
            text = log.read_text(errors="replace")
            raise SpiceError(
                f"ngspice timed out after {timeout} s on {sp}\n"
                f"--- last lines of {log} ---\n{_tail(text)}") from None

    text = log.read_text(errors="replace")
    fatal = _fatal_lines(text)
    if rc != 0 or fatal:
        why = f"exit status {rc}" if rc != 0 else fatal[0][0]
        shown = "".join(f"  {line}\n" for _, line in fatal[:5])
        raise SpiceError(
            f"ngspice failed on {sp}: {why}\n"
            + (f"fatal lines:\n{shown}" if shown else "")
            + f"--- last lines of {log} ---\n{_tail(text)}")
    return log


def wrdata_lines(outfile: str, names: list[str]) -> str:
    """Control lines writing ``names`` to ``outfile`` in the form ``read_wrdata``
    reads (single scale column, header of names)."""
    _check_token(outfile, "output file")
    if not names:
        raise ValueError("no vectors to write")
    for n in names:
        _check_token(n, "vector name")
    return ("set wr_singlescale\n"
            "set wr_vecnames\n"
            f"wrdata {outfile} {' '.join(names)}\n")


def _check_token(s: str, what: str) -> None:
    if not isinstance(s, str) or not s or any(c.isspace() for c in s):
        raise ValueError(f"bad {what} {s!r}: it must be one word")


def _parse_header(tokens: list[str], path) -> tuple[str, list[tuple[str, list[int]]], list[int]]:
    """Return scale name, [(vector name, [columns])], extra scale columns."""
    scale = tokens[0]
    # run-length groups of equal neighbouring tokens after the first
    groups: list[tuple[str, int, int]] = []  # (name, first column, count)
    for col in range(1, len(tokens)):
        t = tokens[col]
        if groups and groups[-1][0] == t:
            n, c0, k = groups[-1]
            groups[-1] = (n, c0, k + 1)
        else:
            groups.append((t, col, 1))
    vectors: list[tuple[str, list[int]]] = []
    scale_cols: list[int] = []
    multi = len(groups) >= 2 and groups[1][0] == scale
    if multi:
        if len(groups) % 2 == 0:
            raise SpiceError(f"{path}: cannot parse header {' '.join(tokens)!r}")
        # scale v1 [v1] scale v2 [v2] ...
        for i, (n, c0, k) in enumerate(groups):
            if i % 2 == 1:
                if n != scale or k != 1:
                    raise SpiceError(f"{path}: cannot parse header {' '.join(tokens)!r}")
                scale_cols.append(c0)
            else:
                if n == scale:
                    raise SpiceError(f"{path}: cannot parse header {' '.join(tokens)!r}")
                vectors.append((n, list(range(c0, c0 + k))))
    else:
        for n, c0, k in groups:
            vectors.append((n, list(range(c0, c0 + k))))
    for n, cols in vectors:
        if len(cols) not in (1, 2):
            raise SpiceError(
                f"{path}: header names {n!r} {len(cols)} times in a row; "
                "cannot tell real from complex (write each vector once)")
    return scale, vectors, scale_cols


# ngspice 45 writes a first line of names (wr_vecnames), then for each vector
# its scale column (once only with wr_singlescale) and one value column, or
# two for a complex vector, all in %.8e with a trailing blank on every row.
def read_wrdata(path, names: list[str]) -> dict:
    """Read a ``wrdata`` file written with ``set wr_vecnames``."""
    path = pathlib.Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    lowered = [n.lower() for n in names]
    if "scale" in lowered:
        raise ValueError("'scale' is reserved for the scale vector")
    if len(set(lowered)) != len(lowered):
        raise ValueError(f"vector names repeated: {names}")
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"{path}: ngspice output is missing") from None
    except OSError as exc:
        raise SpiceError(f"{path}: cannot read ngspice output: {exc}") from None
    text = raw.decode("ascii", errors="replace")
    if not text.strip():
        raise SpiceError(f"{path}: ngspice output is empty")
    if not text.endswith("\n"):
        raise SpiceError(f"{path}: last line is truncated (no end of line)")
    lines = text.splitlines()
    # header
    first = 0
    while first < len(lines) and not lines[first].strip():
        first += 1
    tokens = lines[first].split()
    try:
        float(tokens[0])
        has_header = False
    except ValueError:
        has_header = True
    if not has_header:
        raise SpiceError(
            f"{path}: no header line; write it with 'set wr_vecnames' "
            "before wrdata (see rovfbb.spice.wrdata_lines)")
    scale_name, vectors, scale_cols = _parse_header(tokens, path)
    ncol = len(tokens)

    rows = []
    for lineno, line in enumerate(lines[first + 1:], start=first + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncol:
            raise SpiceError(
                f"{path}:{lineno}: {len(fields)} columns where the header has "
                f"{ncol} (truncated or mixed file)")
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            bad = next(x for x in fields if not _is_float(x))
            raise SpiceError(f"{path}:{lineno}: non-numeric field {bad!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise SpiceError(f"{path}:{lineno}: non-finite value in row {line.strip()!r}")
        rows.append(vals)
    if not rows:
        raise SpiceError(f"{path}: header but no data rows")
    data = np.array(rows, dtype=float)

    scale = data[:, 0].copy()
    for c in scale_cols:
        if not np.array_equal(data[:, c], scale):
            raise SpiceError(f"{path}: scale column {c + 1} differs from column 1")
    if len(scale) > 1:
        d = np.diff(scale)
        if not (np.all(d > 0) or np.all(d < 0)):
            raise SpiceError(f"{path}: scale {scale_name!r} is not strictly monotonic")

    by_name = {}
    for n, cols in vectors:
        by_name.setdefault(n.lower(), cols)
    out = {"scale": scale}
    for n, low in zip(names, lowered):
        cols = by_name.get(low)
        if cols is None:
            raise SpiceError(
                f"{path}: vector {n!r} not in file (has "
                f"{', '.join(v for v, _ in vectors)})")
        if len(cols) == 2:
            out[n] = data[:, cols[0]] + 1j * data[:, cols[1]]
        else:
            out[n] = data[:, cols[0]].copy()
    return out


def _is_float(s: str) -> bool:
    try:
        float(s)
    except ValueError:
        return False
    return True
