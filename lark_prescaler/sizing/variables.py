"""A candidate sizing from the loop's variables: start widths times the
group factors, snapped to the kit's grid and clipped to the template."""
import copy

from ..sizingfile import W_MIN, SizingError, check_width, w_max

# Widths and the delay length snap to 10 nm, twice the kit's grid: the
# generator centres contacts in a device and gates in a column, so an odd
# multiple of 5 nm puts them off the grid (cont_drw_Offgrid,
# tests/cases/sizing/drc_offgrid.toml; gatpoly_drw_Offgrid, rows 6, 10 and
# 12 of lark_pl_div2's first record, commit 6ea9f6b).
STEP = 0.01


def snap(w: float, step=STEP) -> float:
    return round(round(w / step) * step, 3)


def widths(start: dict, kinds: dict, groups, x) -> dict:
    """{device: width} for factors x, one a group (parameter groups skipped)."""
    out = {}
    for dev, w0 in start.items():
        w = w0
        for g, v in zip(groups, x):
            if dev in g.devices:
                w *= v
        out[dev] = min(max(snap(w), W_MIN), w_max(kinds[dev]))
    return out


def params(groups, x) -> dict:
    """{'delay.l': um, 'delay.depth': count} set by the parameter groups; the
    depth is screened, never searched, so a depth that is not whole is refused."""
    out = {}
    for g, v in zip(groups, x):
        if g.param == "delay.l":
            out[g.param] = snap(v)
        elif g.param == "delay.depth":
            if v != round(v):
                raise SizingError(f"group {g.name}: delay.depth = {v!r} is not a whole number")
            out[g.param] = int(round(v))
    return out


def candidate(sizing: dict, start: dict, kinds: dict, groups, x) -> dict:
    """The sizing dict of candidate x; its widths are checked against the template."""
    if len(x) != len(groups):
        raise SizingError(f"{len(x)} values for {len(groups)} groups")
    for g, v in zip(groups, x):
        if not g.low - 1e-9 <= v <= g.high + 1e-9:
            raise SizingError(f"group {g.name}: {v!r} outside its range {g.low}..{g.high}")
    out = copy.deepcopy(sizing)
    out.pop("groups", None)
    out.pop("start", None)
    w = widths(start, kinds, groups, x)
    out["w"] = {dev: check_width(dev, kinds[dev], v, "candidate") for dev, v in w.items()}
    for key, v in params(groups, x).items():
        table, name = key.split(".")
        out[table][name] = v
    return out


def key(s: dict) -> str:
    """The candidate's sizes as one string: the record's variables column and the replay key."""
    parts = [f"{d}={w:.3f}" for d, w in s["w"].items()]
    if isinstance(s.get("delay"), dict):
        parts += [f"delay.l={s['delay']['l']:.3f}", f"delay.depth={s['delay']['depth']}"]
    return " ".join(parts)


def _value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, float):
        return f"{v:.3f}"
    return str(v)


def write(s: dict, path) -> None:
    """The candidate as a sizing file that sizingfile.load reads back."""
    lines = ["# Candidate of the sizing loop (lark_prescaler.sizing), written by it."]
    tables = []
    for k, v in s.items():
        if isinstance(v, dict):
            tables.append(k)
        else:
            lines.append(f"{k} = {_value(v)}")
    for t in tables:
        lines += ["", f"[{t}]"] + [f"{k} = {_value(v)}" for k, v in s[t].items()]
    path.write_text("\n".join(lines) + "\n")

