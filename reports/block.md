# lark_block, the routed block

Written by `python -m lark_prescaler.block report` from the run of `make block` on aaa5371 (2026-12-21 08:04 UTC, a clean tree) and the whole signoff run (signoff/lark.toml) that judged its GDS. The block and its flow are described in the design reference, section 7.

| figure | value |
|---|---|
| die | 45.700 x 45.700 um, 2088.5 um2 |
| core | 1257.4 um2 |
| cells | 14: 5 lark slices and 9 kit cells, 426.38 um2 |
| utilisation | 33.9% of the core |
| filler cells | 77 |
| routed wire | 218.7 um (OpenROAD's table), 219.9 um (the DEF's segments summed) |
| DRC of the GDS | pass: no violation |
| LVS of the GDS against the DEF | pass: 157 devices match |
| routed check | pass |
| clock | 0.3122 ns, 1 / the bound of div2_fmax_tt |
| worst setup slack | 0.1845 ns |
| worst hold slack | 0.2267 ns |
| lark pins with a finite slack | u_lark_tspc_div2/Q, u_lark_tspc_div23/MC |
| unconstrained lark pins | u_lark_ppcla/D |
| unclocked lark pins | none |
| lark drivers without parasitics | none |

| step | seconds |
|---|---|
| OpenROAD, floorplan to parasitics | 75.1 |
| GDS merge (KLayout) | 0.5 |
| STA (OpenSTA) | 0.3 |
| `make block` in all | 75.9 |
| signoff's routed check | 13.2 |
