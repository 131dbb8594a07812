# lark_block, the routed block

Written by `python -m lark_prescaler.block report` from the run of `make block` on 21de28e (2026-12-20 16:32 UTC, a clean tree) and the whole signoff run (signoff/lark.toml) that judged its GDS. The block and its flow are described in the design reference, section 7.

| figure | value |
|---|---|
| die | 45.375 x 45.375 um, 2058.9 um2 |
| core | 1117.7 um2 |
| cells | 14: 5 lark slices and 9 kit cells, 419.13 um2 |
| utilisation | 37.5% of the core |
| filler cells | 67 |
| routed wire | 207.0 um (OpenROAD's table), 208.3 um (the DEF's segments summed) |
| DRC of the GDS | pass: no violation |
| LVS of the GDS against the DEF | pass: 153 devices match |
| routed check | pass |
| clock | 0.3122 ns, 1 / the bound of div2_fmax_tt |
| worst setup slack | 0.1836 ns |
| worst hold slack | 0.2281 ns |
| lark pins with a finite slack | u_lark_tspc_div2/Q, u_lark_tspc_div23/MC |
| unconstrained lark pins | u_lark_ppcla/D |
| unclocked lark pins | none |
| lark drivers without parasitics | none |

| step | seconds |
|---|---|
| OpenROAD, floorplan to parasitics | 27.3 |
| GDS merge (KLayout) | 0.3 |
| STA (OpenSTA) | 0.2 |
| `make block` in all | 27.8 |
| signoff's routed check | 9.4 |
