# lark-prescaler

Full-custom divider cells for IHP SG13G2, for a PLL front end: divide-by-2 and
divide-by-2/3 slices, half TSPC and half pulsed-latch (after "Saving power and
area with multi-bit pulsed latches", master's thesis, Brno University of
Technology, 2022). Each cell is generated from a sizing file, drawn in a 7.56 um
slice template with sg13_lv devices, and ships CDL, LEF, Verilog and (later)
Liberty and a datasheet. The plan is the project's architecture document; the
open items are in `signoff/pending`.

## Set-up, main job, tests

Two commands set up a fresh machine and prove the set-up:

    make setup    # Debian packages the project adds (patch), and .venv from the
                  # image's Python 3.12 with pinned pdkmaster, c4m-flexcell,
                  # c4m-pdk-ihpsg13g2, klayout, klayout-pex, scipy, numpy, pytest
    make test     # template, sizing-file, view, bench and planted-fault tests (pytest)

The main job:

    make          # every cell's views (build/gds, build/views), the extracted
                  # netlists, the Liberty (build/lib), then
                  # signoff run signoff/lark.toml

After a change to a generator or a sizing file, `make install-lib` copies the
rebuilt Liberty into `lib/` and the rebuilt CDL, LEF and Verilog (whose
specify blocks come from `lib/lark_tt.lib`) into `cells/CELL/`; commit them.
`make datasheets` writes `cells/CELL/CELL.md` from the Liberty and the last
whole signoff run; `make reference` writes `reports/reference.md`;
`make studies` runs the studies and second methods into `reports/studies/`. The [[rebuilt]]
entries of `signoff/lark.toml` fail when a committed view differs from the one
its sources make. `.ci/run` runs `make setup`, prints `signoff/pending`, runs
`make` and `make test`, and fails when any of them fails.

## Sign-off

The project needs the machine's sign-off command `signoff` on the PATH (with
KLayout, Magic, Netgen and ngspice, which it calls). `make` runs
`signoff run signoff/lark.toml`. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every failing item stands in `signoff/pending`
with its reason; no release is cut while that list holds a row.

## Cells

| cell | function | ports | state |
|---|---|---|---|
| lark_tspc_div2 | divide-by-2, TSPC flip-flop with its output fed back, output inverter | CK -> Q | drc, lvs, pex, lef, original, abutment, logic, liberty, arcs, f_max, function and power-up rows pass |
| lark_tspc_div23 | divide-by-2 (MC = 0) or 3 (MC = 1), two TSPC flip-flops, mode gate merged into the second's first stage | CK, MC -> Q | drc, lvs, pex, lef, original, abutment, logic, liberty, arcs, f_max, function and power-up rows pass |
| lark_pgen | rising-edge pulse generator: NAND + inverter with a double-stacked delay inverter | CK -> P, PN | drc, lvs, pex, lef, original, abutment, pulse-width rows pass; a bench cell (Liberty: pins, capacitance, area) |
| lark_ppcla | modified PPCLA pulsed latch, transparent while P = 1 | D, P, PN -> Q | drc, lvs, pex, lef, original, abutment, logic, liberty, arcs, retention row pass |

Each cell has a one-page datasheet, `cells/CELL/CELL.md`.  The routed block
(the `routed` check) is not built yet: it stands in `signoff/pending`.

Every other cell of the plan is a `brief:cell:` row in `signoff/pending`.

Figures (signoff run of `make` on this tree, `lvs` figure):

| cell | area (um2) | kit reference |
|---|---|---|
| lark_tspc_div2 | 36.288 (4.80 x 7.56 um) | sg13g2_dfrbp_1 with Q_N to D: 52.618 (13.92 x 3.78 um, kit LEF) |
| lark_tspc_div23 | 72.576 (9.60 x 7.56 um) | |
| lark_pgen | 29.030 (3.84 x 7.56 um) | |
| lark_ppcla | 36.288 (4.80 x 7.56 um) | |

Pulse and latch figures (signoff rows; own studies in `reports/studies/`):

| figure | tt | ss | source |
|---|---|---|---|
| lark_pgen pulse width at P, lark_ppcla load (ps) | 95.3 | 165.0 | signoff rows pgen_pulse_* |
| lark_ppcla minimum pulse width w_min (ps, width at vdd/2) | 52.27 | 79.88 | `make studies`, min_pulse_width.md |
| lark_ppcla storage decay without feedback (us) | | 11.3 | `make studies`, retention_decay.md |

## What is drawn with klayout.db

Devices, contacts, vias and wires are PDKMaster primitives of
c4m-pdk-ihpsg13g2 (sg13g2_lv_nmos, sg13g2_lv_pmos, Cont, Via1, Via2, Activ,
GatPoly, Metal1..Metal3, NWell, pSD), exported through pdkmaster.io.klayout.
No primitive has failed the kit's deck in the template so far, so
`lark_prescaler/fallback.py` is not written yet.

| cell | parts drawn with klayout.db | reason |
|---|---|---|
| lark_tspc_div2, lark_tspc_div23, lark_pgen, lark_ppcla | prBoundary (189/4); pin shapes (Metal1 8/2, Metal3 30/2) and pin labels (8/25, 30/25) | markers, not primitives: c4m-pdk-ihpsg13g2 maps prBoundary to 189/0, while the kit cells and the LEF writer use 189/4; labels go where the kit cells put them |

## Layout of the repository

| path | what |
|---|---|
| `lark_prescaler/template.py` | the slice template's numbers, once |
| `lark_prescaler/layoutgen.py` | device columns, template shapes, pins; GDS through PDKMaster |
| `lark_prescaler/router.py` | grid router for signal nets on Metal1 and Metal2 |
| `lark_prescaler/cells/CELL.py` | a cell's circuit (ports, devices), placement and Verilog function |
| `lark_prescaler/sizingfile.py` | reads and checks `cells/CELL/sizing.toml` |
| `lark_prescaler/cdl.py`, `lef.py`, `verilog.py` | CDL from circuit and sizing; LEF from the GDS; Verilog from the function |
| `lark_prescaler/templatecheck.py` | checks a generated GDS against the template |
| `lark_prescaler/benches/` | ngspice runs, pass/fail/error results, pin wrapper, bracketed bisection; the divider bench (f_max, function, power-up, E_cyc) |
| `lark_prescaler/characterise/` | Liberty from ngspice runs on the extracted netlists (`make characterise`) |
| `lark_prescaler/libread.py`, `specify.py`, `datasheet.py`, `report_reference.py` | Liberty reader; Verilog specify blocks, datasheets and the reference report from the Liberty and the signoff run |
| `lark_prescaler/budget.py` | dry count of CI's ngspice runs against doc/ci-budget.md |
| `lib/` | committed Liberty, lark_tt.lib and lark_ss.lib (generated) |
| `lark_prescaler/study/` | studies and second methods: minimum pulse width, retention decay and its hand check, divider f_max and E_cyc checks (`make studies`) |
| `benches/` | ngspice decks that signoff runs as [[bench]] (pulse width, retention) |
| `cells/CELL/` | sizing.toml and the committed CDL, LEF and Verilog |
| `lef/lark_site.lef` | SITE lark_dsite, 0.48 x 7.56 um |
| `signoff/` | lark.toml, lark.limits.toml, pending |
| `tests/` | pytest; `faults/` holds the planted faults |
| `doc/` | review.md (review table), design_review.rst (second review), ci-budget.md |

GDS, extraction output and waveforms are built under `build/` and never committed.
