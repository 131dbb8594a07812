# Sizing loop: lark_tspc_div2

Run: `make sizing CELL=lark_tspc_div2` (`python -m lark_prescaler.sizing lark_tspc_div2`), 20 evaluations of a budget of 20, Nelder-Mead over 4 grouped factors, one evaluation at a time, one bench run at a time of 2 ngspice runs each. The final re-measure ran on f108a3e with uncommitted changes, 2026-12-20 07:18 UTC. The machine has 8 cores, shared with other jobs during the run.

## Variables

| group | devices or parameter | range | start | final |
|---|---|---|---|---|
| clocked | MP2, MP3, MN3, MN4 | 0.5 to 1.3 | 1.0000 | 0.8875 |
| data | MP1, MN1, MN2, MP4, MN5 | 0.5 to 1.3 | 1.0000 | 1.3000 |
| output | MPI, MNI | 0.4 to 1.3 | 1.0000 | 0.8875 |
| pn | MP1, MP2, MP3, MP4, MPI | 0.6 to 1.3 | 1.0000 | 0.8875 |

Final sizes (k = 6): MP1=1.150 MP2=0.790 MN1=0.780 MP3=0.630 MN2=0.920 MN3=0.660 MP4=1.150 MN4=0.660 MN5=0.920 MPI=0.790 MNI=0.530.

## Start and final on signoff extract netlists

These figures decide. f_max per corner is the worst of the cell's modes.

| point | k | f_max tt (GHz) | f_max ss (GHz) | E_cyc 2 GHz tt (fJ) | area (um2) | function | power-up |
|---|---|---|---|---|---|---|---|
| start | 0 | 5.3987 | 3.3145 | 29.65 | 36.288 | 1 | 1 |
| final | 6 | 5.5391 | 3.3717 | 29.12 | 36.288 | 1 | 1 |

Score of the final, min(f_tt / f_tt0, f_ss / f_ss0): 1.0173; it beats the start, and cells/lark_tspc_div2/sizing.toml holds its widths.

## The same two points by klayout-pex

| point | k | f_max tt (GHz) | f_max ss (GHz) | score | verdict |
|---|---|---|---|---|---|
| start | 0 | 4.9559 | 3.0952 | 1.0000 | feasible |
| final | 6 | 5.0847 | 3.1486 | 1.0173 | feasible |

Final over start, by klayout-pex: tt 1.0260, ss 1.0173; by signoff extract: tt 1.0260, ss 1.0173. The two extractions rank the two points alike at both corners.

## Evaluations

20 evaluations, 12 feasible. Infeasible points by the first words of their first reason:

- f_max at tt: 3
- generate: 3
- f_max at ss: 2

## Time of one evaluation

Median over the 20 evaluations of the record, on 8 cores shared with other jobs:

| step | median (s) |
|---|---|
| generate | 1.0 |
| drc_lvs | 13.4 |
| extract | 11.7 |
| bench | 109.9 |
| one evaluation | 132.2 |

The record is reports/sizing/lark_tspc_div2.csv, the final's figures reports/sizing/lark_tspc_div2.final.json, both written by the run.
