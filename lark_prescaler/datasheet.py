"""One-page datasheets, cells/CELL/CELL.md, generated from the Liberty files
and the last whole signoff run (the design reference, section 6).

Run as `python -m lark_prescaler.datasheet` after `make` (which characterises
and signs off).  Every figure names its source: the Liberty file and the
command that wrote it, or the signoff run (its date and commit).  A missing
Liberty, cell, pin or row is an error, never a blank.
"""
import sys
from pathlib import Path

from . import libread as lr, report_reference, runrecord
from .libread import table_at
from .specify import point_for
from .benches.divider_energy import DEFINITION
from .cells import CELLS, get
from .characterise.__main__ import library_of
from .characterise.runner import CharError
from .characterise.toggle import PULSE_SHARE, describe
from .report_reference import DIVIDERS

ROOT = Path(__file__).resolve().parents[1]
RUN = runrecord.RUN
WINDOW = "lark_window"          # the window configuration's run, beside RUN
# rows of the window configuration on the TSPC datasheets: (row, label)
FMIN = {"lark_tspc_div2": (("div2_fmin", "f_min"),),
        "lark_tspc_div23": (("div23_mc0_fmin", "f_min, MC = 0 (divide by 2, 1:1 duty)"),
                            ("div23_mc1_fmin", "f_min, MC = 1 (divide by 3, 1:2 duty)"))}
CORNERS = ("tt", "ss")


class DatasheetError(RuntimeError):
    pass


def libs(library: str = "lark") -> dict:
    out = {}
    for c in CORNERS:
        try:
            out[c] = lr.read(ROOT / "lib" / f"{library}_{c}.lib")
        except lr.LibertyError as exc:
            raise DatasheetError(str(exc)) from None
    return out


def toggle(name: str):
    """The cell's divide-by-2 description, or None for a cell without one."""
    try:
        return describe(name)
    except CharError:
        return None


def run(folder: Path | None = None) -> tuple:
    """({(row, corner): value}, name) of the last whole signoff run (of the
    cells configuration unless `folder` names another); a run that failed, a
    partial one or one whose tree is not recorded is refused."""
    folder = folder or RUN
    try:
        runrecord.report(folder)
        record = runrecord.tree(folder)
        vals = report_reference.values(folder)
    except (runrecord.RunError, report_reference.ReportError) as exc:
        raise DatasheetError(str(exc)) from None
    return vals, f"signoff run of {record['started']}, tree {runrecord.describe(record)}"


def cell_group(lib, name):
    try:
        return lib.one("cell", name)
    except lr.LibertyError as exc:
        raise DatasheetError(str(exc)) from None


def capacitance(pin: lr.Group, direction: str) -> str:
    """The pin's capacitance in fF, or "output" for an output; the
    Liberty's direction must be the cell's."""
    if pin.attrs.get("direction") != direction:
        raise DatasheetError(f"{pin.where()}: direction {pin.attrs.get('direction')}, "
                             f"the cell's port is an {direction}")
    if direction == "output":
        return "output"
    return f"{lr.number(pin, 'capacitance') * 1000:.2f}"


def stopped_clock_rows(name: str, libsd: dict, clock: str = "CK") -> list:
    """Supply current with the clock stopped low and high: the least and
    greatest of the Liberty's leakage states at that level (each state's DC
    operating point, the limit of a long stop)."""
    rows = []
    for level, label in ((f"!{clock}", "low"), (clock, "high")):
        cells = []
        for c in CORNERS:
            lib = libsd[c]
            ua = []
            for g in cell_group(lib, name).find("leakage_power"):
                terms = g.attrs.get("when", "").strip('"').split("&")
                if level in terms:
                    vdd = lr.number(lib.one("operating_conditions"), "voltage")
                    ua.append(lr.number(g, "value") * 1e-9 / vdd * 1e6)
            cells.append(ua)
        if not any(cells):
            continue
        if not all(cells):
            raise DatasheetError(f"{name}: leakage states with {clock} {label} at one corner only")
        text = []
        for u in cells:
            lo, hi = f"{min(u):.3g}", f"{max(u):.3g}"
            text.append(lo if lo == hi else f"{lo} to {hi}")
        rows.append(f"| supply current, {clock} stopped {label} (over the other inputs and states) | "
                    f"{text[0]} | {text[1]} | uA | Liberty leakage_power: each state's DC "
                    "operating point (dcleak) |")
    return rows


def fmin_lines(name: str, window: dict, label: str) -> list:
    """The TSPC cell's f_min at ff_hot, from the window configuration's run."""
    rows = FMIN.get(name, ())
    if not rows:
        return []
    lines = ["", "## Lowest input rate", "",
             "| figure | ff_hot | unit | source |", "|---|---|---|---|"]
    for row, text in rows:
        value = window.get((row, "ff_hot"))
        if value is None:
            raise DatasheetError(f"the window configuration's run lacks row {row} at ff_hot")
        lines.append(f"| {text} | {value:.2f} | MHz | signoff row {row} |")
    lines += ["", f"ff_hot = mos_ff, 1.32 V, 150 C, the leakiest corner; from the window configuration's {label}.",
              "f_min is the inverse of the longest period after whose cycles every dynamic node that a stage "
              "reads keeps its side of vdd/2 over the longer clock phase, stretched."]
    if len(rows) > 1:
        lines.append("Each mode's figure holds while MC stays at its level. Where MC switches, "
                     "the input rate must stay above both.")
    return lines


def pulse_row(name: str, libsd: dict, clock: str) -> str:
    """The least pulse width on a pulse-clocked cell's clock at its sharpest
    characterised edge."""
    ps, at = [], None
    for c in CORNERS:
        ts = [t for t in cell_group(libsd[c], name).one("pin", clock).find("timing")
              if t.attrs.get("timing_type") == "min_pulse_width"]
        if len(ts) != 1:
            raise DatasheetError(f"{name}: {len(ts)} min_pulse_width groups on {clock} at {c}")
        tab = ts[0].one("rise_constraint")
        at = lr.index(tab, 1)[0]
        ps.append(lr.values(tab)[0][0] * 1000)
    return (f"| least {clock} pulse width at which Q reaches its new rail, {at * 1000:.0f} ps edges | {ps[0]:.1f} | "
            f"{ps[1]:.1f} | ps | Liberty min_pulse_width |")



def max_transition(pins, direction: str) -> str:
    """An input's max_transition at tt and ss, once where they agree."""
    if direction != "input":
        return ""
    values = [lr.number(pin, "max_transition") for pin in pins]
    return f"{values[0]:g}" if len(set(values)) == 1 else " / ".join(f"{v:g}" for v in values)


def notes(cell) -> list:
    """Paragraphs under the figures: the cell module's FMAX_NOTE, then its DATASHEET_NOTE."""
    out = []
    for attr in ("FMAX_NOTE", "DATASHEET_NOTE"):
        text = getattr(cell, attr, None)
        if text:
            out += ["", " ".join(text.split())]
    return out


def render(name: str, libsd: dict, vals: dict, run: str, window: tuple = ({}, "")) -> str:
    cell = get(name)
    doc = (cell.__doc__ or "").strip().split("\n\n")
    files = [f"lib/{libsd[c].args[0]}.lib" for c in CORNERS]
    lines = [f"# {name}", "", f"Generated by `python -m lark_prescaler.datasheet` from {files[0]},",
             f"{files[1]} ({libsd['tt'].attrs.get('comment', '').strip()}) and the {run}.", "",
             "## Function", "", " ".join(doc[0].split()), ""]
    if len(doc) > 1:
        lines += [" ".join(doc[1].split()), ""]
    lines += ["## Ports", "",
              "| port | direction | capacitance tt (fF) | capacitance ss (fF) | max transition (ns) |",
              "|---|---|---|---|---|"]
    for p in cell.PORTS:
        if p in ("VDD", "VSS"):
            lines.append(f"| {p} | supply | | | |")
            continue
        direction = dict(I="input", O="output", B="inout")[cell.PININFO[p]]
        pins = [cell_group(libsd[c], name).one("pin", p) for c in CORNERS]
        caps = [capacitance(pin, direction) for pin in pins]
        limit = max_transition(pins, direction)
        lines.append(f"| {p} | {direction} | {caps[0]} | {caps[1]} |" + (f" {limit} |" if limit else " |"))
    area = lr.number(cell_group(libsd["tt"], name), "area")
    lines += ["", "## Figures", "", "| figure | tt | ss | unit | source |", "|---|---|---|---|---|",
              f"| area | {area:.3f} | {area:.3f} | um2 | Liberty (signoff lvs figure) |"]
    for pin in cell_group(libsd["tt"], name).find("pin"):
        for t in pin.find("timing"):
            if t.attrs.get("timing_type") not in ("rising_edge", "combinational", "falling_edge"):
                continue
            for kind in ("cell_rise", "cell_fall"):
                if not t.find(kind):
                    continue
                row = []
                for c in CORNERS:
                    lib = libsd[c]
                    ts = [tt for tt in cell_group(lib, name).one("pin", pin.args[0]).find("timing")
                          if tt.attrs.get("related_pin") == t.attrs.get("related_pin")
                          and tt.attrs.get("timing_type") == t.attrs.get("timing_type")]
                    row.append(max(table_at(tt.one(kind), point_for(tt.one(kind)))
                                   for tt in ts) * 1000)
                at = point_for(t.one(kind))
                edge = "rise" if kind == "cell_rise" else "fall"
                lines.append(f"| delay {t.attrs['related_pin']} -> {pin.args[0]} ({edge}), "
                             f"{at[0] * 1000:.0f} ps edge, {at[1] * 1000:g} fF | {row[0]:.1f} | {row[1]:.1f} | ps | Liberty |")
    desc = toggle(name)
    if desc is not None and desc.pulse:
        lines.append(pulse_row(name, libsd, desc.clock))
    lines += stopped_clock_rows(name, libsd, desc.clock if desc else "CK")
    for label, cname, p in DIVIDERS:
        if cname != name:
            continue
        def v(row, c):
            return vals.get((row, c))
        f = [v(f"{p}_fmax_{c}", c) for c in CORNERS]
        e = [v(f"{p}_ecyc_total_09_{c}", c) for c in CORNERS]
        if None in f or None in e:
            raise DatasheetError(f"the run lacks f_max or E_cyc rows of {label}")
        lines.append(f"| f_max, {label} | {f[0]:.3f} | {f[1]:.3f} | GHz | signoff rows {p}_fmax_* |")
        e2 = v(f"{p}_ecyc_total_2g", "tt")
        if e2 is not None:
            lines.append(f"| E_cyc at 2 GHz, {label} | {e2:.2f} | not run | fJ | signoff row {p}_ecyc_total_2g |")
        lines.append(f"| E_cyc at 0.9 f_max, {label} | {e[0]:.2f} | {e[1]:.2f} | fJ | signoff rows {p}_ecyc_total_09_* |")
    for row, label, unit, scale in (("pgen_pulse_min_tt", "pulse width at P, lark_ppcla load", "ps", 1),
                                    ("ppcla_retention", "retention over 151 us, D opposing", "share of vdd", 1)):
        owner = "lark_pgen" if row.startswith("pgen") else "lark_ppcla"
        if owner == name:
            base = row.rsplit("_", 1)[0] if row.endswith("_tt") else row
            tt = vals.get((base + "_tt" if row.endswith("_tt") else base, "tt"))
            ss = vals.get((base + "_ss" if row.endswith("_tt") else base, "ss"))
            if tt is None or ss is None:
                raise DatasheetError(f"the run lacks row {row}")
            lines.append(f"| {label} | {tt:g} | {ss:g} | {unit} | signoff rows {base}* |")
    lines += ["", "Corners: tt = mos_tt, 1.20 V, 25 C; ss = mos_ss, 1.08 V, 125 C; on extracted netlists."]
    lines += notes(cell)
    lines += fmin_lines(name, *window)
    lines += [""]
    if desc is not None and desc.pulse:
        lines += [f"Each {desc.clock} -> {desc.out} delay is measured with one {desc.clock} pulse of "
                  f"{PULSE_SHARE:g} times the least width at the same edge.", ""]
    if any(cname == name for _, cname, _ in DIVIDERS):
        lines += [DEFINITION, ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    try:
        vals, label = run()
        window = run(RUN.parent / WINDOW)
        by_library = {}
        for name in CELLS:
            library = library_of(name)
            if library not in by_library:
                by_library[library] = libs(library)
            text = render(name, by_library[library], vals, label, window)
            (ROOT / "cells" / name / f"{name}.md").write_text(text)
            print(f"wrote cells/{name}/{name}.md")
    except (DatasheetError, lr.LibertyError, KeyError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
