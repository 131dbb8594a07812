"""The waveform file of a divider run: read strictly, then edges and samples.

`wrdata` with wr_singlescale and wr_vecnames writes one header line (time and
the vectors) and one row of numbers a time point.  A file with another
header, a short or unparsable row, a time that does not increase, or an end
before the run's stop time is garbled or truncated: BenchError, never a figure.
"""
import math
from pathlib import Path

import numpy as np

from .spice import BenchError

STOP_TOL = 1e-6         # relative: the last time point may fall this short of the stop


def read(path, vectors, stop: float) -> dict:
    """{'time': array, vector: array} from a wrdata file that reaches `stop`."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"waveform file {path.name} is missing: the run wrote nothing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"waveform file {path.name} is empty")
    want = ["time", *(v.lower() for v in vectors)]
    head = lines[0].lower().split()
    if head != want:
        raise BenchError(f"waveform file {path.name}: header {' '.join(head)!r}, expected {' '.join(want)!r}")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(want):
            raise BenchError(f"waveform file {path.name}, line {n}: {len(words)} columns, expected {len(want)}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise BenchError(f"waveform file {path.name}, line {n}: not numbers: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise BenchError(f"waveform file {path.name}, line {n}: not a finite number")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"waveform file {path.name} holds {len(rows)} time points")
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        n = int(np.argmax(np.diff(t) <= 0)) + 3
        raise BenchError(f"waveform file {path.name}, line {n}: time does not increase")
    if t[-1] < stop * (1 - STOP_TOL):
        raise BenchError(f"waveform file {path.name} ends at {t[-1]:.4e} s, before the stop "
                         f"time {stop:.4e} s: the run stopped early or the file is truncated")
    return {"time": t, **{v.lower(): data[:, i + 1] for i, v in enumerate(vectors)}}


def crossings(t, v, level: float, rising: bool) -> np.ndarray:
    """Times at which v crosses `level` upward (or downward), linear between points."""
    t, v = np.asarray(t), np.asarray(v)
    a, b = v[:-1], v[1:]
    i = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    return t[i] + (level - a[i]) / (b[i] - a[i]) * (t[i + 1] - t[i])


def at(t, v, times) -> np.ndarray:
    """v at the given times, linear between points; a time outside the run is an error."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise BenchError("a sample time lies outside the run")
    return np.interp(times, t, v)
