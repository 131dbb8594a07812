* Stand-in for lark_pl_div2: lark_pgen (its extracted netlist, included
* beside this file) driving the stand-in core.  P and PN are x1.P and x1.PN.
.SUBCKT standin_pl_div2 CK Q VDD VSS
X1 CK P PN VDD VSS lark_pgen
XC P PN Q VDD VSS standin_pl_div2_core
.ENDS
