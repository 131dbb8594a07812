# CI budget

Budget (the design reference, section 10): `.ci/run` ends within 60 minutes on 8 cores
and is planned to finish on 2.  Each step below was timed by `.ci/run`'s own
step timer on a fresh clone of main with an empty HOME.

## 1. Steps, counted and timed

| step | what runs | count | 8 cores (s) | 2 cores (s) | line (s) |
|---|---|---|---|---|---|
| `make setup` | venv from Python 3.12; pip installs the 7 pinned packages and pytest with their dependencies | 1 install | 44 | 53 | 300 |
| `make` views and extract | 4 cell generators (PDKMaster, router, GDS, CDL, LEF, Verilog); `signoff extract` of 4 cells and 2 kit cells | 4 cells | 20 | not timed | 120 |
| `make` characterise | lark_prescaler.characterise: 4 cells at tt and ss into build/lib (587 ngspice runs on 2026-12-19: lark_tspc_div2 33 + 33, lark_tspc_div23 176 + 175, lark_pgen 1 + 1, lark_ppcla 77 + 91) | 1 run | 121 | 238 | 900 |
| `make` block | `make block`: the netlist, OpenROAD (floorplan, power grid, placement, filler, routing with at most 64 detailed-route iterations, OpenRCX), the KLayout merge, OpenSTA | 1 run, 12 cells | 19 | not timed | 120 |
| `make` signoff run | drc 4 cells; abutment 1 array; lvs + pex 4 cells; routed 1 block; lef 12 items; original 4; rebuilt 12 views; logic 2 items; spec: 33 rows from 9 benches at 2 corners; faults 6 (a patched copy each) | 1 run; ngspice runs in section 2 | 241 | not timed | 2400 |
| `make test` | pytest: template, sizing, views, benches, divider bench, faults, budget, reference report (7 generator builds in temporary copies, Icarus runs, 3 short ngspice runs) | 230 tests | 49 | not timed | 300 |
| total |  |  | 354 | not timed | 3240 |

The block row was timed with `make block` on 3104057 (2026-12-20 05:40 UTC),
on 8 cores shared with two other sessions' jobs: 18.5 s with OpenROAD on 3
threads (the default) and 18.3 s on 2 (`BLOCK_THREADS=2`), of which OpenROAD
took about 17 s.  The total time above is of the run of d69ff79, before the
block; its line includes the block's.  In the whole `make JOBS=3` on 5deeaec
(2026-12-20 05:43 UTC, 13 min 26 s on 8 cores under a load of up to 19 from
other sessions) the block took 21 s and signoff's routed check 74 s.

The characterise row was timed on this machine with `make characterise`
(121 s with the extraction before it; the characteriser's own wall time 96 s
on 8 jobs) and, for 2 cores, by the characteriser run with `--jobs 2` (238 s
on 2026-12-19); the other 8-core times are from the run of 2026-12-19 21:29
UTC (commit d69ff79),
after the divider benches landed; another session's helper ran ngspice on the
same machine during it, so they are high rather than low.  The 2-core column
was last taken before the divider benches (lark_tspc_div2, lark_pgen and
lark_ppcla: setup 53 s, `make` 119 s, tests 30 s, total 202 s); it is retimed
when the characteriser lands.  A planning figure for 2 cores: the divider
benches are 22 CPU-minutes of the signoff run at 8 cores, so about 11 minutes
of wall time on 2 cores, and CI about 15 minutes in all.

The last whole run before this page was last written, on a fresh clone of
5b940e9 (2026-12-19 23:31 UTC, 8 cores, `make` now including the
characteriser): setup 49 s, `make` 327 s, tests 36 s (302 tests), 412 s in
all.

## 2. ngspice runs, dry count

`lark_prescaler.budget` counts, from signoff/lark.toml and the benches' own
limits, the most ngspice runs that one signoff run can make;
tests/test_budget.py fails when a count exceeds its line here.

| ngspice runs of | at most |
|---|---|
| signoff spec | 220 |
| signoff faults | 40 |
| characterise | 2200 |

Counted on 2026-12-20: 214 for the spec rows (per corner: pgen_pulse 1,
pgen_arcs 1, ppcla_retention 1; each divider `--only fmax` bench at most 22: 14 bisection
probes, 3 re-checks, 2 E_cyc runs, 2 driver runs with nothing on CK (one for
each E_cyc rate), 1 C_in run, for lark_tspc_div2,
lark_tspc_div23 in each mode and the reference; power-up 2 runs for
lark_tspc_div2 and the reference, 12 for lark_tspc_div23), and 29 for the
faults whose catch is a spec row.  The logic, liberty and arcs checks'
own runs are signoff's and not counted here.

The characteriser's count comes from each cell's plan (the `plan` of its
module in lark_prescaler.characterise): one run a table, and for each
lockstep batch of searches the probes of its busiest member, since every
round holds each member still searching.  A search runs at most 24 probes,
its moved brackets included.  Counted: 1,099 runs a corner (lark_tspc_div2
76, lark_tspc_div23 585, lark_pgen 1, lark_ppcla 437), 2,198 at tt and ss.
lark_pgen's one run holds its CK -> P tables (both edges of P, 24 points)
and CK's falling edges (4 points).
The characteriser stops with an error when a cell's table runs differ from
its plan or a batch runs more rounds than its plan allows, so the count
holds for every run that writes a library.  At the time per run of the
2026-12-19 runs (587 runs in 96 s on 8 jobs and 238 s on 2), the bound
would take about 360 s on 8 jobs and 890 s on 2.
