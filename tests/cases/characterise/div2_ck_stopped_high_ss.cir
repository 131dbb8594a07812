* lark_tspc_div2: CK stopped high after the edge that made Q = 0, corner ss.
* A plain deck, written apart from the characteriser's DC leakage deck, for
* the stopped-clock test: the transient runs from the state the edge left
* (Y evaluated low, X low, qb high) until the dynamic nodes have settled, and
* the supply current is averaged over its last tenth.  The test fills in
* @MODELS@ (the kit's cornerMOSlv.lib) and @NETLIST@ (the extracted netlist)
* and checks the subcircuit's pin order is CK Q VDD VSS.
.lib @MODELS@ mos_ss
.temp 125
.include @NETLIST@
VDD vdd 0 1.08
VCK ck 0 1.08
X1 ck q vdd 0 lark_tspc_div2
CQ q 0 1f
.ic v(x1.qb)=1.08 v(q)=0 v(x1.x)=0 v(x1.y)=0
.control
tran 2e-8 1e-4 0 2e-8 uic
meas tran isupply avg i(vdd) from=9e-5 to=1e-4
meas tran qend find v(q) at=1e-4
print isupply qend
.endc
.end
