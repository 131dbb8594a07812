# Sizing loop: lark_pl_div2

Run: `make sizing CELL=lark_pl_div2` (`python -m lark_prescaler.sizing lark_pl_div2`), 20 evaluations of a budget of 20, the stack depth screened at the start point over its range, then Nelder-Mead over the other 4 variables, one evaluation at a time, one bench run at a time of 3 ngspice runs each, then the margin benches of tt and ss, 2 at a time of one ngspice run each. The final re-measure ran on 8d078c0 with uncommitted changes, 2026-12-20 12:43 UTC. The machine has 8 cores, shared with other jobs during the run.

## Variables

| group | devices or parameter | range | start | final |
|---|---|---|---|---|
| delay_length | delay.l | 0.13 to 0.4 | 0.1600 | 0.1300 |
| delay_depth | delay.depth | 2 to 3 | 3.0000 | 3.0000 |
| delay | MND | 1 to 2.5 | 1.0000 | 1.1786 |
| nand | MNA, MNB, MPA, MPB | 0.5 to 1.3 | 1.0000 | 1.0575 |
| output | MNO, MPO | 0.5 to 1.3 | 1.0000 | 0.5717 |

No point of the record is feasible, so the final is the point of least cost, k = 19 (cost 0.5976), the start's being 0.8101.

Final sizes (k = 19): MND=0.350 MPD=1.200 MNA=0.780 MNB=0.780 MPA=0.630 MPB=0.630 MNO=0.340 MPO=0.570 delay.l=0.130 delay.depth=3.

## Start and final on signoff extract netlists

These figures decide. f_max per corner is the worst of the cell's modes.

| point | k | f_max tt (GHz) | f_max ss (GHz) | E_cyc 2 GHz tt (fJ) | area (um2) | function | power-up |
|---|---|---|---|---|---|---|---|
| start | 0 | 4.4340 | 2.7223 | 66.98 | 72.576 | 1 | 1 |
| final | 19 | 3.8010 | 2.1979 | 62.31 | 72.576 | 1 | 1 |

Pulse window by the margin bench, both edges bisected (widths on P at vdd/2, s the skew that widens the open time):

| point | corner | w_pulse (ps) | s (ps) | w_min (ps) | w_race (ps) | m_low | m_high |
|---|---|---|---|---|---|---|---|
| start | tt | 176.43 | 39.38 | 107.22 | 230.92 | 1.4721 | 1.2525 |
| start | ss | 319.69 | 68.02 | 177.04 | 377.64 | 1.5821 | 1.1495 |
| final | tt | 146.10 | 52.12 | 94.88 | 223.63 | 1.3485 | 1.3911 |
| final | ss | 239.20 | 89.02 | 153.51 | 365.98 | 1.3533 | 1.3863 |

Bounds at tt and ss: m_low at least 1.25 (row pl_div2_m_low), m_high at least 1.25 (row pl_div2_m_high).

Score of the final, min(f_tt / f_tt0, f_ss / f_ss0): 0.8074; it does not beat the start, and cells/lark_pl_div2/sizing.toml keeps the start. Reasons: f_max at tt 3.8010 GHz is below the start's 4.4340 GHz; f_max at ss 2.1979 GHz is below the start's 2.7223 GHz; E_cyc 62.31 fJ at 2 GHz, tt, is above the bound 61.69 fJ; area 72.576 um2 is above the bound 52.618 um2.

## The same two points by klayout-pex

| point | k | f_max tt (GHz) | f_max ss (GHz) | m_low tt | m_high tt | m_low ss | m_high ss | score | verdict |
|---|---|---|---|---|---|---|---|---|---|
| start | 0 | 4.3216 | 2.6533 | 1.6412 | 1.1457 | 1.9169 | 1.0655 | 1.0000 | infeasible |
| final | 19 | 4.1762 | 2.5421 | 1.5714 | 1.2475 | 1.5945 | 1.2348 | 0.9581 | infeasible |

Final over start, by klayout-pex: tt 0.9663, ss 0.9581; by signoff extract: tt 0.8572, ss 0.8074. The two extractions rank the two points alike at both corners.

## Evaluations

20 evaluations, 0 feasible. Infeasible points by the first words of their first reason:

- f_max at tt: 18
- E_cyc: 1
- bench tt: 1

## Time of one evaluation

Median over the 20 evaluations of the record, on 8 cores shared with other jobs:

| step | median (s) |
|---|---|
| generate | 1.5 |
| drc_lvs | 7.8 |
| extract | 17.7 |
| bench | 101.5 |
| margin | 32.7 |
| one evaluation | 162.7 |

The record is reports/sizing/lark_pl_div2.csv, the final's figures reports/sizing/lark_pl_div2.final.json, both written by the run.
