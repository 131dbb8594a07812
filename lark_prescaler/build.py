"""Build one cell's views: `python -m lark_prescaler.build CELL`.

Writes build/gds/CELL.gds (never committed) and build/views/CELL/CELL.cdl,
CELL.lef and CELL.v.  `make install-views` copies the latter into cells/CELL/,
where they are committed; signoff's [[rebuilt]] check compares the two, so a
committed view that its sources no longer make fails CI.
"""
import argparse
import sys
from pathlib import Path

from . import cdl, lef, verilog
from .cells import load


def build(name: str, root: Path = Path(".")) -> None:
    cell, _, circuit = load(name, root)
    from .layoutgen import generate       # PDKMaster import is slow; only here
    ly = generate(circuit)
    gds = root / "build" / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    out = root / "build" / "views" / name
    out.mkdir(parents=True, exist_ok=True)
    cdl.write(cell, circuit, out / f"{name}.cdl")
    lef.write(gds, name, out / f"{name}.lef")
    verilog.write(cell, out / f"{name}.v")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell")
    args = ap.parse_args(argv)
    try:
        build(args.cell)
    except (ValueError, KeyError, RuntimeError) as exc:
        print(f"build {args.cell}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
