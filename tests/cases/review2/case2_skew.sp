* Second review, case 2: the skew between PN and P at lark_pgen's outputs,
* loaded by one lark_ppcla P/PN pair.  Run from the project root after
* `make extract`, with PDK=ihp-sg13g2 and the kit's .spiceinit beside it:
*   ngspice -b tests/cases/review2/case2_skew.sp
* Corner lines below: mos_tt 1.20 V 25 C; edit .lib/.param/.temp for sf, fs.
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 25
.include build/extracted/lark_pgen.spice
.include build/extracted/lark_ppcla.spice
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vck CK 0 PWL(0 0 200p 0 240p {vdd} 1.2n {vdd} 1.24n 0 2.2n 0 2.24n {vdd} 3.2n {vdd})
X1 CK P PN VDD VSS lark_pgen
Xf VSS P PN QF VDD VSS lark_ppcla
.options num_threads=1
.tran 1p 3.2n 0 1p
.meas tran pw TRIG v(P) VAL='vdd/2' RISE=2 TARG v(P) VAL='vdd/2' FALL=2
.meas tran skew_open TRIG v(PN) VAL='vdd/2' FALL=2 TARG v(P) VAL='vdd/2' RISE=2
.meas tran skew_close TRIG v(PN) VAL='vdd/2' RISE=2 TARG v(P) VAL='vdd/2' FALL=2
.end
