# lark_tspc_div23: what limits f_max

Written by `python -m lark_prescaler.study.div23_limit`. Each variant changes one thing
in the extracted netlist (`build/extracted/CELL.spice`) or in the stimulus, and the divider
bench's own probe finds its f_max: CK from an ideal source through two sg13g2_inv_2, Q
loaded by a second instance of the same netlist plus 1 fF, 16 cycles of settling and 64
measured, Q and every watched net dividing with full swing. Netlist edits keep every
extracted capacitor; an added device has no drawn parasitics, and a net left with
capacitors only is held to VSS through 1e+09 ohm. Each drawn form of the cell (its
width and FF1's input) keeps its own section, and a new run of the same form replaces it.

## Run on `0aede92`: lark_tspc_div23 9.60 um wide, FF1 samples Q

- Date: 2026-12-20 07:18 UTC
- Tree: `0aede92`, no uncommitted changes (study reports excepted)
- Command: `python -m lark_prescaler.study.div23_limit --jobs 3`; ngspice-45, one thread a run
- Run folders: `build/studies/div23_limit/` (not committed)

CK's input capacitance (the bench's C_in run at tt) and CK's edges at the cell, 10 to 90%,
at 2 GHz, tt, median over the measured cycles:

| case | C_in (fF) | CK rise (ps) | CK fall (ps) |
|---|---|---|---|
| drawn | 13.80 | 51.9 | 37.6 |
| strong_clock |  | 33.9 | 29.7 |
| twin | 6.27 | 29.0 | 23.1 |
| twin_ck_load |  | 51.4 | 38.7 |

Check: twin_ck_load's edges against drawn's, within 10%: agree (the edge follows the capacitance on CK, whichever cell carries it).

Variants:

| variant | what |
|---|---|
| drawn | the cell as drawn, the bench as signoff runs it |
| output_only | the same, judged on Q alone (qb1 not watched) |
| feed_inverter | FF1 samples its own inverter of qb2 (0.40 / 0.30 um) instead of Q |
| gate_inverter | FF2's stage 1 a plain clocked inverter of qb2 as in lark_tspc_div2 (MP23, MP24, MN22, MN23 removed, MN21 to VSS), judged on Q alone |
| strong_clock | a third sg13g2_inv_2 beside the driver's second stage, judged on Q alone |
| output_wide | output inverter at the template's width limits (MPO 1.24 um, MNO 0.92 um) |
| twin | lark_tspc_div2 as drawn |
| twin_ck_load | lark_tspc_div2 with 7.53 fF more on CK at the cell (the C_in of lark_tspc_div23 over its own) |
| twin_q_load | lark_tspc_div2 with 7.53 fF more on Q, as if it drove lark_tspc_div23's CK |

f_max by the bench's probe and bracketed bisection (to 1%):

| variant | cell | MC | corner | f_max (GHz) | against | ratio | verdict |
|---|---|---|---|---|---|---|---|
| drawn | lark_tspc_div23 | 0 | tt | 3.7364 |  |  |  |
| drawn | lark_tspc_div23 | 1 | tt | 3.7364 |  |  |  |
| drawn | lark_tspc_div23 | 0 | ss | 2.2744 |  |  |  |
| drawn | lark_tspc_div23 | 1 | ss | 2.2940 |  |  |  |
| output_only | lark_tspc_div23 | 0 | tt | 4.0356 | drawn | 1.080 | gains |
| output_only | lark_tspc_div23 | 1 | tt | 3.8336 | drawn | 1.026 | gains |
| feed_inverter | lark_tspc_div23 | 0 | tt | 3.9671 | drawn | 1.062 | gains |
| feed_inverter | lark_tspc_div23 | 1 | tt | 4.5884 | drawn | 1.228 | gains |
| feed_inverter | lark_tspc_div23 | 0 | ss | 2.4777 | drawn | 1.089 | gains |
| feed_inverter | lark_tspc_div23 | 1 | ss | 2.8413 | drawn | 1.239 | gains |
| gate_inverter | lark_tspc_div23 | 0 | tt | 4.1053 | output_only | 1.017 | none |
| strong_clock | lark_tspc_div23 | 0 | tt | 4.1406 | output_only | 1.026 | gains |
| output_wide | lark_tspc_div23 | 0 | tt | 4.1406 | drawn | 1.108 | gains |
| output_wide | lark_tspc_div23 | 1 | tt | 4.1053 | drawn | 1.099 | gains |
| twin | lark_tspc_div2 | - | tt | 5.3987 |  |  |  |
| twin_ck_load | lark_tspc_div2 | - | tt | 5.1725 | twin | 0.958 | loses |
| twin_q_load | lark_tspc_div2 | - | tt | 4.6677 | twin | 0.865 | loses |

Verdict: gains or loses when the ratio leaves 1 by more than 2%, else none.

Causes at tt, by the ratio of the variant that removes or adds each:

| cause | variant | MC = 0 | MC = 1 |
|---|---|---|---|
| FF1 failing first: Q alone against Q and qb1 | output_only | 1.080 (gains) | 1.026 (gains) |
| FF1 sampling the loaded Q | feed_inverter | 1.062 (gains) | 1.228 (gains) |
| the mode gate merged into FF2's stage 1 (its stack) | gate_inverter | 1.017 (none) |  |
| CK's edge at the cell (the clock load on the driver) | strong_clock | 1.026 (gains) |  |
| the output inverter driving the next stage's CK | output_wide | 1.108 (gains) | 1.099 (gains) |
| the clock load, on lark_tspc_div2: CK's edge | twin_ck_load | 0.958 (loses) |  |
| the clock load, on lark_tspc_div2: Q driving a CK as heavy as lark_tspc_div23's | twin_q_load | 0.865 (loses) |  |

In words:

1. FF1 against Q. Judged on Q alone, f_max is 4.04 GHz (MC = 0) and 3.83 GHz (MC = 1), against 3.74 GHz and 3.74 GHz with qb1 watched: FF1 fails first in a mode where output_only gains.
2. FF1's input (feed_inverter: FF1 samples its own inverter of qb2 (0.40 / 0.30 um) instead of Q). f_max is 3.97 GHz and 4.59 GHz at tt, 2.48 GHz and 2.84 GHz at ss (MC = 0 and 1), against 3.74 GHz and 3.74 GHz at tt, 2.27 GHz and 2.29 GHz at ss as drawn.
3. The mode gate merged into FF2's stage 1, with its stacks two high: FF2's stage 1 as a plain inverter gives 4.11 GHz on Q alone with MC = 0, against 4.04 GHz.
4. The clock load, on the driver: CK's input capacitance is 13.80 fF against 6.27 fF for lark_tspc_div2, and CK rises at the cell in 52 ps against 29 ps (10 to 90%). A third driver inverter makes it 34 ps and gives 4.14 GHz on Q alone with MC = 0, against 4.04 GHz. On lark_tspc_div2, 7.53 fF more on CK (51 ps) gives 5.17 GHz against 5.40 GHz.
5. The clock load, on the stage before: in the bench Q drives a second instance's CK. 7.53 fF more on lark_tspc_div2's Q gives 4.67 GHz against 5.40 GHz, and the output inverter at the template's width limits gives 4.14 GHz and 4.11 GHz (MC = 0 and 1) against 3.74 GHz and 3.74 GHz.

Greatest ratio among the variants of the cell at tt: MC = 0: output_wide, MC = 1: feed_inverter.

Errors: none.
## Run on `9d4bf53`: lark_tspc_div23 10.56 um wide, FF1 samples its own inverter of qb2 (d1)

- Date: 2026-12-20 12:14 UTC
- Tree: `9d4bf53`, no uncommitted changes (study reports excepted)
- Command: `python -m lark_prescaler.study.div23_limit --jobs 4`; ngspice-45, one thread a run
- Run folders: `build/studies/div23_limit/` (not committed)

CK's input capacitance (the bench's C_in run at tt) and CK's edges at the cell, 10 to 90%,
at 2 GHz, tt, median over the measured cycles:

| case | C_in (fF) | CK rise (ps) | CK fall (ps) |
|---|---|---|---|
| drawn | 11.15 | 43.0 | 31.6 |
| strong_clock |  | 30.0 | 26.8 |
| twin | 5.80 | 27.4 | 22.1 |
| twin_ck_load |  | 43.3 | 33.1 |

Check: twin_ck_load's edges against drawn's, within 10%: agree (the edge follows the capacitance on CK, whichever cell carries it).

Variants:

| variant | what |
|---|---|
| drawn | the cell as drawn, the bench as signoff runs it |
| output_only | the same, judged on Q alone (qb1 not watched) |
| feed_q | FF1 samples Q, as before, instead of its own inverter of qb2 |
| gate_inverter | FF2's stage 1 a plain clocked inverter of qb2 as in lark_tspc_div2 (MP23, MP24, MN22, MN23 removed, MN21 to VSS), judged on Q alone |
| strong_clock | a third sg13g2_inv_2 beside the driver's second stage, judged on Q alone |
| output_wide | output inverter at the template's width limits (MPO1, MPO2 1.24 um, MNO1, MNO2 0.92 um) |
| twin | lark_tspc_div2 as drawn |
| twin_ck_load | lark_tspc_div2 with 5.35 fF more on CK at the cell (the C_in of lark_tspc_div23 over its own) |
| twin_q_load | lark_tspc_div2 with 5.35 fF more on Q, as if it drove lark_tspc_div23's CK |

f_max by the bench's probe and bracketed bisection (to 1%):

| variant | cell | MC | corner | f_max (GHz) | against | ratio | verdict |
|---|---|---|---|---|---|---|---|
| drawn | lark_tspc_div23 | 0 | tt | 4.3588 |  |  |  |
| drawn | lark_tspc_div23 | 1 | tt | 4.2483 |  |  |  |
| drawn | lark_tspc_div23 | 0 | ss | 2.6306 |  |  |  |
| drawn | lark_tspc_div23 | 1 | ss | 2.5860 |  |  |  |
| output_only | lark_tspc_div23 | 0 | tt | 4.7483 | drawn | 1.089 | gains |
| output_only | lark_tspc_div23 | 1 | tt | 4.2483 | drawn | 1.000 | none |
| feed_q | lark_tspc_div23 | 0 | tt | 4.3216 | drawn | 0.991 | none |
| feed_q | lark_tspc_div23 | 1 | tt | 4.2848 | drawn | 1.009 | none |
| feed_q | lark_tspc_div23 | 0 | ss | 2.6306 | drawn | 1.000 | none |
| feed_q | lark_tspc_div23 | 1 | ss | 2.6082 | drawn | 1.009 | none |
| gate_inverter | lark_tspc_div23 | 0 | tt | 4.7891 | output_only | 1.009 | none |
| strong_clock | lark_tspc_div23 | 0 | tt | 4.9559 | output_only | 1.044 | gains |
| output_wide | lark_tspc_div23 | 0 | tt | 3.9671 | drawn | 0.910 | loses |
| output_wide | lark_tspc_div23 | 1 | tt | 3.7364 | drawn | 0.880 | loses |
| twin | lark_tspc_div2 | - | tt | 5.5391 |  |  |  |
| twin_ck_load | lark_tspc_div2 | - | tt | 5.2618 | twin | 0.950 | loses |
| twin_q_load | lark_tspc_div2 | - | tt | 5.0414 | twin | 0.910 | loses |

Verdict: gains or loses when the ratio leaves 1 by more than 2%, else none.

Causes at tt, by the ratio of the variant that removes or adds each:

| cause | variant | MC = 0 | MC = 1 |
|---|---|---|---|
| FF1 failing first: Q alone against Q and qb1 | output_only | 1.089 (gains) | 1.000 (none) |
| FF1 sampling the loaded Q (the change undone) | feed_q | 0.991 (none) | 1.009 (none) |
| the mode gate merged into FF2's stage 1 (its stack) | gate_inverter | 1.009 (none) |  |
| CK's edge at the cell (the clock load on the driver) | strong_clock | 1.044 (gains) |  |
| the output inverter driving the next stage's CK | output_wide | 0.910 (loses) | 0.880 (loses) |
| the clock load, on lark_tspc_div2: CK's edge | twin_ck_load | 0.950 (loses) |  |
| the clock load, on lark_tspc_div2: Q driving a CK as heavy as lark_tspc_div23's | twin_q_load | 0.910 (loses) |  |

In words:

1. FF1 against Q. Judged on Q alone, f_max is 4.75 GHz (MC = 0) and 4.25 GHz (MC = 1), against 4.36 GHz and 4.25 GHz with qb1 watched: FF1 fails first in a mode where output_only gains.
2. FF1's input (feed_q: FF1 samples Q, as before, instead of its own inverter of qb2). f_max is 4.32 GHz and 4.28 GHz at tt, 2.63 GHz and 2.61 GHz at ss (MC = 0 and 1), against 4.36 GHz and 4.25 GHz at tt, 2.63 GHz and 2.59 GHz at ss as drawn.
3. The mode gate merged into FF2's stage 1, with its stacks two high: FF2's stage 1 as a plain inverter gives 4.79 GHz on Q alone with MC = 0, against 4.75 GHz.
4. The clock load, on the driver: CK's input capacitance is 11.15 fF against 5.80 fF for lark_tspc_div2, and CK rises at the cell in 43 ps against 27 ps (10 to 90%). A third driver inverter makes it 30 ps and gives 4.96 GHz on Q alone with MC = 0, against 4.75 GHz. On lark_tspc_div2, 5.35 fF more on CK (43 ps) gives 5.26 GHz against 5.54 GHz.
5. The clock load, on the stage before: in the bench Q drives a second instance's CK. 5.35 fF more on lark_tspc_div2's Q gives 5.04 GHz against 5.54 GHz, and the output inverter at the template's width limits gives 3.97 GHz and 3.74 GHz (MC = 0 and 1) against 4.36 GHz and 4.25 GHz.

Greatest ratio among the variants of the cell at tt: MC = 0: output_only, MC = 1: feed_q.

Errors: none.
