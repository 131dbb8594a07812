* lark_pl_div2_core: one P pulse into two copies, corner tt.
* A plain deck for the second method of the core's minimum pulse width: P
* straight ramps of 10 ps from 20% to 80%, rising at 100 ps, @W@ ps wide at
* vdd/2.  Each copy's PN comes from its own inverter of the size of
* lark_pl_div2's complement inverter (MNC @WN@ um, MPC @WP@ um wide, @L@ um
* long), its gate on a copy of P's source, on a supply of its own.  Copy 1
* starts with Q = 0, copy 2 with Q = 1; each Q loaded by 0.5 fF (the grid's
* least load, as in the characteriser's probes).  The test fills in
* @MODELS@, @NETLIST@, @IC@, @W@, @WN@, @WP@ and @L@, and reads each copy's
* Q at its extreme after the pulse starts.
.lib @MODELS@ mos_tt
.temp 25
.include @NETLIST@
.param w=@W@p
VDD vdd 0 1.2
VINV vinv 0 1.2
VP p 0 PWL(0 0 100p 0 116.667p 1.2 {100p+w} 1.2 {116.667p+w} 0)
VPC pc 0 PWL(0 0 100p 0 116.667p 1.2 {100p+w} 1.2 {116.667p+w} 0)
XN1 pn1 pc 0 0 sg13_lv_nmos w=@WN@u l=@L@u ng=1 m=1
XP1 pn1 pc vinv vinv sg13_lv_pmos w=@WP@u l=@L@u ng=1 m=1
XN2 pn2 pc 0 0 sg13_lv_nmos w=@WN@u l=@L@u ng=1 m=1
XP2 pn2 pc vinv vinv sg13_lv_pmos w=@WP@u l=@L@u ng=1 m=1
X1 p pn1 q1 vdd 0 lark_pl_div2_core
X2 p pn2 q2 vdd 0 lark_pl_div2_core
CQ1 q1 0 0.5f
CQ2 q2 0 0.5f
.ic @IC@
.control
tran 0.5p 800p 0 0.5p
meas tran q1max max v(q1) from=100p to=790p
meas tran q2min min v(q2) from=100p to=790p
print q1max q2min
.endc
.end
