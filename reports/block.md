# lark_block, the routed block

Written by `python -m lark_prescaler.block report` from the run of `make block` on 7747a7b (2026-12-21 17:24 UTC, a clean tree) and the whole signoff run (signoff/lark.toml) that judged its GDS. The block and its flow are described in the design reference, section 7.

| figure | value |
|---|---|
| die | 46.335 x 46.335 um, 2146.9 um2 |
| core | 1290.0 um2 |
| cells | 14: 5 lark slices and 9 kit cells, 440.90 um2 |
| utilisation | 34.2% of the core |
| filler cells | 82 |
| routed wire | 236.0 um (OpenROAD's table), 237.3 um (the DEF's segments summed) |
| DRC of the GDS | pass: no violation |
| LVS of the GDS against the DEF | pass: 161 devices match |
| routed check | pass |
| clock | 0.3122 ns, 1 / the bound of div2_fmax_tt |
| worst setup slack | 0.1862 ns |
| worst hold slack | 0.2263 ns |
| lark pins with a finite slack | u_lark_tspc_div2/Q, u_lark_tspc_div23/MC |
| unconstrained lark pins | u_lark_ppcla/D |
| unclocked lark pins | none |
| lark drivers without parasitics | none |

| step | seconds |
|---|---|
| OpenROAD, floorplan to parasitics | 53.4 |
| GDS merge (KLayout) | 0.5 |
| STA (OpenSTA) | 0.2 |
| `make block` in all | 54.1 |
| signoff's routed check | 13.5 |
