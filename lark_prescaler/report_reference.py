"""reports/reference.md: our dividers beside the kit's flip-flop divider.

Run as `python -m lark_prescaler.report_reference` after a whole signoff
run made by `make` (lark_prescaler.runrecord names its tree).  Reads the
run's spec/values.csv and report.json and refuses a run that failed.  Areas
of our cells are signoff's figures, the reference's is the kit LEF's SIZE;
transistor counts are the device lines of each schematic (ours:
cells/CELL/CELL.cdl; the reference: the kit's CDL).
A missing run, row or figure is an error, never a blank.
"""
import csv
import re
import sys
import textwrap
from pathlib import Path

from . import runrecord
from .cells import get as get_cell

ROOT = Path(__file__).resolve().parents[1]
RUN = runrecord.RUN
OUT = ROOT / "reports" / "reference.md"
FMAX_OUT = ROOT / "reports" / "fmax.toml"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
REF = "sg13g2_dfrbp_1"

# (label, cell, row prefix)
DIVIDERS = (
    ("lark_tspc_div2", "lark_tspc_div2", "div2"),
    ("lark_tspc_div23, MC = 0 (divide by 2)", "lark_tspc_div23", "div23_mc0"),
    ("lark_tspc_div23, MC = 1 (divide by 3)", "lark_tspc_div23", "div23_mc1"),
    ("lark_pl_div2", "lark_pl_div2", "pldiv2"),
    ("sg13g2_dfrbp_1, Q_N to D (kit reference)", REF, "ref"),
)
POWERUP = {"div2": "div2_powerup", "div23_mc0": "div23_powerup", "div23_mc1": "div23_powerup",
           "pldiv2": "pldiv2_powerup",
           "ref": "ref_powerup"}


class ReportError(RuntimeError):
    pass


def fmax_note(cell: str) -> str | None:
    """The cell module's words beside f_max; none for the kit reference."""
    return None if cell == REF else getattr(get_cell(cell), "FMAX_NOTE", None)


def values(run: Path) -> dict:
    """{(row, corner): value} from the run's spec/values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path} is missing: run `make` (signoff run) first")
    out = {}
    with path.open() as f:
        for rec in csv.DictReader(f):
            try:
                out[(rec["row"], rec["where"])] = float(rec["value"])
            except (KeyError, TypeError, ValueError) as exc:
                raise ReportError(f"{path}: unreadable line {rec}: {exc}") from None
    return out


def get(vals: dict, row: str, corner: str) -> float:
    if (row, corner) not in vals:
        raise ReportError(f"the run has no figure for row {row} at {corner}")
    return vals[(row, corner)]


def pdk_root() -> Path:
    import os
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT_LEF).is_file():
        raise ReportError("PDK_ROOT is unset or holds no ihp-sg13g2 standard-cell LEF")
    return Path(root)


def kit_area(cell: str) -> float:
    text = (pdk_root() / KIT_LEF).read_text()
    m = re.search(rf"MACRO {cell}\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
    if not m:
        raise ReportError(f"the kit LEF has no SIZE for {cell}")
    return float(m.group(1)) * float(m.group(2))


def devices(cdl_text: str, cell: str) -> int:
    m = re.search(rf"^\.SUBCKT {cell}\b.*?^\.ENDS", cdl_text, re.S | re.M | re.I)
    if not m:
        raise ReportError(f"no .SUBCKT {cell} in its schematic")
    return sum(1 for l in m.group(0).splitlines() if re.match(r"^[Mm]\S*\s", l))


def area_and_count(cell: str, report: dict) -> tuple:
    if cell == REF:
        return kit_area(cell), devices((pdk_root() / KIT_CDL).read_text(), cell)
    fig = report.get("figures", {}).get(f"{cell}.area_um2")
    if not fig:
        raise ReportError(f"the run has no figure {cell}.area_um2")
    area = fig["value"] if isinstance(fig, dict) else float(fig)
    return area, devices((ROOT / "cells" / cell / f"{cell}.cdl").read_text(), cell)


def render(vals: dict, report: dict, when: str, where: str) -> str:
    fault = runrecord.unsigned(report)
    if fault:
        raise ReportError(fault)
    L = ["# Reference: our dividers beside the kit's flip-flop divider", "",
         "Written by `python -m lark_prescaler.report_reference` from the run",
         f"`signoff run signoff/lark.toml` of {when} on {where}. Every figure is",
         "that run's, on extracted netlists (the design reference, section 3): f_max by the",
         "divider bench's bracketed bisection, function and power-up against the",
         "Verilog models, E_cyc from the DUT's own supply and its CK input's charge",
         "from the driver, less its load's C V^2.", "",
         "## 1. Per corner", "",
         "| divider | corner | f_max (GHz) | E_cyc at 2 GHz (fJ) | E_cyc at 0.9 f_max (fJ) | function | power-up |",
         "|---|---|---|---|---|---|---|"]
    for label, cell, p in DIVIDERS:
        for c in ("tt", "ss"):
            e2 = f"{get(vals, p + '_ecyc_total_2g', c):.2f}" if c == "tt" else "not run (row at tt only)"
            L.append(f"| {label} | {c} | {get(vals, f'{p}_fmax_{c}', c):.3f} | {e2} | "
                     f"{get(vals, f'{p}_ecyc_total_09_{c}', c):.2f} | "
                     f"{'matches' if get(vals, p + '_function', c) == 1 else 'differs'} | "
                     f"{'all states join' if get(vals, POWERUP[p], c) == 1 else 'a state does not join'} |")
    L += ["", "## 2. Size", "",
          "| divider | area (um2) | transistors | source |", "|---|---|---|---|"]
    seen = set()
    for label, cell, p in DIVIDERS:
        if cell in seen:
            continue
        seen.add(cell)
        area, n = area_and_count(cell, report)
        src = "kit LEF SIZE, kit CDL" if cell == REF else "signoff lvs figure, cells/CELL/CELL.cdl"
        L.append(f"| {cell} | {area:.3f} | {n} | {src} |")
    L += ["", "## 3. Notes", "",
          "1. The reference is one sg13g2_dfrbp_1 with Q_N fed to D and RESET_B",
          "   high after a reset pulse. E_cyc counts each cell's CK input, so the",
          "   reference's inner clock inverters and our cells' CK input charge from",
          "   the driver are counted alike.",
          "2. E_cyc at 2 GHz is run at tt only: the reference does not reach 2 GHz at ss.",
          "3. lark_tspc_div23's f_max in each mode requires its first flip-flop (qb1)",
          "   to divide too, so a switch of MC finds a valid state."]
    notes = [(cell, fmax_note(cell)) for cell in dict.fromkeys(c for _, c, _ in DIVIDERS) if fmax_note(cell)]
    for k, (cell, note) in enumerate(notes, 4):
        L += textwrap.wrap(f"{k}. {cell}: {' '.join(note.split())}", 76, subsequent_indent="   ")
    L.append("")
    return "\n".join(L)


def fmax_table(vals: dict, when: str, where: str) -> str:
    """Each divider's f_max per corner, the divider bench's starting points
    under signoff (its --around-from)."""
    L = ["# Written by `python -m lark_prescaler.report_reference` from the run",
         f"# `signoff run signoff/lark.toml` of {when} on {where}: f_max in GHz.",
         "# The divider bench starts each f_max search around these."]
    for label, cell, p in DIVIDERS:
        mode = re.search(r"MC = ([01])", label)
        L += ["", f"[{cell}{'.mc' + mode.group(1) if mode else ''}]"]
        L += [f"{c} = {get(vals, f'{p}_fmax_{c}', c):.4f}" for c in ("tt", "ss")]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    try:
        report = runrecord.report(RUN)
        record = runrecord.tree(RUN)
        vals, when, where = values(RUN), record["started"], runrecord.describe(record)
        text = render(vals, report, when, where)
        table = fmax_table(vals, when, where)
    except (ReportError, runrecord.RunError) as exc:
        print(f"report_reference: {exc}", file=sys.stderr)
        return 1
    OUT.write_text(text)
    FMAX_OUT.write_text(table)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
