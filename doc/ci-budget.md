# CI budget

Budget (architecture, section 10): `.ci/run` ends within 60 minutes on 8 cores
and is planned to finish on 2.  Each step below was timed by `.ci/run`'s own
step timer on fresh clones of main with an empty HOME, on 2026-12-19: once on
all 8 cores of this machine, once pinned to 2 cores (`taskset -c 0,1`).  The
counts are those of the tree as it stands (one cell, one planted fault).

| step | what runs | count | 8 cores (s) | 2 cores (s) | line (s) |
|---|---|---|---|---|---|
| `make setup` | venv from Python 3.12; pip installs the 7 pinned packages and pytest with their dependencies | 1 install | 41 | 36 | 300 |
| `make` views | cell generator (PDKMaster, router, GDS, CDL, LEF, Verilog) | 1 cell | 3 | 3 | 60 |
| `make` signoff run | drc 1 cell; abutment 1 array; lvs + pex 1 cell; lef 3 items; original 1; rebuilt 3 views; faults 1 (patch, build, lvs in a copy) | 1 run | 15 | 24 | 600 |
| `make test` | pytest: template, sizing, views, faults (3 generator builds in temporary copies, 1 Icarus run) | 35 tests | 11 | 11 | 120 |
| total |  |  | 70 | 74 | 1080 |

No ngspice run is in CI yet: the benches (f_max, E_cyc, function, power-up,
pulse width, retention) and the characteriser add theirs in steps 2 to 4 of
the plan, each counted here when it lands, at 8 and at 2 cores.  The dry-count
test of the plan, section 10, comes with the first bench.
