* lark_tspc_div2: CK rising, Q rising from the power-up state, corner tt.
* A plain deck, written apart from the characteriser's deck builder, for its
* table-point test: CK a straight ramp of 40 ps from 20% to 80%
* (66.667 ps from 0 to 100%) starting at 100 ps; Q loaded by 3 fF.  The test
* fills in @MODELS@ (the kit's cornerMOSlv.lib) and @NETLIST@ (the extracted
* netlist) and checks the subcircuit's pin order is CK Q VDD VSS.
.lib @MODELS@ mos_tt
.temp 25
.include @NETLIST@
VDD vdd 0 1.2
VCK ck 0 PWL(0 0 100p 0 166.667p 1.2)
X1 ck q vdd 0 lark_tspc_div2
CQ q 0 3f
* power-up state: qb high, Q low, X = !qb low, Y precharged
.ic v(x1.qb)=1.2 v(q)=0 v(x1.x)=0 v(x1.y)=1.2
.control
tran 0.5p 700p 0 0.5p
meas tran delay trig v(ck) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran slew trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1
print delay slew
.endc
.end
