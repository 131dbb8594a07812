# CI budget

Budget (the design reference, section 10): `.ci/run` ends within 60 minutes
on 8 cores and on 2, and takes at most 7,000 core-seconds. Core-seconds are
the user and system time of a step's processes, which `.ci/run` prints with
each step's wall time.

## 1. Steps, counted and timed

The figures come from two runs of `.ci/run` on fresh clones of 7747a7b with an
empty HOME and no other job on the machine, one on all 8 cores (2026-12-21
17:18 UTC) and one held to two by `taskset -c 0,1` (2026-12-21 17:39 UTC).
`.ci/run` times `make` as one step. Its parts are read off the times at which
each part wrote its last file.

| step | what runs | count | 8 cores (s) | 2 cores (s) | line (s) |
|---|---|---|---|---|---|
| `make setup` | venv from Python 3.12; pip installs the 8 pinned packages and pytest with their dependencies | 1 install | 51 | 53 | 300 |
| `make` views and extract | 6 cell generators (PDKMaster, router, GDS, CDL, LEF, Verilog); `signoff extract` of 6 cells and 3 kit cells | 6 cells | 32 | 46 | 120 |
| `make` characterise | lark_prescaler.characterise: 6 cells at tt and ss into build/lib, 725 ngspice runs | 1 run | 289 | 809 | 900 |
| `make` block | `make block`: the netlist, OpenROAD (floorplan, power grid, placement, filler, routing with at most 64 detailed-route iterations, OpenRCX), the KLayout merge, OpenSTA | 1 run, 12 cells | 55 | 48 | 120 |
| `make` signoff run | drc 5 cells; abutment 1 array; lvs and pex 5 cells; lef 15 items; original 5; rebuilt 22 views; logic 21 items; arcs 128 items; spec 29 items from 13 benches at 2 corners; faults 6 (a patched copy each); routed 1 block | 1 run; ngspice runs in section 2 | 329 | 818 | 2400 |
| `make` window run | `make signoff-window`: drc, lvs, pex and lef of 6 cells; spec 20 items from 9 benches (f_min at ff_hot; lark_pl_div2's margins at 8 corners and 30 samples; the capture bench at 8 corners; the edges benches at 8 corners and the probe on 30 samples at tt and 30 at ss_cold); 1 fault | 1 run; ngspice runs in section 2 | 292 | 754 | 1500 |
| `make test` | pytest in five groups at once: the sizing loop with one real evaluation; faults and template; pin access; the f_min and margin benches; the rest (views, Liberty reading, benches, divider bench, characteriser, studies with one real point of each second method, budget, run records, the block's writer and flow on copies, the studies' points) | 1,318 tests | 157 | 281 | 300 |
| total |  |  | 1207 | 2811 | 3600 |

| `.ci/run` step | 8 cores (core-s) | 2 cores (core-s) | line (core-s) |
|---|---|---|---|
| `make setup` | 48 | 50 | |
| `make` | 5,646 | 4,813 | |
| `make test` | 785 | 555 | |
| total | 6,479 | 5,418 | 7,000 |

The total's lines are the budget itself. The steps' lines are each step's own
ceiling and add up to more. On 8 cores the run ends 521 core-seconds inside
the 7,000, and on 2 cores 789 s inside the hour.

On this machine the figures move by up to a third with nothing else running.
The same `make` of aaa5371 and aba9ff1 took 4,498 core-seconds at 07:57 UTC
and 6,118 at 10:48 UTC, and the run of aba9ff1 on 8 cores, 1408 s and 7,034
core-seconds in all, went past the budget. On 2 cores the run of 2e01e8c at
09:46 UTC took 3395 s and 6,551 core-seconds, with `make test` at 410 s, past
its line, where the run of 7747a7b, with more work, took 2811 s.

The capture bench's core-seconds are the user and system time of
`/usr/bin/time signoff sim signoff/lark.toml capture` and `signoff sim
signoff/lark_window.toml capture` on d3868eb (2026-12-21 03:11 UTC), on all 8
cores and under `taskset -c 6,7`, while other jobs held the load average
between 22 and 27. Each includes signoff's extraction of lark_pgen and
lark_ppcla. The cells configuration's call took 29 core-seconds on 8 cores and
29 on 2 (17.2 s and 16.8 s of wall time), the window's 112 and 105 (53.2 s and
60.1 s).

`make sizing CELL=NAME` is not part of CI and has no line here. The sizing
loop is a benchmark (the design reference, sections 2 and 10), counted in
evaluations, 20 for lark_tspc_div2, 10 for lark_tspc_div23 and 20 for
lark_pl_div2, and timed in reports/sizing/CELL.md. An evaluation of
lark_pl_div2 adds the margin step, two bisections of the pulse window at tt
and ss on one ngspice run each. Its tests in `make test` run no evaluation of
lark_pl_div2: they judge made-up figures, run the loop on a stand-in for the
evaluation, and draw and flatten the cell once.

## 2. ngspice runs, dry count

`lark_prescaler.budget` counts, from signoff/lark.toml and the benches' own
limits, the most ngspice runs that one signoff run can make;
tests/test_budget.py fails when a count exceeds its line here.

| ngspice runs of | at most |
|---|---|
| signoff spec | 280 |
| signoff faults | 40 |
| characterise | 2600 |
| signoff window spec | 440 |

Counted on 2026-12-21 with the capture bench: 264 for the spec rows (per
corner: pgen_pulse 1, pgen_arcs 1, ppcla_retention 1, capture 1; each divider `--only fmax`
bench at most 22: 14 bisection probes (the search starts in a 32nd of the
bracket around the figure of reports/fmax.toml, and when that misses, its two
end probes count against the whole search's 14), 3 re-checks, 2 E_cyc runs, 2 driver
runs with nothing on CK (one for each E_cyc rate), 1 C_in run, for
lark_tspc_div2, lark_tspc_div23 in each mode, lark_pl_div2 and the
reference; power-up 2 runs for lark_tspc_div2, lark_pl_div2 and the
reference, 12 for lark_tspc_div23), and 29 for the faults whose catch is a
spec row.  The logic, liberty and arcs checks'
own runs are signoff's and not counted here.

lark_pgen's table deck and the pgen_arcs bench take each point after one
full cycle of a 4 ns clock. This adds no run and lengthens each transient
from about 1.2 to 5.2 ns. Timed back to back with `/usr/bin/time` on
2026-12-21 at 04:43 UTC, on 8 cores with other jobs holding the load
average near 7, `python -m lark_prescaler.characterise --cells lark_pgen`
(both corners at once) took 29 core-seconds and 15 s of wall time on
d4b0982, against 7.4 core-seconds and 4.3 s for the first edge of
d1d4ee2. `python -m lark_prescaler.characterise.pgen_check` took 3.0
core-seconds a corner for its six transients, against 1.0 for the four of
d1d4ee2. On 2 cores the characterise step gains at most the 22
core-seconds.

The window configuration's count takes each bench once at every corner and
sample that one of its rows asks for. Counted on 2026-12-21: 430 runs. The
capture bench runs one deck at each of the 8 corners. The
f_min benches run at ff_hot only, one run a phase and a position of the
mode's cycle (4 for lark_tspc_div2, 4 for lark_tspc_div23 at MC = 0 and 6 at
MC = 1), then at most 24 runs of the searches a bench, 86 runs in all. The
window run of 3a45f4b (`--only pex,spec`) took 14, 8 and 14 search runs, and
the three benches took 51, 97 and 162 s, two at once beside a study. The
margin bench of lark_pl_div2 runs the divider once, then at tt,
ss and ss_cold both bisections, at most 16 probes each (33 runs a corner),
and at ff_hot, the four cross corners and the 30 samples at tt the two margin
points (3 runs each, 105 in all). Every core run holds one instance a state,
so the states and the mode add no runs. The issue's plan of about 1,200
transients counted a run a state and both pulsed-latch dividers;
lark_pl_div23 adds its own when it is drawn.

The edges benches add 132 runs: at each of the 8 corners one run a ramp for
lark_pl_div2 and for lark_tspc_div2 and one at the ramp of the cell's
Liberty limit on CK where it is none of the three (counted for both cells,
64 in all), one chain run of
lark_pl_div2 (8), and the divider bench's probe at 1 GHz once a sample, 30 at
tt and 30 at ss_cold (60). The line was 300 before them and the capture
bench, against 290 runs, and is 440 since, for 430.

The edges benches were timed with `/usr/bin/time signoff sim
signoff/lark_window.toml BENCH`, every corner of the bench's rows in one
call, and the probe with `--corner tt --samples 30` and `--corner ss_cold
--samples 30`. Each call includes signoff's extraction of the cell. The
ramps calls ran the edges bench of 7747a7b, whose ramp runs step 5 ps, on
2026-12-21, the 2-core ones at 17:42 UTC beside the 2-core run of `.ci/run`
on cores 0 and 1, the 8-core ones at 18:28 UTC with no other job. The chain
calls ran the edges bench of 1c46366, on 2026-12-21 between 02:58 and 03:28
UTC, with other jobs holding the machine's load average between 6 and 34.
The probe calls ran the probe of 20 cycles on the working
tree after d1d4ee2, on 2026-12-21 between 04:50 and 04:57 UTC, with one other
job on the machine. The 2-core calls ran under `taskset -c 6,7`. Core-seconds
are user plus system time.

| bench | ngspice runs | 8 cores (s) | 8 cores (core-s) | 2 cores (s) | 2 cores (core-s) |
|---|---|---|---|---|---|
| edges_pl_div2_ramps, 8 corners | 24 | 43 | 329 | 204 | 395 |
| edges_pl_div2_chain, 8 corners | 8 | 27 | 87 | 42 | 79 |
| edges_div2_ramps, 8 corners | 32 | 24 | 172 | 82 | 161 |
| edges_pl_div2_divide, 30 samples at tt | 30 | 20 | 125 | 62 | 119 |
| edges_pl_div2_divide, 30 samples at ss_cold | 30 | 21 | 132 | 66 | 127 |

A ramp run of lark_pl_div2 takes 14 to 16 core-s and one of lark_tspc_div2
about 5, a chain run about 10 and a probe about 4. With the divider bench's
step of T/40 a ramp run took about 2.5 core-s.
the probe runs 4 cycles of settling and 16 measured at 1 GHz, a quarter of
the divider bench's 80. On the cells of 9e4b3e1 it still finds the 5 of 30
samples at ss_cold that the 80 cycles found.

The window run's 2-core time is `/usr/bin/time taskset -c 6,7 make
signoff-window` on 786b109, 2026-12-21 03:29 UTC, with other jobs holding the
machine's load average between 4 and 24: 1220 s of wall time and 2242
core-s, of which its spec check took 1062 s, the fault 156 s and drc 102 s,
the checks partly at once. Inside the spec check, side by side, the f_min
benches took 89, 220 and 241 s with 14, 6 and 14 search runs, the margin
bench 298 s, and the edges benches 473 s for the 60 samples, 37 s for the
chain and 23 and 13 s for the ramps. The run of 3741791 before the edges
benches (`taskset -c 0,1`, 2026-12-20 12:01 UTC) took 252 s, with no f_min
searches. The step's line was 600 s before the edges benches and is 1500 s
since. That run's probe took 80 cycles a sample, and the edges benches' calls
took about 840 core-s. With the probe of 20 cycles they take about 430
(the table above). Inside `.ci/run` the window run takes the time of
section 1.

The characteriser's count comes from each cell's plan (the `plan` of its
module in lark_prescaler.characterise, or of its description for a
divide-by-2 cell): one run a table, and for each lockstep batch of searches
the probes of its busiest member, since every round holds each member still
searching.  A search runs at most 24 probes, its moved brackets included.
Counted: 1,250 runs a corner (lark_tspc_div2 76, lark_tspc_div23 585,
lark_pgen 1, lark_ppcla 437, lark_pl_div2 76, lark_pl_div2_core 75), 2,500
at tt and ss.  The line was 2,200 before lark_pl_div2 and its core, whose
302 runs at both corners it could not hold, and is 2,600 since.
lark_pgen's one run holds its CK -> P tables (both edges of P, 24 points)
and CK's falling edges (4 points).
The characteriser stops with an error when a cell's table runs differ from
its plan or a batch runs more rounds than its plan allows, so the count
holds for every run that writes a library.  At the time per run of the
2026-12-19 runs (587 runs in 96 s on 8 jobs and 238 s on 2), the bound
would take about 410 s on 8 jobs and 1,010 s on 2, past the step's 900 s
line on 2 cores; the runs made stay well inside it.  Run together on 2 jobs
with `--check-interp` (2026-12-20, the cells of b92443d), lark_pl_div2_core
made 28 runs at each corner and lark_pl_div2 35 at tt and 31 at ss, with 2
more for each cell's interpolation check at each corner, 122 runs in 104 s
of wall time.
