"""lark_block's GDS from its routed DEF: the kit's standard cells and the
slices of build/gds in place of their LEF abstracts."""
import argparse
import sys
from pathlib import Path

import klayout.db as kdb


def merge(def_path, lefs, gds_files, layer_map, out, top="lark_block"):
    for path in [def_path, layer_map, *lefs, *gds_files]:
        if not Path(path).is_file():
            raise SystemExit(f"merge: {path} is missing")
    opts = kdb.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.map_file = str(layer_map)
    cfg.lef_files = [str(Path(p).resolve()) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.macro_layout_files = [str(Path(p).resolve()) for p in gds_files]
    cfg.produce_labels = True
    layout = kdb.Layout()
    layout.read(str(def_path), opts)
    block = layout.cell(top)
    if block is None:
        raise SystemExit(f"merge: {def_path} has no design {top}")
    # every instance's cell from a GDS, none from a LEF abstract
    abstract = kdb.Region(block.begin_shapes_rec(layout.layer(8, 4)))
    for n in (10, 30):
        abstract += kdb.Region(block.begin_shapes_rec(layout.layer(n, 4)))
    if not abstract.is_empty():
        raise SystemExit(f"merge: {abstract.count()} LEF obstruction shapes: a cell has no GDS")
    for cell in list(layout.top_cells()):
        if cell.cell_index() != block.cell_index():
            layout.delete_cell_rec(cell.cell_index())
    layout.write(str(out))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="flow/block/merge.py")
    ap.add_argument("def_path")
    ap.add_argument("out")
    ap.add_argument("--lef", action="append", default=[])
    ap.add_argument("--gds", action="append", default=[])
    ap.add_argument("--map", required=True)
    args = ap.parse_args(argv)
    merge(args.def_path, args.lef, args.gds, args.map, args.out)


if __name__ == "__main__":
    sys.exit(main())
