"""Read and check a cell's sizing file (cells/CELL/sizing.toml).

The sizing file is the one source of device sizes: the CDL writer and the
layout generator both read it through `load`, so a garbled file stops both.
The sizing loop reads its variables from the same file through `load_groups`.
"""
from dataclasses import dataclass
from pathlib import Path

from . import template as tp, tomlfile

L_MIN = 0.13            # sg13_lv devices, Gat.a
W_MIN = 0.15            # Act.a
GRID = 0.005            # kit manufacturing grid
# A gate is drawn centred on its column, so a length of an odd number of grid
# steps puts its edges off the grid: 0.175 um came out 0.17 um in the layout.
L_GRID = 2 * GRID


class SizingError(ValueError):
    pass


def _on_grid(v: float, grid: float = GRID) -> bool:
    return abs(v / grid - round(v / grid)) < 1e-6


def w_max(kind: str) -> float:
    return tp.NMOS_W_MAX if kind == "n" else tp.PMOS_W_MAX


def check_width(dev: str, kind: str, w, where) -> float:
    """w as a float, or SizingError when it is no number, off the grid or past a template limit."""
    if not isinstance(w, (int, float)) or isinstance(w, bool):
        raise SizingError(f"{where}: w.{dev} = {w!r} is not a number")
    if w < W_MIN or w > w_max(kind) + 1e-9 or not _on_grid(w):
        raise SizingError(
            f"{where}: w.{dev} = {w} um outside {W_MIN}..{w_max(kind)} um "
            f"or off the {GRID} um grid")
    return float(w)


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
    if not isinstance(l, (int, float)) or isinstance(l, bool) or l < L_MIN or not _on_grid(l, L_GRID):
        raise SizingError(f"sizing file {path}: l = {l!r} is not a length >= {L_MIN} um on the {L_GRID:g} um grid")
    widths = data.get("w")
    if not isinstance(widths, dict):
        raise SizingError(f"sizing file {path} has no [w] table")
    missing = sorted(set(devices) - set(widths))
    extra = sorted(set(widths) - set(devices))
    if missing or extra:
        raise SizingError(f"sizing file {path}: devices missing {missing}, unknown {extra}")
    out = {}
    for dev, w in widths.items():
        out[dev] = check_width(dev, devices[dev], w, f"sizing file {path}")
    data["l"], data["w"] = float(l), out
    if hasattr(cell, "check_params"):
        try:
            cell.check_params(data)
        except (KeyError, TypeError, ValueError) as exc:
            raise SizingError(f"sizing file {path}: {exc}") from exc
    return data


def check_delay(s: dict, l_max: float, depth_max: int) -> None:
    """The [delay] table of a stacked delay inverter: its length from the
    cell's l to l_max on the gate grid, its depth a whole number to depth_max."""
    d = s.get("delay")
    if not isinstance(d, dict):
        raise KeyError("no [delay] table")
    l, depth = d.get("l"), d.get("depth")
    if not isinstance(l, (int, float)) or isinstance(l, bool) or not s["l"] <= l <= l_max \
            or not _on_grid(l, L_GRID):
        raise ValueError(f"delay.l = {l!r} is not a length from {s['l']} to {l_max} um on the {L_GRID:g} um grid")
    if not isinstance(depth, int) or isinstance(depth, bool) or not 1 <= depth <= depth_max:
        raise ValueError(f"delay.depth = {depth!r} is not a whole number from 1 to {depth_max}")


# the sizing loop's variables

MAX_GROUPS = 4
PARAMS = ("delay.l", "delay.depth")


@dataclass(frozen=True)
class Group:
    """One variable of the sizing loop.

    A width group scales the start widths of its devices by one factor from
    low to high; a device in two groups takes both factors.  A parameter
    group sets a value of the sizing file (delay.l in um, delay.depth a count)
    from low to high, starting from `start`.
    """
    name: str
    devices: tuple
    param: str | None
    low: float
    high: float
    start: float | None = None


def _range(g: dict, where: str) -> tuple:
    r = g.get("range")
    if not (isinstance(r, list) and len(r) == 2
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in r) and 0 < r[0] < r[1]):
        raise SizingError(f"{where}: range = {r!r} is not [low, high] with 0 < low < high")
    return float(r[0]), float(r[1])


def load_groups(path, cell) -> tuple:
    """(sizing, start widths, groups) of the sizing loop, from `path`.

    The start widths are the [start] table where the loop has written its
    final sizing into [w], else [w] itself; a parameter's start is in
    [start.delay] beside them, else in [delay].
    """
    sizing = load(path, cell)
    data = tomlfile.load(path, "sizing file", SizingError)
    where = f"sizing file {path}"
    start, start_delay = data.get("start", data["w"]), sizing.get("delay", {})
    if isinstance(start, dict) and "delay" in start:
        start = dict(start)
        start_delay = start.pop("delay")
        try:
            cell.check_params({**sizing, "delay": start_delay})
        except (AttributeError, KeyError, TypeError, ValueError) as exc:
            raise SizingError(f"{where} [start.delay]: {exc}") from exc
    if not isinstance(start, dict) or set(start) != set(cell.WIDTHS):
        raise SizingError(f"{where}: [start] does not give one width for each device of [w]")
    start = {dev: check_width(dev, cell.WIDTHS[dev], w, f"{where} [start]") for dev, w in start.items()}
    table = data.get("groups")
    if not isinstance(table, dict) or not table:
        raise SizingError(f"{where} has no [groups] table: the sizing loop has no variables")
    groups, widths = [], 0
    for name, g in table.items():
        gw = f"{where}: group {name}"
        if not isinstance(g, dict):
            raise SizingError(f"{gw} is not a table")
        unknown = sorted(set(g) - {"devices", "param", "range"})
        if unknown:
            raise SizingError(f"{gw}: unknown keys {unknown}")
        low, high = _range(g, gw)
        if ("devices" in g) == ("param" in g):
            raise SizingError(f"{gw} needs either devices or param")
        if "devices" in g:
            devs = g["devices"]
            if not isinstance(devs, list) or not devs or any(d not in cell.WIDTHS for d in devs) \
                    or len(set(devs)) != len(devs):
                raise SizingError(f"{gw}: devices {devs!r} are not distinct devices of {cell.NAME}")
            widths += 1
            groups.append(Group(name, tuple(devs), None, low, high))
        else:
            param = g["param"]
            if param not in PARAMS:
                raise SizingError(f"{gw}: param {param!r} is none of {', '.join(PARAMS)}")
            table_name, key = param.split(".")
            if key not in sizing.get(table_name, {}):
                raise SizingError(f"{gw}: {cell.NAME} has no {param}")
            groups.append(Group(name, (), param, low, high, float(start_delay[key])))
    if widths > MAX_GROUPS:
        raise SizingError(f"{where}: {widths} width groups; the sizing loop takes at most {MAX_GROUPS}")
    return sizing, start, tuple(groups)
