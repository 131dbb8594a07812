"""Liberty characterisation of the central cells from ngspice runs on their
extracted netlists (the design reference, section 6; issue "Liberty and Verilog timing
for the central cells").

    python -m lark_prescaler.characterise [--corner tt|ss] [--cells ...] [--jobs N]
                                          [--check-interp]

writes lib/lark_tt.lib and lib/lark_ss.lib, and the pulse-clocked cores' own
lib/lark_cores_tt.lib and lib/lark_cores_ss.lib.  Modules, one job each:

| module | job |
|---|---|
| grid | index grids, templates, table look-up (refused outside the grid) |
| decks | table decks (many edges, alterparam/reset) and probe decks |
| measure | delay, slew, energy, capacitance and leakage from a table deck |
| dcleak | static leakage of the TSPC cells: each state's DC operating point |
| search | constraint searches bracketed from the neighbouring grid point |
| probes | constraint probes of several searches in one ngspice run a round |
| tables | points, clock trains and search settings every cell shares |
| runner | run folders, the run count and times, the worker limit |
| common | a cell's context, its power-up state, its area |
| toggle | divide-by-2 cells from their cell module's description |
| tspc_div23, ppcla, pgen | what each of these cells runs and what its Liberty holds |
| liberty | the library writer |
| interp | the mid-point check of linear interpolation |
"""
