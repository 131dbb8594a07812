* lark_pgen: width of the pulse at P after a rising CK, loaded by one
* lark_ppcla P/PN pair as fixture (architecture, section 2).  signoff supplies
* the corner's models, temperature, vdd and the extracted cells.
*
* CK: a 40 ps linear edge (0 to 100%) from a PWL source; the second rising
* edge is measured, so the first settles the delay stack.  The width is the
* time P spends above vdd/2 in that window: a runt pulse gives 0, a figure
* that fails the row, never a void run.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vck CK 0 PWL(0 0 200p 0 240p {vdd} 1.2n {vdd} 1.24n 0 2.2n 0 2.24n {vdd} 3.2n {vdd})
X1 CK P PN VDD VSS lark_pgen
Xf VSS P PN QF VDD VSS lark_ppcla
Bhi HI 0 V = v(P) > vdd/2 ? 1 : 0
.tran 1p 3.2n 0 1p
.meas tran t_hi INTEG v(HI) FROM=2.2n TO=3.2n
.meas tran pulse_ps PARAM='t_hi*1e12'
.end
