# Sizing loop: lark_tspc_div23

Run: `make sizing CELL=lark_tspc_div23` (`python -m lark_prescaler.sizing lark_tspc_div23`), 4 evaluations of a budget of 10, Nelder-Mead over 4 grouped factors, one evaluation at a time, one bench run at a time of 2 ngspice runs each. The final re-measure ran on f108a3e with uncommitted changes, 2026-12-20 07:20 UTC. The machine has 8 cores, shared with other jobs during the run.

## Variables

| group | devices or parameter | range | start | final |
|---|---|---|---|---|
| clocked | MP12, MP13, MN13, MN14, MP21, MP25, MN25, MN26 | 0.5 to 1.3 | 1.0000 | 0.8500 |
| data | MP11, MN11, MN12, MP14, MN15, MP22, MP23, MP24, MN21, MN22, MN23, MN24, MP26, MN27 | 0.5 to 1.3 | 1.0000 | 1.0000 |
| output | MPO, MNO | 0.4 to 1.3 | 1.0000 | 1.0000 |
| pn | MP11, MP12, MP13, MP14, MP21, MP22, MP23, MP24, MP25, MP26, MPO | 0.6 to 1.3 | 1.0000 | 1.0000 |

Final sizes (k = 1): MP11=1.000 MP12=0.850 MN11=0.600 MP13=0.680 MN12=0.740 MN13=0.630 MP14=1.000 MN14=0.630 MN15=0.740 MP21=1.020 MP22=1.200 MP23=1.200 MP24=1.200 MN21=0.740 MN22=0.740 MN23=0.740 MP25=0.680 MN24=0.740 MN25=0.630 MP26=1.000 MN26=0.630 MN27=0.740 MPO=1.000 MNO=0.600 MPM=0.600 MNM=0.400.

## Start and final on signoff extract netlists

These figures decide. f_max per corner is the worst of the cell's modes.

| point | k | f_max tt (GHz) | f_max ss (GHz) | E_cyc 2 GHz tt (fJ) | area (um2) | function | power-up |
|---|---|---|---|---|---|---|---|
| start | 0 | 3.7364 | 2.2744 | 62.12 | 72.576 | 1 | 1 |
| final | 1 | 3.7686 | 2.2940 | 59.41 | 72.576 | 1 | 1 |

| point | run | f_max (GHz) | E_cyc 2 GHz (fJ) |
|---|---|---|---|
| start | tt_mc0 | 3.7364 | 62.12 |
| start | tt_mc1 | 3.7364 | 58.94 |
| start | ss_mc0 | 2.2744 | 47.74 |
| start | ss_mc1 | 2.2940 | 46.00 |
| final | tt_mc0 | 3.7686 | 59.41 |
| final | tt_mc1 | 3.8336 | 55.82 |
| final | ss_mc0 | 2.2940 | 45.56 |
| final | ss_mc1 | 2.3336 | 43.57 |

Score of the final, min(f_tt / f_tt0, f_ss / f_ss0): 1.0086; it beats the start, and cells/lark_tspc_div23/sizing.toml holds its widths.

## The same two points by klayout-pex

| point | k | f_max tt (GHz) | f_max ss (GHz) | score | verdict |
|---|---|---|---|---|---|
| start | 0 | 3.4300 | 2.1239 | 1.0000 | infeasible |
| final | 1 | 3.4892 | 2.1606 | 1.0173 | feasible |

Final over start, by klayout-pex: tt 1.0173, ss 1.0173; by signoff extract: tt 1.0086, ss 1.0086. The two extractions rank the two points alike at both corners.

## Evaluations

4 evaluations, 1 feasible. Infeasible points by the first words of their first reason:

- f_max at tt: 2
- E_cyc: 1

## Time of one evaluation

Median over the 4 evaluations of the record, on 8 cores shared with other jobs:

| step | median (s) |
|---|---|
| generate | 16.7 |
| drc_lvs | 13.8 |
| extract | 23.2 |
| bench | 486.4 |
| one evaluation | 548.0 |

The record is reports/sizing/lark_tspc_div23.csv, the final's figures reports/sizing/lark_tspc_div23.final.json, both written by the run.
