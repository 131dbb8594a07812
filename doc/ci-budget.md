# CI budget

Budget (architecture, section 10): `.ci/run` ends within 60 minutes on 8 cores
and is planned to finish on 2.  Each step below was timed by `.ci/run`'s own
step timer on fresh clones of main with an empty HOME, on 2026-12-19: once on
all 8 cores of this machine, once pinned to 2 cores (`taskset -c 0,1`).  The
counts are those of the tree as it stands (one cell, one planted fault).

| step | what runs | count | 8 cores (s) | 2 cores (s) | line (s) |
|---|---|---|---|---|---|
| `make setup` | venv from Python 3.12; pip installs the 7 pinned packages and pytest with their dependencies | 1 install | 45 | 53 | 300 |
| `make` views and extract | 3 cell generators (PDKMaster, router, GDS, CDL, LEF, Verilog); `signoff extract` of 3 cells | 3 cells | 5 | 5 | 60 |
| `make` signoff run | drc 3 cells; abutment 1 array; lvs + pex 3 cells; lef 9 items; original 3; rebuilt 9 views; logic 2 items; spec: 2 ngspice runs of benches/pgen_pulse.sp (tt, ss) and 2 of benches/ppcla_retention.sp (151 us each); faults 3 (a patched copy each; 1 lvs, 2 spec rows) | 1 run, 4 + about 3 ngspice runs | 63 | 114 | 900 |
| `make test` | pytest: template, sizing, views, benches, faults (5 generator builds in temporary copies, 1 Icarus run, 2 ngspice probes of lark_ppcla) | 80 tests | 25 | 30 | 180 |
| total |  |  | 138 | 202 | 1440 |

The 8-core times are `.ci/run`'s step times on a fresh clone of main with an
empty HOME (2026-12-19, after lark_pgen and lark_ppcla landed); the 2-core
times are the same run pinned to 2 cores (`taskset -c 0,1`).  The first run,
with lark_tspc_div2 alone, took 70 s on 8 cores and 74 s on 2.  The dry-count test of the plan, section 10,
comes with those benches.
