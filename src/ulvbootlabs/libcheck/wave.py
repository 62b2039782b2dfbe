"""Waveform arithmetic of the bench: ngspice `wrdata` tables read into numpy, linear-interpolated threshold
crossings, trapezoid integrals and time-weighted means. Nothing here knows a cell or a Liberty."""
from __future__ import annotations

from pathlib import Path

import numpy as np


def read(path: Path) -> dict[str, np.ndarray]:
    """A `wrdata` file written with wr_singlescale and wr_vecnames: {column name (lower case): values}."""
    lines = path.read_text().splitlines()
    names = [n.lower() for n in lines[0].split()]
    data = np.loadtxt(lines[1:], dtype=float, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Every time v crosses level in the given direction, linearly interpolated between samples."""
    a, b = (v[:-1], v[1:]) if rising else (-v[:-1], -v[1:])
    lv = level if rising else -level
    idx = np.nonzero((a < lv) & (b >= lv))[0]
    ta, tb, va, vb = t[idx], t[idx + 1], a[idx], b[idx]
    return ta + (lv - va) * (tb - ta) / (vb - va)


def edge(t: np.ndarray, v: np.ndarray, t0: float, t1: float, vdd: float, rising: bool) -> dict[str, float] | None:
    """The output edge in [t0, t1]: {"start": 10 % crossing (90 % for a fall), "t50", "end": 90 % crossing (10 %
    for a fall)}, levels as fractions of vdd. The edge ends at its first end-level crossing; its 50 % and start
    crossings are the last ones before that, so a glitch before the edge does not count. None if the window holds
    no complete edge."""
    begin, finish = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m]
    ends = crossings(tt, vv, finish, rising)
    if not len(ends):
        return None
    end = ends[0]
    c50 = crossings(tt, vv, 0.5 * vdd, rising)
    starts = crossings(tt, vv, begin, rising)
    c50, starts = c50[c50 <= end], starts[starts <= end]
    if not len(c50) or not len(starts):
        return None
    return {"start": float(starts[-1]), "t50": float(c50[-1]), "end": float(end)}


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1], with y linearly interpolated at the ends."""
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time-weighted mean of y over [t0, t1]."""
    return integral(t, y, t0, t1) / (t1 - t0)


def level(t: np.ndarray, y: np.ndarray, at: float) -> float:
    return float(np.interp(at, t, y))
