# lark_block, the routed block

Written by `python -m lark_prescaler.block report` from the run of `make block` on 2ff5ca8 (2026-12-20 07:44 UTC, a clean tree) and the whole signoff run (signoff/lark.toml) that judged its GDS. The block and its flow are described in the design reference, section 7.

| figure | value |
|---|---|
| die | 40.535 x 40.535 um, 1643.1 um2 |
| core | 851.0 um2 |
| cells | 12: 4 lark slices and 8 kit cells, 317.52 um2 |
| utilisation | 37.3% of the core |
| filler cells | 54 |
| routed wire | 208.8 um (OpenROAD's table), 209.9 um (the DEF's segments summed) |
| DRC of the GDS | pass: no violation |
| LVS of the GDS against the DEF | pass: 117 devices match |
| routed check | pass |
| clock | 0.3122 ns, 1 / the bound of div2_fmax_tt |
| worst setup slack | 0.1664 ns |
| worst hold slack | 0.2309 ns |
| lark pins with a finite slack | u_lark_tspc_div2/Q, u_lark_tspc_div23/MC |
| unconstrained lark pins | u_lark_ppcla/D |
| unclocked lark pins | none |
| lark drivers without parasitics | none |

| step | seconds |
|---|---|
| OpenROAD, floorplan to parasitics | 14.9 |
| GDS merge (KLayout) | 0.3 |
| STA (OpenSTA) | 0.1 |
| `make block` in all | 15.4 |
| signoff's routed check | 17.7 |
