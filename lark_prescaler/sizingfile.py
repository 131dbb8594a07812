"""Read and check a cell's sizing file (cells/CELL/sizing.toml).

The sizing file is the one source of device sizes: the CDL writer and the
layout generator both read it through `load`, so a garbled file stops both.
"""
from pathlib import Path

from . import template as tp, tomlfile

L_MIN = 0.13            # sg13_lv devices, Gat.a
W_MIN = 0.15            # Act.a
GRID = 0.005            # kit manufacturing grid


class SizingError(ValueError):
    pass


def _on_grid(v: float) -> bool:
    return abs(v / GRID - round(v / GRID)) < 1e-6


def load(path, cell) -> dict:
    """Return the checked sizing of cell module `cell`: {'cell', 'l', 'w', ...}.

    `cell.WIDTHS` maps each sized device name to 'n' or 'p'; every one needs a
    width, and no other name may appear.  A cell with more parameters checks
    them in its own `check_params(data)`, which raises SizingError.
    """
    devices = cell.WIDTHS
    name = cell.NAME
    path = Path(path)
    data = tomlfile.load(path, "sizing file", SizingError)
    if data.get("cell") != name:
        raise SizingError(f"sizing file {path} names cell {data.get('cell')!r}, not {name!r}")
    l = data.get("l")
    if not isinstance(l, (int, float)) or l < L_MIN or not _on_grid(l):
        raise SizingError(f"sizing file {path}: l = {l!r} is not a length >= {L_MIN} um on the {GRID} um grid")
    widths = data.get("w")
    if not isinstance(widths, dict):
        raise SizingError(f"sizing file {path} has no [w] table")
    missing = sorted(set(devices) - set(widths))
    extra = sorted(set(widths) - set(devices))
    if missing or extra:
        raise SizingError(f"sizing file {path}: devices missing {missing}, unknown {extra}")
    out = {}
    for dev, w in widths.items():
        w_max = tp.NMOS_W_MAX if devices[dev] == "n" else tp.PMOS_W_MAX
        if not isinstance(w, (int, float)) or isinstance(w, bool):
            raise SizingError(f"sizing file {path}: w.{dev} = {w!r} is not a number")
        if w < W_MIN or w > w_max + 1e-9 or not _on_grid(w):
            raise SizingError(
                f"sizing file {path}: w.{dev} = {w} um outside {W_MIN}..{w_max} um "
                f"or off the {GRID} um grid")
        out[dev] = float(w)
    data["l"], data["w"] = float(l), out
    if hasattr(cell, "check_params"):
        try:
            cell.check_params(data)
        except (KeyError, TypeError, ValueError) as exc:
            raise SizingError(f"sizing file {path}: {exc}") from exc
    return data
