# Sizing loop: lark_tspc_div23

Run: `make sizing CELL=lark_tspc_div23` (`python -m lark_prescaler.sizing lark_tspc_div23`), 10 evaluations of a budget of 10, Nelder-Mead over 4 grouped factors, one evaluation at a time, 2 bench runs at a time of 2 ngspice runs each. The final re-measure ran on 69dd8e4 with uncommitted changes, 2026-12-20 11:59 UTC. The machine has 8 cores, shared with other jobs during the run.

The cell's form changed, and this record starts from the new form. The record of the earlier form (9.60 um wide, FF1 sampling Q, one output inverter) is in commit 1113782.

## Variables

| group | devices or parameter | range | start | final |
|---|---|---|---|---|
| clocked | MP12, MP13, MN13, MN14, MP21, MP25, MN25, MN26 | 0.5 to 1.3 | 1.0000 | 1.0000 |
| data | MP11, MN11, MN12, MP14, MN15, MP22, MP23, MP24, MN21, MN22, MN23, MN24, MP26, MN27, MPD, MND | 0.5 to 1.3 | 1.0000 | 1.0000 |
| output | MPO1, MNO1, MPO2, MNO2 | 0.4 to 1.3 | 1.0000 | 1.0000 |
| pn | MP11, MP12, MP13, MP14, MP21, MP22, MP23, MP24, MP25, MP26, MPD, MPO1, MPO2 | 0.6 to 1.3 | 1.0000 | 1.0000 |

Final sizes (k = 0): MP11=1.240 MP12=1.040 MN11=0.600 MP13=0.500 MN12=0.920 MN13=0.800 MP14=1.000 MN14=0.540 MN15=0.740 MP21=1.020 MP22=1.200 MP23=1.200 MP24=1.200 MN21=0.740 MN22=0.740 MN23=0.740 MP25=0.500 MN24=0.920 MN25=0.800 MP26=1.000 MN26=0.540 MN27=0.740 MPD=0.400 MND=0.300 MPO1=0.620 MNO1=0.400 MPO2=0.620 MNO2=0.400 MPM=0.600 MNM=0.400.

## Start and final on signoff extract netlists

These figures decide. f_max per corner is the worst of the cell's modes.

| point | k | f_max tt (GHz) | f_max ss (GHz) | E_cyc 2 GHz tt (fJ) | area (um2) | function | power-up |
|---|---|---|---|---|---|---|---|
| start | 0 | 4.2483 | 2.5860 | 60.14 | 79.834 | 1 | 1 |
| final | 0 | 4.2483 | 2.5860 | 60.14 | 79.834 | 1 | 1 |

| point | run | f_max (GHz) | E_cyc 2 GHz (fJ) |
|---|---|---|---|
| start | tt_mc0 | 4.3588 | 60.14 |
| start | tt_mc1 | 4.2483 | 57.30 |
| start | ss_mc0 | 2.6306 | 47.03 |
| start | ss_mc1 | 2.5860 | 45.01 |
| final | tt_mc0 | 4.3588 | 60.14 |
| final | tt_mc1 | 4.2483 | 57.30 |
| final | ss_mc0 | 2.6306 | 47.03 |
| final | ss_mc1 | 2.5860 | 45.01 |

Score of the final, min(f_tt / f_tt0, f_ss / f_ss0): 1.0000; it does not beat the start, and cells/lark_tspc_div23/sizing.toml keeps the start.

## The same two points by klayout-pex

| point | k | f_max tt (GHz) | f_max ss (GHz) | score | verdict |
|---|---|---|---|---|---|
| start | 0 | 3.9671 | 2.4566 | 1.0000 | infeasible |
| final | 0 | 3.9671 | 2.4566 | 1.0000 | infeasible |

Final over start, by klayout-pex: tt 1.0000, ss 1.0000; by signoff extract: tt 1.0000, ss 1.0000. The two extractions rank the two points alike at both corners.

## Evaluations

10 evaluations, 0 feasible. Infeasible points by the first words of their first reason:

- generate: 4
- E_cyc: 3
- f_max at tt: 2
- bench ss_mc0: 1

## Time of one evaluation

Median over the 10 evaluations of the record, on 8 cores shared with other jobs:

| step | median (s) |
|---|---|
| generate | 1.8 |
| drc_lvs | 7.5 |
| extract | 13.6 |
| bench | 168.1 |
| one evaluation | 176.6 |

The record is reports/sizing/lark_tspc_div23.csv, the final's figures reports/sizing/lark_tspc_div23.final.json, both written by the run.
