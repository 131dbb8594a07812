* lark_tspc_div2, cut off after its first device
.SUBCKT lark_tspc_div2 CK VDD Q VSS
Xk1 Q qb VSS VSS sg13_lv_nmos w=6e-07 l=1.3e-07
