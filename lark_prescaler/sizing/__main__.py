import argparse
import sys

from .loop import main_loop


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.sizing",
                                 description="sizing loop of one cell (the design reference, section 2)")
    ap.add_argument("cell")
    ap.add_argument("--budget", type=int, help="evaluations, the start included (default: the loop's configuration)")
    ap.add_argument("--at-once", type=int, help="bench runs at once, two ngspice runs each (default: the configuration)")
    ap.add_argument("--final", action="store_true",
                    help="only the final: re-measure the start and the best point on signoff extract netlists")
    ap.add_argument("--report", action="store_true",
                    help="only reports/sizing/CELL.md, from the record and the final's figures")
    a = ap.parse_args(argv)
    if a.report:
        from .final import main_report
        return main_report(a.cell)
    if not a.final:
        rc = main_loop(a.cell, a.budget, a.at_once)
        if rc:
            return rc
    from .final import main_final
    return main_final(a.cell, a.at_once)


if __name__ == "__main__":
    sys.exit(main())
