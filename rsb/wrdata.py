"""Readers of the waveform and parameter files that the bench decks write."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass

import numpy as np

__all__ = ["InputError", "Wrdata", "read_wrdata", "read_params"]


class InputError(ValueError):
    """A bench input file is missing, empty, cut, garbled or holds NaN."""


# a field must be whole as C's %e prints it, so one cut in the middle (9.9980, 9.99e-0) fails
_FIELD = re.compile(r"[+-]?\d\.(\d+)e[+-]\d{2,3}\Z", re.IGNORECASE)
_NONFINITE = re.compile(r"[+-]?(nan|inf|infinity)\Z", re.IGNORECASE)


@dataclass(frozen=True)
class Wrdata:
    """One wrdata file: its scale and its vectors (complex for AC files)."""

    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name: str) -> np.ndarray:
        return self.vectors[name]


def _read_text(path: str) -> str:
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    try:
        with open(path, "rb") as fh:
            raw = fh.read()
    except OSError as exc:
        raise InputError(f"{path}: cannot be read ({exc})") from exc
    if not raw.strip():
        raise InputError(f"{path}: empty")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as exc:
        raise InputError(f"{path}: garbled (not ASCII text)") from exc
    if not text.endswith("\n"):
        raise InputError(f"{path}: cut (the last line has no newline)")
    return text


def read_wrdata(path: str, scale: str, vectors, complex_values: bool = False) -> Wrdata:
    """Read a ``wrdata`` file and check it against what the deck must write.

    The deck must set wr_singlescale and wr_vecnames, so the file holds one header of names and
    a complex vector appears as two columns (real, imaginary) under its name twice. In a foreach
    loop the file name must be written ``ac_c{$code}.txt``, because ngspice reads ``$code.txt``
    as one variable. Names are compared without case, and repeated time points keep the last
    sample. Every fault raises InputError, so nothing is ever read as zero.
    """
    vectors = [str(v) for v in vectors]
    text = _read_text(path)
    lines = text.split("\n")[:-1]
    header = lines[0].split()
    per = 2 if complex_values else 1
    expected = [scale] + [v for v in vectors for _ in range(per)]
    if [h.lower() for h in header] != [e.lower() for e in expected]:
        if header and _FIELD.match(header[0]):
            raise InputError(
                f"{path}: no header line of vector names; write it with 'set wr_vecnames'"
            )
        raise InputError(
            f"{path}: header {' '.join(header)!r}, expected {' '.join(expected)!r}"
            " (wrdata with 'set wr_singlescale' and 'set wr_vecnames';"
            " a complex vector is named twice)"
        )
    ncol = len(expected)
    rows = []
    digits = None
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise InputError(f"{path}:{lineno}: blank line inside the data")
        if len(fields) != ncol:
            raise InputError(
                f"{path}:{lineno}: {len(fields)} fields, expected {ncol} (cut or garbled)"
            )
        for fld in fields:
            m = _FIELD.match(fld)
            if m is None:
                if _NONFINITE.match(fld):
                    raise InputError(f"{path}:{lineno}: holds {fld} (NaN or infinity)")
                raise InputError(f"{path}:{lineno}: field {fld!r} is not a number (cut or garbled)")
            nd = len(m.group(1))
            if digits is None:
                digits = nd
            elif nd != digits:
                raise InputError(
                    f"{path}:{lineno}: field {fld!r} has {nd} digits, the file {digits} (cut or garbled)"
                )
        rows.append([float(f) for f in fields])
    if not rows:
        raise InputError(f"{path}: header only, no data")
    if len(rows) < 2:
        raise InputError(f"{path}: one data line only")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds a value out of float range")
    x = data[:, 0]
    dx = np.diff(x)
    if scale.lower() == "frequency":
        if np.any(dx <= 0) or x[0] <= 0:
            raise InputError(f"{path}: frequency scale not positive and increasing")
        keep = np.ones(len(x), dtype=bool)
    else:
        if np.any(dx < 0):
            i = int(np.argmax(dx < 0)) + 2
            raise InputError(f"{path}:{i + 1}: {scale} scale goes backwards")
        keep = np.append(dx > 0, True)  # of equal time points keep the last
        if keep.sum() < 2:
            raise InputError(f"{path}: fewer than two distinct {scale} points")
    out = {}
    for k, name in enumerate(vectors):
        if complex_values:
            col = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
        else:
            col = data[:, 1 + k]
        out[name] = col[keep]
    return Wrdata(path=path, scale_name=header[0], scale=x[keep], vectors=out)


_PARAM = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*\Z")


def read_params(path: str, required) -> dict:
    """Read a ``name = number`` file, written by the deck with ``echo "name = $&vec" > file``.

    Blank lines and lines starting with ``#`` or ``*`` are skipped. Every name in ``required``
    must be there once, and other names are kept as well.
    """
    text = _read_text(path)
    out = {}
    for lineno, line in enumerate(text.split("\n")[:-1], start=1):
        s = line.strip()
        if not s or s[0] in "#*":
            continue
        m = _PARAM.match(line)
        if m is None:
            raise InputError(f"{path}:{lineno}: {line!r} is not 'name = number'")
        name, val = m.group(1), m.group(2)
        try:
            num = float(val)
        except ValueError as exc:
            raise InputError(f"{path}:{lineno}: {val!r} is not a number") from exc
        if not math.isfinite(num):
            raise InputError(f"{path}:{lineno}: {name} is {val} (NaN or infinity)")
        if name in out:
            raise InputError(f"{path}:{lineno}: {name} given twice")
        out[name] = num
    missing = [r for r in required if r not in out]
    if missing:
        raise InputError(f"{path}: missing {', '.join(missing)}")
    return out
