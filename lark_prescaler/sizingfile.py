"""Read and check a cell's sizing file (cells/CELL/sizing.toml).

The sizing file is the one source of device sizes: the CDL writer and the
layout generator both read it through `load`, so a garbled file stops both.
"""
import tomllib
from pathlib import Path

from . import template as tp

L_MIN = 0.13            # sg13_lv devices, Gat.a
W_MIN = 0.15            # Act.a
GRID = 0.005            # kit manufacturing grid


class SizingError(ValueError):
    pass


def _on_grid(v: float) -> bool:
    return abs(v / GRID - round(v / GRID)) < 1e-6


def load(path, cell: str, devices: dict) -> dict:
    """Return {'l': float, 'w': {device: float}} for `cell`.

    `devices` maps device name -> 'n' or 'p' (from the cell's circuit); every
    device needs a width, and no other name may appear.
    """
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise SizingError(f"sizing file {path} is not valid TOML: {exc}") from exc
    if data.get("cell") != cell:
        raise SizingError(f"sizing file {path} names cell {data.get('cell')!r}, not {cell!r}")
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
    for name, w in widths.items():
        w_max = tp.NMOS_W_MAX if devices[name] == "n" else tp.PMOS_W_MAX
        if not isinstance(w, (int, float)) or isinstance(w, bool):
            raise SizingError(f"sizing file {path}: w.{name} = {w!r} is not a number")
        if w < W_MIN or w > w_max + 1e-9 or not _on_grid(w):
            raise SizingError(
                f"sizing file {path}: w.{name} = {w} um outside {W_MIN}..{w_max} um "
                f"or off the {GRID} um grid")
        out[name] = float(w)
    return {"l": float(l), "w": out}
