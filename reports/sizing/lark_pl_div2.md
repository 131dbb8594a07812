# Sizing loop: lark_pl_div2

Run: `make sizing CELL=lark_pl_div2` (`python -m lark_prescaler.sizing lark_pl_div2`), 10 evaluations of a budget of 20, the stack depth screened at the start point over its range, then Nelder-Mead over the other 4 variables, one evaluation at a time, one bench run at a time of 3 ngspice runs each, then the margin benches of tt and ss, 2 at a time of one ngspice run each. The final re-measure ran on d6c1bbb with uncommitted changes, 2026-12-20 13:21 UTC. The machine has 8 cores, shared with other jobs during the run.

The cell's form changed, and this record starts from the new form. The record of the earlier form (9.60 um wide, D from qy through two plain inverters, the generator's stack at 0.16 um) is in commit aa6c32e.

## Variables

| group | devices or parameter | range | start | final |
|---|---|---|---|---|
| delay_length | delay.l | 0.13 to 0.4 | 0.1900 | 0.1628 |
| delay_depth | delay.depth | 2 to 3 | 3.0000 | 3.0000 |
| delay | MND | 1 to 2.5 | 1.0000 | 1.0000 |
| nand | MNA, MNB, MPA, MPB | 0.5 to 1.3 | 1.0000 | 1.0656 |
| output | MNO, MPO | 0.5 to 1.3 | 1.0000 | 0.8406 |

No point of the record is feasible, so the final is the point of least cost, k = 9 (cost 0.7463), the start's being 0.7773.

Final sizes (k = 9): MND=0.300 MPD=1.200 MNA=0.790 MNB=0.790 MPA=0.640 MPB=0.640 MNO=0.500 MPO=0.840 delay.l=0.160 delay.depth=3.

## Start and final on signoff extract netlists

These figures decide. f_max per corner is the worst of the cell's modes.

| point | k | f_max tt (GHz) | f_max ss (GHz) | E_cyc 2 GHz tt (fJ) | area (um2) | function | power-up |
|---|---|---|---|---|---|---|---|
| start | 0 | 3.3430 | 2.1792 | 71.20 | 79.834 | 1 | 1 |
| final | 9 | 3.4300 | 2.1606 | 68.79 | 79.834 | 1 | 1 |

Pulse window by the margin bench, both edges bisected (widths on P at vdd/2, s the skew that widens the open time):

| point | corner | w_pulse (ps) | s (ps) | w_min (ps) | w_race (ps) | m_low | m_high |
|---|---|---|---|---|---|---|---|
| start | tt | 204.62 | 38.18 | 120.21 | 313.51 | 1.5329 | 1.4485 |
| start | ss | 354.08 | 63.87 | 198.82 | 505.42 | 1.5910 | 1.3621 |
| final | tt | 183.97 | 40.15 | 117.09 | 311.56 | 1.4253 | 1.5693 |
| final | ss | 325.43 | 69.40 | 191.68 | 502.01 | 1.5123 | 1.4472 |

Bounds at tt and ss: m_low at least 1.25 (row pl_div2_m_low), m_high at least 1.25 (row pl_div2_m_high).

Score of the final, min(f_tt / f_tt0, f_ss / f_ss0): 0.9915; it does not beat the start, and cells/lark_pl_div2/sizing.toml keeps the start. Reasons: f_max at ss 2.1606 GHz is below the start's 2.1792 GHz; E_cyc 68.79 fJ at 2 GHz, tt, is above the bound 61.69 fJ; area 79.834 um2 is above the bound 52.618 um2.

## The same two points by klayout-pex

| point | k | f_max tt (GHz) | f_max ss (GHz) | m_low tt | m_high tt | m_low ss | m_high ss | score | verdict |
|---|---|---|---|---|---|---|---|---|---|
| start | 0 | 3.2583 | 2.0701 | 1.6976 | 1.3858 | 1.7762 | 1.2982 | 1.0000 | infeasible |
| final | 9 | 3.2863 | 2.0701 | 1.6159 | 1.4840 | 1.7209 | 1.3646 | 1.0000 | infeasible |

Final over start, by klayout-pex: tt 1.0086, ss 1.0000; by signoff extract: tt 1.0260, ss 0.9915. The two extractions rank the two points alike at both corners.

## Evaluations

10 evaluations, 0 feasible. Infeasible points by the first words of their first reason:

- f_max at tt: 5
- E_cyc: 4
- bench tt: 1

## Time of one evaluation

Median over the 10 evaluations of the record, on 8 cores shared with other jobs:

| step | median (s) |
|---|---|
| generate | 1.8 |
| drc_lvs | 7.4 |
| extract | 18.9 |
| bench | 115.2 |
| margin | 41.9 |
| one evaluation | 188.5 |

The record is reports/sizing/lark_pl_div2.csv, the final's figures reports/sizing/lark_pl_div2.final.json, both written by the run.
