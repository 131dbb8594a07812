# lark-prescaler

Full-custom divider cells for IHP SG13G2, for a PLL front end: divide-by-2 and
divide-by-2/3 slices, half TSPC and half pulsed-latch (after "Saving power and
area with multi-bit pulsed latches", master's thesis, Brno University of
Technology, 2022). Each cell is generated from a sizing file, drawn in a 7.56 um
slice template with sg13_lv devices, and ships CDL, LEF, Verilog, Liberty and a
datasheet. The project's design reference (doc/design.md) says what is built and
what is decided. The open items are in `signoff/pending`.

## Prerequisites

| what | where it comes from |
|---|---|
| root | `make setup` installs Debian's `patch` with apt-get when it is missing |
| Python 3.12 | the machine image's, found with `pyenv prefix 3.12.1` (klayout-pex needs 3.12); `make setup PY312=/path/to/python3.12` names another |
| PDK_ROOT | set in the environment, naming the folder that holds the kit `ihp-sg13g2` (its ngspice models, standard-cell CDL, LEF, Liberty and GDS) |
| FLOW_HOME | set in the environment, naming OpenROAD-flow-scripts' `flow` folder, whose platforms/ihp-sg13g2 gives the routed block its OpenRCX rules |
| tools on the PATH | `signoff`, ngspice, Magic, Netgen and KLayout (which signoff calls), Icarus Verilog (`iverilog`, `vvp`), OpenROAD (`openroad`), OpenSTA (`sta`), Yosys and make; `.ci/run` stops when one is missing |

## Commands

| command | what it does | time | run |
|---|---|---|---|
| `make setup` | `patch` if missing, and `.venv` with the packages of pyproject.toml | 51 s | A |
| `make` | every cell's views (build/gds, build/views), the extracted netlists (build/extracted), the Liberty (build/lib), the routed block (build/block), then `signoff run signoff/lark.toml` and `signoff run signoff/lark_window.toml` | 997 s | A |
| `make test` after `make` | the tests (1,318), in five pytest groups at once | 157 s | A |
| `make test` on a fresh clone after `make setup` | builds what the tests read (views, extracted netlists of the cells and of the kit cells sg13g2_dfrbp_1, sg13g2_inv_2 and sg13g2_inv_1, the characteriser's records), then the tests | 576 s with `JOBS=2` | B |
| `.ci/run` | `make setup`, prints `signoff/pending`, `make`, `make test`; fails when any of them fails | 1207 s, and 2811 s on 2 cores | A, C |

Runs named in the table:

- A: `.ci/run` on a fresh clone of 7747a7b with an empty HOME, 8 cores,
  2026-12-21 17:18 UTC, with no other job on the machine. It took 6,479
  core-seconds (CI budget, section 1).
- B: a fresh clone of 13ba56f on 8 cores shared with five other jobs,
  2026-12-20: `make setup` 58 s, then `make test JOBS=2` 576 s, of which the
  characteriser took 454 s on 2 jobs and pytest 80 s (312 tests passed).
- C: `.ci/run` as in A, held to two cores by `taskset -c 0,1`, 2026-12-21 17:39
  UTC, 5,418 core-seconds.

`make test` builds by file: what `make` has built is up to date, so after `make`
it only runs the tests. `JOBS=N` sets the characteriser's ngspice runs at once
(the default is one a core). `make test-sizing`, `make test-layout`, `make test-pins`,
`make test-window` and `make test-rest` run one of the test groups.

Per-cell targets:

| target | what it does |
|---|---|
| `make cell-CELL` | one cell's views in build/gds and build/views/CELL; CELL is lark_tspc_div2, lark_tspc_div23, lark_pgen, lark_ppcla, lark_pl_div2_core or lark_pl_div2 |
| `make view-CELL` | the same, then copies the CDL, LEF and Verilog to cells/CELL/ |
| `make extract` | every cell's views, then `signoff extract` of the cells and of the kit cells |
| `make characterise` | the Liberty at tt and ss in build/lib: the row cells' lark_CORNER.lib and the cores' lark_cores_CORNER.lib |
| `make block` | the routed block lark_block in build/block (flow/block), which `make` builds before the signoff run |

These commands rewrite committed files, to be committed after a change that
moves them:

| command | rewrites |
|---|---|
| `make install-views` | cells/CELL/CELL.cdl, .lef and .v of every cell |
| `make install-lib` | lib/lark_tt.lib, lib/lark_ss.lib and the cores' lib/lark_cores_tt.lib, lib/lark_cores_ss.lib, then the views (the Verilog's specify blocks come from the libraries at tt) |
| `make datasheets` | cells/CELL/CELL.md, from lib/ and the last whole signoff run |
| `make reference` | reports/reference.md and reports/fmax.toml (the f_max that the divider benches' searches start around under signoff), from the last whole signoff run |
| `make block-report` | reports/block.md, from the last `make block` on a clean tree and the signoff run that judged its GDS |
| `make studies` | reports/studies/*.md and *.svg |
| `make signoff-window` | build/signoff/lark_window/, the window configuration's run and its tree.json, which `make datasheets` reads for f_min |
| `make sizing CELL=NAME` | cells/NAME/sizing.toml (the final sizes, where the final beats the start at both corners), reports/sizing/NAME.csv, NAME.final.json and NAME.md; it resumes from the CSV, and `BUDGET=N` sets the evaluations |

The [[rebuilt]] entries of `signoff/lark.toml` fail when a committed view
differs from the one its sources make.

## Sign-off

`make` ends with `signoff run signoff/lark.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands in
`signoff/pending` with its reason, and no release is cut while that list holds a
row.

The run's results land in build/signoff/lark/, which each run empties first:

| file | what it holds |
|---|---|
| report.json | `verdict` (PASS, OPEN, PARTIAL, FAIL or ERROR); `checks`, one a check (drc, lvs, spec, faults and so on), each with its `status`, `seconds`, `notes` and `items` (each with `name`, `status`, `text` and, where it is open, its `pending` reason); `figures`, such as `lark_tspc_div2.area_um2` and `spec.div2_fmax_tt` |
| spec/table.md, spec/values.csv | every spec row with its limit, worst value, corner and status |
| CHECK/ | each tool's script, command line and log |
| tree.json | the commit and any uncommitted changes at the start of the run, and the hash of report.json; written by `make signoff` (`lark_prescaler.runrecord`), and read by `make datasheets` and `make reference`, which refuse a run without it or with a FAIL, ERROR or PARTIAL verdict |

`signoff run signoff/lark.toml --only GROUP` runs a part while working, and
`-v` prints the passed items too.

`make` then runs the window configuration, `signoff/lark_window.toml`, whose
results land in build/signoff/lark_window/ in the same form. It holds the
window corners of the design reference, section 4, the TSPC cells' f_min rows
at ff_hot, lark_pl_div2's pulse-margin rows and their planted fault, the
capture row of lark_pgen with lark_ppcla, and the edges rows of lark_pl_div2
and lark_tspc_div2 (slow CK ramps, a chain of three, the divider bench's
probe on mismatch samples). lark_tspc_div2's row at 0.5 ns is a stretch
row, since its Liberty allows 0.4 ns on CK, and it misses at ff_hot.

## Cells

| cell | function | ports | state |
|---|---|---|---|
| lark_tspc_div2 | divide-by-2, TSPC flip-flop with its output fed back, output inverter | CK -> Q | drc, lvs, pex, lef, original, abutment, logic, liberty, arcs, f_max, function and power-up rows pass; in the window configuration it divides with CK ramps up to its Liberty's 0.4 ns at every corner |
| lark_tspc_div23 | divide-by-2 (MC = 0) or 3 (MC = 1), two TSPC flip-flops, mode gate merged into the second's first stage | CK, MC -> Q | drc, lvs, pex, lef, original, abutment, logic, liberty, arcs, f_max, function and power-up rows pass |
| lark_pgen | rising-edge pulse generator: NAND + inverter with a double-stacked delay inverter, and an inverter on P for PN | CK -> P, PN | drc, lvs, pex, lef, original, abutment, liberty and the pulse-width, PN, pgen_arcs and capture rows pass, the capture row at every corner of both configurations; logic and arcs stand open in `signoff/pending` ('tool:': signoff cannot see a pulse that ends within one CK edge), the pgen_arcs row standing in |
| lark_ppcla | modified PPCLA pulsed latch, transparent while P = 1. Its P -> Q, setup and hold take PN as P's exact complement. With lark_pgen's PN, one inverter delay behind P, P -> Q rising is later, as its datasheet gives | D, P, PN -> Q | drc, lvs, pex, lef, original, abutment, logic, liberty, arcs, retention row pass |
| lark_pl_div2 | pulsed-latch divide-by-2: a two-inverter clock buffer, a local pulse generator (lark_pgen's circuit, its own sizing file) and lark_pl_div2_core as a sub-cell | CK -> Q | drc, lvs, pex, lef, original, abutment, logic, liberty, arcs, f_max, function and power-up rows pass; in the window configuration both pulse margins pass at every corner and sample, and it divides with CK ramps of 0.1, 0.2 and 0.5 ns, in a chain of three, and on 30 mismatch samples at tt and at ss_cold |
| lark_pl_div2_core | one modified PPCLA latch with D = !Q from qy through two inverters; a cell of the window configuration, not of `signoff/lark.toml` | P, PN -> Q | drc, lvs, pex and lef pass in the window configuration; its Liberty (lib/lark_cores_*.lib) is read by no configuration (`signoff/pending`) |

Each cell has a one-page datasheet, `cells/CELL/CELL.md`. The routed block
lark_block places and routes every cell with kit glue (`make block`,
reports/block.md). Every other cell of the design reference stands in
`signoff/pending` (`brief:cell:` rows).

Figures of the signoff run of `make` on 7747a7b (2026-12-21 17:25 UTC), `lvs` figure:

| cell | area (um2) | kit reference |
|---|---|---|
| lark_tspc_div2 | 36.288 (4.80 x 7.56 um) | sg13g2_dfrbp_1 with Q_N to D: 52.618 (13.92 x 3.78 um, kit LEF) |
| lark_tspc_div23 | 79.834 (10.56 x 7.56 um) | |
| lark_pgen | 29.030 (3.84 x 7.56 um) | |
| lark_ppcla | 36.288 (4.80 x 7.56 um) | |
| lark_pl_div2 | 101.606 (13.44 x 7.56 um) | sg13g2_dfrbp_1 with Q_N to D: 52.618 |
| lark_pl_div2_core | 50.803 (6.72 x 7.56 um), window configuration | |

Divider figures of the same run, beside the kit flip-flop divider, are in
reports/reference.md and on each datasheet.

Pulse and latch figures:

| figure | tt | ss | source |
|---|---|---|---|
| lark_pgen pulse width at P, lark_ppcla load (ps) | 154.1 | 268.1 | signoff rows pgen_pulse_*, the run of aaa5371 |
| lark_ppcla minimum pulse width w_min (ps, width at vdd/2), PN from lark_pgen's complement inverter | 49.80 | 81.52 | `make studies`, reports/studies/min_pulse_width.md (run on d6f7225) |
| lark_ppcla storage decay without feedback (us) | | 11.3 | `make studies`, reports/studies/retention_decay.md |

f_min of the TSPC dividers at ff_hot and its 80-cycle check are in
reports/studies/fmin_check.md, and lark_pl_div2's pulse window at every corner
of the window configuration in reports/studies/pulse_window.md (`make studies`).

## What is drawn with klayout.db

Devices, contacts, vias and wires are PDKMaster primitives of
c4m-pdk-ihpsg13g2 (sg13g2_lv_nmos, sg13g2_lv_pmos, Cont, Via1, Via2, Activ,
GatPoly, Metal1..Metal3, NWell, pSD), exported through pdkmaster.io.klayout.
No primitive has failed the kit's deck in the template so far, so
`lark_prescaler/fallback.py` is not written yet.

| cell | parts drawn with klayout.db | reason |
|---|---|---|
| lark_tspc_div2, lark_tspc_div23, lark_pgen, lark_ppcla, lark_pl_div2, lark_pl_div2_core | prBoundary (189/4); pin shapes (Metal1 8/2, Metal3 30/2) and pin labels (8/25, 30/25); lark_pl_div2's instance of its core | markers, not primitives: c4m-pdk-ihpsg13g2 maps prBoundary to 189/0, while the kit cells and the LEF writer use 189/4; labels go where the kit cells put them. The core is a GDS cell generated on its own, copied into the divider's layout after export and placed there |

## Dependencies

The packages of pyproject.toml, pinned, installed into .venv by `make setup`:

| package | what it is for |
|---|---|
| pdkmaster 0.12.1 | circuits and primitive layouts (MOSFETs, contacts, vias, wires), and the GDS export through pdkmaster.io.klayout |
| c4m-pdk-ihpsg13g2 0.1.3 | PDKMaster's technology of IHP SG13G2: layers, rules and device primitives |
| c4m-flexcell 0.4.7 | a dependency of c4m-pdk-ihpsg13g2; its canvas is not used (the design reference, section 1) |
| klayout 0.30.12 | klayout.db: GDS reading and writing, markers and pin shapes, the template check, the LEF writer's geometry |
| klayout-pex 0.6.12 | 2.5D extraction inside the sizing loop (`kpex --2.5D`); it sets the Python to 3.12 |
| scipy 1.18.1 | the sizing loop's optimiser (Nelder-Mead) |
| numpy 2.5.5 | waveforms and integrals of the benches and studies |
| matplotlib 3.11.2 | the studies' plots (reports/studies/*.svg); klayout-pex brings it too |
| pytest 9.2.0 | the tests (`.[test]`) |

The Liberty files are read by the project's own `lark_prescaler.libread`, not
by a kept package. liberty-parser 0.0.29 was tried on lib/lark_tt.lib and
lib/lark_ss.lib: it reads both whole, statetable and constraint tables
included, but it accepts a group with a missing `;`, does not check a table's
shape against its index, turns a garbled number into a bare ValueError with no
place, and brings sympy, mpmath and lark with it. The shape and place checks
would still be the project's, so libread stays.

## Layout of the repository

| path | what |
|---|---|
| `lark_prescaler/template.py` | the slice template's numbers, once |
| `lark_prescaler/layoutgen.py` | device columns, template shapes, pins, sub-cell instances; GDS through PDKMaster |
| `lark_prescaler/router.py` | grid router for signal nets on Metal1 and Metal2 |
| `lark_prescaler/cells/CELL.py` | a cell's circuit (ports, devices), placement and Verilog function |
| `lark_prescaler/sizingfile.py` | reads and checks `cells/CELL/sizing.toml` |
| `lark_prescaler/cdl.py`, `lef.py`, `verilog.py` | CDL from circuit and sizing; LEF from the GDS; Verilog from the function |
| `lark_prescaler/templatecheck.py` | checks a generated GDS against the template |
| `lark_prescaler/block.py`, `flow/block/` | the routed block: netlist and constraints from the cell list, its checks and report; OpenROAD, KLayout and OpenSTA scripts |
| `lark_prescaler/pinaccess.py` | OpenROAD's pin access on every cell's LEF (`python -m lark_prescaler.pinaccess`, and a test) |
| `lark_prescaler/benches/` | ngspice runs, pass/fail/error results, pin wrapper, bracketed bisection; the divider bench (f_max, function, power-up, E_cyc); the f_min bench (`fmin`, which asks `readers` which stages read a net) and the pulsed-latch margin bench (`margin`, its cells in `pulsed_cells`) of the window configuration |
| `lark_prescaler/characterise/` | Liberty from ngspice runs on the extracted netlists (`make characterise`) |
| `lark_prescaler/libread.py`, `specify.py`, `datasheet.py`, `report_reference.py` | Liberty reader; Verilog specify blocks, datasheets and the reference report from the Liberty and the signoff run |
| `lark_prescaler/runrecord.py` | records the tree of each `make signoff` run (build/signoff/lark/tree.json), which the datasheets and the reference report name |
| `lark_prescaler/sizing/` | the sizing loop: grouped factors and the delay length and depth from the sizing file, one evaluation (generate, signoff drc and lvs, klayout-pex, the divider bench at tt and ss, and a pulsed-latch divider's margin benches), the depth screened, Nelder-Mead, the record and the final re-measure (`make sizing CELL=NAME`) |
| `lark_prescaler/budget.py` | dry count of CI's ngspice runs against doc/ci-budget.md |
| `lark_prescaler/study/` | studies and second methods: minimum pulse width with its waveform look, retention decay and its hand check, divider f_max and E_cyc checks, the f_max second simulation, the f_min check and the pulse window (`make studies`) |
| `lib/` | committed Liberty (generated): lark_tt.lib and lark_ss.lib of the row cells, lark_cores_tt.lib and lark_cores_ss.lib of the pulse-clocked cores |
| `benches/` | ngspice decks that signoff runs as [[bench]] (pulse width, retention) |
| `cells/CELL/` | sizing.toml, the committed CDL, LEF and Verilog, and the datasheet |
| `lef/lark_site.lef` | SITE lark_dsite, 0.48 x 7.56 um |
| `signoff/` | lark.toml, lark.limits.toml, lark_window.toml, lark_window.limits.toml, pending |
| `reports/` | reports/reference.md and the studies' reports, each naming its run |
| `tests/` | pytest; `cases/` holds the own inputs, `faults/` the planted faults |
| `doc/` | design.md (the design reference), design_review.rst (the review table), ci-budget.md (the CI budget) |

GDS, extraction output and waveforms are built under `build/` and never committed.
