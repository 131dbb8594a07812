# TSPC f_min at ff_hot, and 80-cycle runs around it

Written by `python -m lark_prescaler.study.fmin_check`. f_min comes from the f_min bench
(`lark_prescaler.benches.fmin`): one transient a clock phase and a position of the mode's
cycle, that phase stretched to 2 us, each dynamic net's time from the edge to its crossing of
vdd/2; f_min is the longer phase's share of the period over the shortest such time. The
check runs the divider bench's 80-cycle probe (16 cycles settling, 64 measured, the
phase-free compare and full swing) at 0.9 and 1.1 f_min, the longer phase being the one
that set f_min, with the bench's `.options reltol=1e-4 rshunt=1e15`.

| cell | MC | f_min (MHz) | shortest hold (ns) | set by | CK high share | 0.9 f_min | 1.1 f_min | outcome |
|---|---|---|---|---|---|---|---|---|
| lark_tspc_div2 |  | 1.7970 | 278.244 | x, low phase after edge 5 | 0.5000 | fail | fail | fails at 1.1 f_min: the figure is too low |
| lark_tspc_div23 | 0 | 9.9872 | 50.064 | qb1, high phase after edge 6 | 0.5000 | fail | pass | divides at 1.1 f_min, fails at 0.9 f_min |
| lark_tspc_div23 | 1 | 14.1335 | 47.169 | x2, high phase after edge 5 | 0.6667 | fail | pass | divides at 1.1 f_min, fails at 0.9 f_min |

lark_tspc_div2 does not divide at 1.1 f_min. The lowest rate at which the 80-cycle run
divides, bisected from 1.1 to 4 f_min: no figure: probe at 3.0808 MHz: build/studies/fmin_check/lark_tspc_div2/search/07: ngspice exit status 1; doAnalyses: TRAN:  Timestep too small; time = 1.47156e-05, timestep = 1.01434e-20: trouble with node "ckm"; run simulation(s) aborted; Error: incomplete or empty netlist.

Misses and details of the check runs:

- lark_tspc_div2 at 0.9 f_min (1.6173 MHz): fail, output period 24 of 63 is 1.000 T, expected 2 T within 0.25 T (an extra edge)
- lark_tspc_div2 at 1.1 f_min (1.9767 MHz): fail, output period 47 of 63 is 1.000 T, expected 2 T within 0.25 T (an extra edge)
- lark_tspc_div23, MC = 0 at 0.9 f_min (8.9885 MHz): fail, inner net qb1: output period 34 of 63 is 0.542 T, expected 2 T within 0.25 T (an extra edge)
- lark_tspc_div23, MC = 0 at 1.1 f_min (10.9859 MHz): pass, 31 periods of 2 T, worst off by 0.0000 T; every period below -0.017 V and above 1.334 V
- lark_tspc_div23, MC = 1 at 0.9 f_min (12.7202 MHz): fail, output period 30 of 31 is 2.000 T, expected 3 T within 0.25 T (an extra edge)
- lark_tspc_div23, MC = 1 at 1.1 f_min (15.5469 MHz): pass, 20 periods of 3 T, worst off by 0.0000 T; every period below -0.020 V and above 1.336 V

## The run

- Date: 2026-12-20 10:28 UTC
- Tree: `fff8541`, with uncommitted changes (study reports excepted) in:
  `doc/design.md`
  `doc/design_review.rst`
  `lark_prescaler/benches/divider_deck.py`
  `lark_prescaler/budget.py`
  `tests/test_budget.py`
- Corner: ff_hot of signoff/lark_window.limits.toml; ngspice-45; extracted netlists of `signoff extract signoff/lark.toml`.
- Runs: `build/studies/fmin_check/` (not committed).
