# TSPC f_min at ff_hot, and 80-cycle runs around it

Written by `python -m lark_prescaler.study.fmin_check`. f_min comes from the f_min bench
(`lark_prescaler.benches.fmin`). Each run drives the cell for
2 cycles of its mode at a period under test, then stretches one clock
phase at one position of the mode's cycle, and times each dynamic net that a stage reads
from the edge to its crossing of vdd/2. The stretched phase takes the longer share of the
period. A search per run finds the longest period whose stretched phase the nets hold, to
1%, and f_min is the inverse of the shortest such period. The column
`set by` names what failed in the run just above it. The check runs the divider bench's
80-cycle probe (16 cycles settling, 64 measured, the phase-free compare and full swing)
at 0.9 and 1.1 f_min, the longer phase being the one that set f_min, with the bench's
`.options reltol=1e-4 rshunt=1e15 xmu=0.4` and maximum step of 0.5 ns.

| cell | MC | f_min (MHz) | phase at f_min (ns) | set by | CK high share | 0.9 f_min | 1.1 f_min | outcome |
|---|---|---|---|---|---|---|---|---|
| lark_tspc_div2 |  | 3.2750 | 152.673 | y undecided at the read, high phase after edge 10 | 0.5000 | fail | pass | divides at 1.1 f_min, fails at 0.9 f_min |
| lark_tspc_div23 | 0 | 2.0336 | 245.865 | qb2, low phase after edge 9 | 0.5000 | fail | pass | divides at 1.1 f_min, fails at 0.9 f_min |
| lark_tspc_div23 | 1 | 13.8074 | 48.283 | the cell in no state, not 00, high phase after edge 13 | 0.6667 | fail | pass | divides at 1.1 f_min, fails at 0.9 f_min |

Misses and details of the check runs:

- lark_tspc_div2 at 0.9 f_min (2.9475 MHz): fail, output period 211 of 319 is 0.001 T, expected 2 T within 0.25 T (an extra edge)
- lark_tspc_div2 at 1.1 f_min (3.6025 MHz): pass, 31 periods of 2 T, worst off by 0.0000 T; every period below -0.017 V and above 1.325 V
- lark_tspc_div23, MC = 0 at 0.9 f_min (1.8303 MHz): fail, output period 9 of 34 is 1.000 T, expected 2 T within 0.25 T (an extra edge)
- lark_tspc_div23, MC = 0 at 1.1 f_min (2.2370 MHz): pass, 31 periods of 2 T, worst off by 0.0000 T; every period below -0.012 V and above 1.322 V
- lark_tspc_div23, MC = 1 at 0.9 f_min (12.4267 MHz): fail, output period 29 of 31 is 2.000 T, expected 3 T within 0.25 T (an extra edge)
- lark_tspc_div23, MC = 1 at 1.1 f_min (15.1882 MHz): pass, 20 periods of 3 T, worst off by 0.0000 T; every period below -0.014 V and above 1.334 V

## The run

- Date: 2026-12-20 16:12 UTC
- Tree: `ce40fe6`, with uncommitted changes (study reports excepted) in:
  `signoff/pending`
- Corner: ff_hot of signoff/lark_window.limits.toml; ngspice-45; extracted netlists of `signoff extract signoff/lark.toml`.
- Runs: `build/studies/fmin_check/` (not committed).
