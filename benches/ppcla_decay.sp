* lark_ppcla without its feedback pass gate (the planted fault's copy): how
* long a floating storage node holds.  Same drive as ppcla_retention.sp; the
* hold runs until each output crosses vdd/2; the study takes the sooner
* crossing as the decay time, which the retention row's hold
* (ppcla_retention.sp) must exceed ten times over.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vp P 0 PWL(0 0 200p 0 220p {vdd} 500p {vdd} 520p 0)
Vpn PN 0 PWL(0 {vdd} 200p {vdd} 220p 0 500p 0 520p {vdd})
Vda DA 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vdb DB 0 PWL(0 0 1n 0 1.02n {vdd})
Xa DA P PN QA VDD VSS lark_ppcla
Xb DB P PN QB VDD VSS lark_ppcla
.tran 10p 301.1u 0 2n
.meas tran ta_flip WHEN v(QA)='vdd/2' FALL=1
.meas tran tb_flip WHEN v(QB)='vdd/2' RISE=1
.end
