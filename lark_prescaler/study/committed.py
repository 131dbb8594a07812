"""Figures of a committed study report, read back from its Markdown tables.

The tests' one-point runs compare against these: a report that lost its row
or holds a garbled number is an error, never a figure.
"""
import math

from ..benches.spice import BenchError


def _cells(line: str) -> list:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def tables(text: str) -> list:
    """[(header cells, [row cells])] of every table, separator rows dropped."""
    out, rows = [], None
    for line in text.splitlines():
        if not line.lstrip().startswith("|"):
            rows = None
            continue
        cells = _cells(line)
        if rows is None:
            rows = []
            out.append((cells, rows))
        elif not all(set(c) <= set("-: ") for c in cells):
            rows.append(cells)
    return out


def figure(text: str, source: str, key, column: str) -> float:
    """The positive number under `column` in the one row whose first cells are `key`."""
    if not isinstance(text, str) or not text.strip():
        raise BenchError(f"{source} is empty or missing")
    key = [str(k) for k in key]
    found = [(head.index(column), r) for head, rows in tables(text) if column in head
             for r in rows if r[:len(key)] == key]
    if len(found) != 1:
        raise BenchError(f"{source}: {len(found)} rows {' | '.join(key)} under a column {column!r}, expected one")
    i, row = found[0]
    if i >= len(row):
        raise BenchError(f"{source}: the row {' | '.join(key)} has no cell under {column!r}")
    try:
        value = float(row[i])
    except ValueError:
        raise BenchError(f"{source}: {row[i]!r} under {column!r} in the row {' | '.join(key)} "
                         "is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{source}: {value!r} under {column!r} in the row {' | '.join(key)} is not positive")
    return value
