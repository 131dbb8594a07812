* lark_tspc_div23: schematic written by lark_prescaler.cdl from
* lark_prescaler/cells/lark_tspc_div23.py and cells/lark_tspc_div23/sizing.toml.
* Generated file: edit the sources, then `make cell-lark_tspc_div23`.
.SUBCKT lark_tspc_div23 CK MC Q VDD VSS
*.PININFO CK:I MC:I Q:O VDD:B VSS:B
MP11 a1 d1 VDD VDD sg13_lv_pmos m=1 w=1.240u l=0.130u ng=1
MP12 x1 CK a1 VDD sg13_lv_pmos m=1 w=1.040u l=0.130u ng=1
MN11 x1 d1 VSS VSS sg13_lv_nmos m=1 w=0.600u l=0.130u ng=1
MP13 y1 CK VDD VDD sg13_lv_pmos m=1 w=0.500u l=0.130u ng=1
MN12 y1 x1 b1 VSS sg13_lv_nmos m=1 w=0.920u l=0.130u ng=1
MN13 b1 CK VSS VSS sg13_lv_nmos m=1 w=0.800u l=0.130u ng=1
MP14 qb1 y1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=0.130u ng=1
MN14 qb1 CK c1 VSS sg13_lv_nmos m=1 w=0.540u l=0.130u ng=1
MN15 c1 y1 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP21 x2 CK e2 VDD sg13_lv_pmos m=1 w=1.020u l=0.130u ng=1
MP22 e2 qb2 VDD VDD sg13_lv_pmos m=1 w=1.200u l=0.130u ng=1
MP23 f2 MCB VDD VDD sg13_lv_pmos m=1 w=1.200u l=0.130u ng=1
MP24 e2 qb1 f2 VDD sg13_lv_pmos m=1 w=1.200u l=0.130u ng=1
MN21 x2 qb2 d2 VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MN22 d2 MCB VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MN23 d2 qb1 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MP25 y2 CK VDD VDD sg13_lv_pmos m=1 w=0.500u l=0.130u ng=1
MN24 y2 x2 g2 VSS sg13_lv_nmos m=1 w=0.920u l=0.130u ng=1
MN25 g2 CK VSS VSS sg13_lv_nmos m=1 w=0.800u l=0.130u ng=1
MP26 qb2 y2 VDD VDD sg13_lv_pmos m=1 w=1.000u l=0.130u ng=1
MN26 qb2 CK h2 VSS sg13_lv_nmos m=1 w=0.540u l=0.130u ng=1
MN27 h2 y2 VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPD d1 qb2 VDD VDD sg13_lv_pmos m=1 w=0.400u l=0.130u ng=1
MND d1 qb2 VSS VSS sg13_lv_nmos m=1 w=0.300u l=0.130u ng=1
MPO1 Q qb2 VDD VDD sg13_lv_pmos m=1 w=0.620u l=0.130u ng=1
MNO1 Q qb2 VSS VSS sg13_lv_nmos m=1 w=0.400u l=0.130u ng=1
MPO2 Q qb2 VDD VDD sg13_lv_pmos m=1 w=0.620u l=0.130u ng=1
MNO2 Q qb2 VSS VSS sg13_lv_nmos m=1 w=0.400u l=0.130u ng=1
MPM MCB MC VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.130u ng=1
MNM MCB MC VSS VSS sg13_lv_nmos m=1 w=0.400u l=0.130u ng=1
.ENDS
