# TSPC f_min at ff_hot, and 80-cycle runs around it

Written by `python -m lark_prescaler.study.fmin_check`. f_min comes from the f_min bench
(`lark_prescaler.benches.fmin`): one transient a clock phase and a position of the mode's
cycle, that phase stretched to 2 us, each dynamic net's time from the edge to its crossing of
vdd/2; f_min is the longer phase's share of the period over the shortest such time. The
check runs the divider bench's 80-cycle probe (16 cycles settling, 64 measured, the
phase-free compare and full swing) at 0.9 and 1.1 f_min, the longer phase being the one
that set f_min, with the bench's `.options reltol=1e-4 rshunt=1e15 xmu=0.4`.

| cell | MC | f_min (MHz) | shortest hold (ns) | set by | CK high share | 0.9 f_min | 1.1 f_min | outcome |
|---|---|---|---|---|---|---|---|---|
| lark_tspc_div2 |  | 1.7900 | 279.331 | x, low phase after edge 5 | 0.5000 | fail | fail | fails at 1.1 f_min: the figure is too low |
| lark_tspc_div23 | 0 | 9.9261 | 50.372 | qb1, high phase after edge 6 | 0.5000 | pass | pass | divides at 0.9 f_min too: the hold the figure counts on does not break the division there |
| lark_tspc_div23 | 1 | 14.0489 | 47.453 | x2, high phase after edge 5 | 0.6667 | fail | pass | divides at 1.1 f_min, fails at 0.9 f_min |

lark_tspc_div2 does not divide at 1.1 f_min. The lowest rate at which the 80-cycle run
divides, bisected from 1.1 to 4 f_min: no figure: probe at 2.9475 MHz: build/studies/fmin_check/lark_tspc_div2/search/06: ngspice exit status 1; doAnalyses: TRAN:  Timestep too small; time = 1.14135e-05, timestep = 1.06022e-20: trouble with node "ck"; run simulation(s) aborted; Error: incomplete or empty netlist The runs before it fail at 2.7190 MHz and divide at 3.1952 MHz.

Misses and details of the check runs:

- lark_tspc_div2 at 0.9 f_min (1.6110 MHz): fail, output period 16 of 63 is 1.000 T, expected 2 T within 0.25 T (an extra edge)
- lark_tspc_div2 at 1.1 f_min (1.9690 MHz): fail, output period 55 of 63 is 1.000 T, expected 2 T within 0.25 T (an extra edge)
- lark_tspc_div23, MC = 0 at 0.9 f_min (8.9335 MHz): pass, 31 periods of 2 T, worst off by 0.0000 T; every period below -0.017 V and above 1.326 V
- lark_tspc_div23, MC = 0 at 1.1 f_min (10.9187 MHz): pass, 31 periods of 2 T, worst off by 0.0000 T; every period below -0.015 V and above 1.333 V
- lark_tspc_div23, MC = 1 at 0.9 f_min (12.6440 MHz): fail, output period 20 of 31 is 2.000 T, expected 3 T within 0.25 T (an extra edge)
- lark_tspc_div23, MC = 1 at 1.1 f_min (15.4538 MHz): pass, 20 periods of 3 T, worst off by 0.0000 T; every period below -0.017 V and above 1.335 V

## The run

- Date: 2026-12-20 10:44 UTC
- Tree: `efa2a90`, no uncommitted changes (study reports excepted)
- Corner: ff_hot of signoff/lark_window.limits.toml; ngspice-45; extracted netlists of `signoff extract signoff/lark.toml`.
- Runs: `build/studies/fmin_check/` (not committed).
