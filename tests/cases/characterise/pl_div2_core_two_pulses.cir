* lark_pl_div2_core: two P pulses from the power-up state, corner tt.
* A plain deck, written apart from the characteriser's deck builder, for the
* second method of the core's P -> Q tables: P straight ramps of 10 ps from
* 20% to 80% (16.667 ps from 0 to 100%), rising at 100 ps and 1100 ps, each
* pulse @W@ ps wide at vdd/2; Q loaded by 3 fF.  PN comes from an inverter
* of the size of lark_pl_div2's complement inverter (MNC @WN@ um, MPC @WP@ um
* wide, @L@ um long), its gate on a copy of P's source, on a supply of its
* own, its output on PN through the 0 V source VPN.  Q rises on the first
* pulse from the .ic state and falls on the second.  P's and PN's charge
* over each pulse up to P's return edge (at @TURN@ ps and 1000 ps later),
* and the supply's charge over the first up to 1000 ps.  The test fills in
* @MODELS@, @NETLIST@, @IC@, @W@ (1.25 x the Liberty's minimum pulse width
* at 10 ps), @TURN@, @TURN2@, @WN@, @WP@ and @L@, and checks the pin order
* is P PN Q VDD VSS.
.lib @MODELS@ mos_tt
.temp 25
.include @NETLIST@
.param w=@W@p
VDD vdd 0 1.2
VINV vinv 0 1.2
VP p 0 PWL(0 0 100p 0 116.667p 1.2 {100p+w} 1.2 {116.667p+w} 0
+ 1100p 0 1116.667p 1.2 {1100p+w} 1.2 {1116.667p+w} 0)
VPC pc 0 PWL(0 0 100p 0 116.667p 1.2 {100p+w} 1.2 {116.667p+w} 0
+ 1100p 0 1116.667p 1.2 {1100p+w} 1.2 {1116.667p+w} 0)
XN pnd pc 0 0 sg13_lv_nmos w=@WN@u l=@L@u ng=1 m=1
XP pnd pc vinv vinv sg13_lv_pmos w=@WP@u l=@L@u ng=1 m=1
VPN pn pnd 0
X1 p pn q vdd 0 lark_pl_div2_core
CQ q 0 3f
.ic @IC@
.control
tran 0.5p 2000p 0 0.5p
meas tran drise trig v(p) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran dfall trig v(p) val=0.6 rise=2 targ v(q) val=0.6 fall=1
meas tran qp integ i(vp) from=95p to=@TURN@p
meas tran qpn integ i(vpn) from=95p to=@TURN@p
meas tran qp2 integ i(vp) from=1095p to=@TURN2@p
meas tran qpn2 integ i(vpn) from=1095p to=@TURN2@p
meas tran qdd integ i(vdd) from=95p to=1000p
print drise dfall qp qpn qp2 qpn2 qdd
.endc
.end
