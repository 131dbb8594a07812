* lark_ppcla: retention.  Two latches store opposite values with a 300 ps
* pulse; then P = 0 and each D flips to oppose what its latch holds, for
* 151 us.  hold_min is the worse of the two outputs' distance from the wrong
* rail, as a share of vdd, over the whole hold (the design reference, section 3).
*
* Steps: the PWL breakpoints force fine steps at every edge; the maximum step
* is 2 ns in the hold, never a fixed picosecond step over microseconds
* (review finding R13).
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vp P 0 PWL(0 0 200p 0 220p {vdd} 500p {vdd} 520p 0)
Vpn PN 0 PWL(0 {vdd} 200p {vdd} 220p 0 500p 0 520p {vdd})
Vda DA 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vdb DB 0 PWL(0 0 1n 0 1.02n {vdd})
Xa DA P PN QA VDD VSS lark_ppcla
Xb DB P PN QB VDD VSS lark_ppcla
.tran 10p 151.1u 0 2n
.meas tran qa_min MIN v(QA) FROM=1.1n TO=151.1u
.meas tran qb_max MAX v(QB) FROM=1.1n TO=151.1u
.meas tran hold_min PARAM='min(qa_min/vdd, 1 - qb_max/vdd)'
.end
