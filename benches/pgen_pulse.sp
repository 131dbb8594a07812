* lark_pgen: width of the pulse at P after a rising CK, loaded by one
* lark_ppcla P/PN pair as fixture (the design reference, section 5).  signoff
* supplies the corner's models, temperature, vdd and the extracted cells.
*
* CK: a 40 ps linear edge (0 to 100%) from a PWL source; the second rising
* edge is measured, so the first settles the delay stack.  The width is the
* time P spends above vdd/2 in that window: a runt pulse gives 0, a figure
* that fails the row, never a void run.  In the same window PN's time below
* vdd/2 is P's complement, and just before the edge P idles low and PN high:
* P and PN swapped, or PN not following P, fail those rows.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vck CK 0 PWL(0 0 200p 0 240p {vdd} 1.2n {vdd} 1.24n 0 2.2n 0 2.24n {vdd} 3.2n {vdd})
X1 CK P PN VDD VSS lark_pgen
Xf VSS P PN QF VDD VSS lark_ppcla
Bhi HI 0 V = v(P) > vdd/2 ? 1 : 0
Blo LO 0 V = v(PN) < vdd/2 ? 1 : 0
.tran 1p 3.2n 0 1p
.meas tran t_hi INTEG v(HI) FROM=2.2n TO=3.2n
.meas tran t_lo INTEG v(LO) FROM=2.2n TO=3.2n
.meas tran pulse_ps PARAM='t_hi*1e12'
.meas tran pn_low_ps PARAM='t_lo*1e12'
.meas tran pn_mismatch PARAM='abs(t_hi - t_lo)/max(t_hi, 1e-12)'
.meas tran v_p_idle FIND v(P) AT=2.19n
.meas tran v_pn_idle FIND v(PN) AT=2.19n
.meas tran p_idle_low PARAM='1 - v_p_idle/vdd'
.meas tran pn_idle_high PARAM='v_pn_idle/vdd'
.end
