# TSPC f_min at ff_hot, and 80-cycle runs around it

Written by `python -m lark_prescaler.study.fmin_check`. f_min comes from the f_min bench
(`lark_prescaler.benches.fmin`): one transient a clock phase and a position of the mode's
cycle, that phase stretched to 2 us, each dynamic net's time from the edge to its crossing of
vdd/2; f_min is the longer phase's share of the period over the shortest such time. The
check runs the divider bench's 80-cycle probe (16 cycles settling, 64 measured, the
phase-free compare and full swing) at 0.9 and 1.1 f_min, the longer phase being the one
that set f_min, with the bench's `.options reltol=1e-4 trtol=1`.

| cell | MC | f_min (MHz) | shortest hold (ns) | set by | CK high share | 0.9 f_min | 1.1 f_min | outcome |
|---|---|---|---|---|---|---|---|---|
| lark_tspc_div2 |  | 1.7989 | 277.947 | x, low phase after edge 5 | 0.5000 | error | error | error |
| lark_tspc_div23 | 0 | 9.9461 | 50.271 | qb1, high phase after edge 6 | 0.5000 | fail | pass | divides at 1.1 f_min, fails at 0.9 f_min |
| lark_tspc_div23 | 1 | 14.0804 | 47.347 | x2, high phase after edge 5 | 0.6667 | fail | pass | divides at 1.1 f_min, fails at 0.9 f_min |

Misses and details of the check runs:

- lark_tspc_div2 at 0.9 f_min (1.6190 MHz): error, build/studies/fmin_check/lark_tspc_div2/at_0.9: an analysis reached its count of 28960 time points before its end; run simulation interrupted
- lark_tspc_div2 at 1.1 f_min (1.9788 MHz): error, build/studies/fmin_check/lark_tspc_div2/at_1.1: an analysis reached its count of 28960 time points before its end; run simulation interrupted
- lark_tspc_div23, MC = 0 at 0.9 f_min (8.9515 MHz): fail, inner net qb1: output period 50 of 63 is 0.542 T, expected 2 T within 0.25 T (an extra edge)
- lark_tspc_div23, MC = 0 at 1.1 f_min (10.9407 MHz): pass, 31 periods of 2 T, worst off by 0.0000 T; every period below -0.019 V and above 1.334 V
- lark_tspc_div23, MC = 1 at 0.9 f_min (12.6724 MHz): fail, output period 14 of 31 is 2.000 T, expected 3 T within 0.25 T (an extra edge)
- lark_tspc_div23, MC = 1 at 1.1 f_min (15.4885 MHz): pass, 20 periods of 3 T, worst off by 0.0000 T; every period below -0.021 V and above 1.336 V

## The run

- Date: 2026-12-20 10:17 UTC
- Tree: `4a8f562`, with uncommitted changes (study reports excepted) in:
  `lark_prescaler/benches/divider_deck.py`
  `lark_prescaler/benches/margin.py`
  `lark_prescaler/study/pulse_window.py`
  `tests/test_fmin.py`
  `tests/test_margin.py`
- Corner: ff_hot of signoff/lark_window.limits.toml; ngspice-45; extracted netlists of `signoff extract signoff/lark.toml`.
- Runs: `build/studies/fmin_check/` (not committed).
