* Second review, case 4: does lark_ppcla capture both a 1 and a 0 with an
* ideal P pulse of flat top w and 20 ps ramps (PN its complement)?  Run from
* the project root after `make extract`, with PDK=ihp-sg13g2 and the kit's
* .spiceinit beside it, editing w and the corner lines (mos_tt, sf, fs):
*   ngspice -b tests/cases/review2/case4_capture.sp
.lib cornerMOSlv.lib mos_tt
.temp 25
.include build/extracted/lark_ppcla.spice
.param vdd=1.2 w=50p tr=20p
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vd1 D1 0 {vdd}
Vd0 D0 0 0
Vp P 0 PWL(0 0 100p 0 '100p+tr' {vdd} '100p+tr+w' {vdd} '100p+2*tr+w' 0)
Vpn PN 0 PWL(0 {vdd} 100p {vdd} '100p+tr' 0 '100p+tr+w' 0 '100p+2*tr+w' {vdd})
Xa D1 P PN Qa VDD VSS lark_ppcla
Xb D0 P PN Qb VDD VSS lark_ppcla
.ic v(xa.s)=0 v(xa.qy)={vdd} v(xa.fb)=0 v(Qa)=0 v(xb.s)={vdd} v(xb.qy)=0 v(xb.fb)={vdd} v(Qb)={vdd}
.options num_threads=1
.tran 1p 1n
.meas tran qa FIND v(Qa) AT=1n
.meas tran qb FIND v(Qb) AT=1n
.end
