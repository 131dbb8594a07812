# TSPC f_min at ff_hot, and 80-cycle runs around it

Written by `python -m lark_prescaler.study.fmin_check`. f_min comes from the f_min bench
(`lark_prescaler.benches.fmin`). Each run stretches one clock phase at one position of the
mode's cycle and times each dynamic net that a stage reads from the edge to its crossing
of vdd/2. The phase before the stretch lasts as long as it does at the period under test,
whose longer phase is the stretched one, and a search per run finds the longest period
whose stretched phase the nets hold, to 1%. f_min is the inverse of the
shortest such period. The check runs the divider bench's 80-cycle probe (16 cycles
settling, 64 measured, the phase-free compare and full swing) at 0.9 and 1.1 f_min, the
longer phase being the one that set f_min, with the bench's `.options reltol=1e-4 rshunt=1e15 xmu=0.4` and maximum
step of 0.5 ns.

| cell | MC | f_min (MHz) | phase at f_min (ns) | set by | CK high share | 0.9 f_min | 1.1 f_min | outcome |
|---|---|---|---|---|---|---|---|---|
| lark_tspc_div2 |  | 3.2750 | 152.673 | y undecided at the read, high phase after edge 10 | 0.5000 | fail | pass | divides at 1.1 f_min, fails at 0.9 f_min |
| lark_tspc_div23 | 0 | 10.2987 | 48.550 | qb1 undecided at the read, low phase after edge 10 | 0.5000 | pass | pass | divides at 0.9 f_min too: the hold the figure counts on does not break the division there |
| lark_tspc_div23 | 1 | 14.0756 | 47.363 | qb1 undecided at the read, low phase after edge 11 | 0.3333 | pass | pass | divides at 0.9 f_min too: the hold the figure counts on does not break the division there |

Misses and details of the check runs:

- lark_tspc_div2 at 0.9 f_min (2.9475 MHz): fail, output period 211 of 319 is 0.001 T, expected 2 T within 0.25 T (an extra edge)
- lark_tspc_div2 at 1.1 f_min (3.6025 MHz): pass, 31 periods of 2 T, worst off by 0.0000 T; every period below -0.017 V and above 1.325 V
- lark_tspc_div23, MC = 0 at 0.9 f_min (9.2688 MHz): pass, 31 periods of 2 T, worst off by 0.0000 T; every period below -0.013 V and above 1.328 V
- lark_tspc_div23, MC = 0 at 1.1 f_min (11.3285 MHz): pass, 31 periods of 2 T, worst off by 0.0000 T; every period below -0.013 V and above 1.331 V
- lark_tspc_div23, MC = 1 at 0.9 f_min (12.6681 MHz): pass, 20 periods of 3 T, worst off by 0.0000 T; every period below -0.013 V and above 1.332 V
- lark_tspc_div23, MC = 1 at 1.1 f_min (15.4832 MHz): pass, 20 periods of 3 T, worst off by 0.0000 T; every period below -0.013 V and above 1.333 V

## The run

- Date: 2026-12-20 15:30 UTC
- Tree: `e183c03`, with uncommitted changes (study reports excepted) in:
  `lark_prescaler/benches/divider.py`
  `lark_prescaler/benches/divider_deck.py`
  `lark_prescaler/benches/fmin.py`
  `lark_prescaler/study/fmin_check.py`
  `lark_prescaler/benches/readers.py`
  `tests/cases/fmin/`
  `tests/test_readers.py`
- Corner: ff_hot of signoff/lark_window.limits.toml; ngspice-45; extracted netlists of `signoff extract signoff/lark.toml`.
- Runs: `build/studies/fmin_check/` (not committed).
