* lark_pl_div2: two rising CK edges from the power-up state, corner tt.
* A plain deck, written apart from the characteriser's deck builder, for the
* second method of lark_pl_div2's CK -> Q tables: CK straight ramps of 40 ps
* from 20% to 80% (66.667 ps from 0 to 100%), rising at 100 ps and 1100 ps,
* falling at 600 ps; Q loaded by 3 fF.  Q rises on the first edge from the
* .ic state and falls on the second from where the first left it.  The test
* fills in @MODELS@, @NETLIST@ and @IC@ (the power-up nets of the cells
* configuration) and checks the subcircuit's pin order is CK Q VDD VSS.
.lib @MODELS@ mos_tt
.temp 25
.include @NETLIST@
VDD vdd 0 1.2
VCK ck 0 PWL(0 0 100p 0 166.667p 1.2 600p 1.2 666.667p 0 1100p 0 1166.667p 1.2)
X1 ck q vdd 0 lark_pl_div2
CQ q 0 3f
.ic @IC@
.control
tran 0.5p 2000p 0 0.5p
meas tran drise trig v(ck) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran dfall trig v(ck) val=0.6 rise=2 targ v(q) val=0.6 fall=1
print drise dfall
.endc
.end
