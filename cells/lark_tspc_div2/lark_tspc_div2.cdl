* lark_tspc_div2: schematic written by lark_prescaler.cdl from
* lark_prescaler/cells/lark_tspc_div2.py and cells/lark_tspc_div2/sizing.toml.
* Generated file: edit the sources, then `make cell-lark_tspc_div2`.
.SUBCKT lark_tspc_div2 CK Q VDD VSS
*.PININFO CK:I Q:O VDD:B VSS:B
MP1 n1 qb VDD VDD sg13_lv_pmos m=1 w=1.150u l=0.130u ng=1
MP2 X CK n1 VDD sg13_lv_pmos m=1 w=0.790u l=0.130u ng=1
MN1 X qb VSS VSS sg13_lv_nmos m=1 w=0.780u l=0.130u ng=1
MP3 Y CK VDD VDD sg13_lv_pmos m=1 w=0.630u l=0.130u ng=1
MN2 Y X n2 VSS sg13_lv_nmos m=1 w=0.920u l=0.130u ng=1
MN3 n2 CK VSS VSS sg13_lv_nmos m=1 w=0.660u l=0.130u ng=1
MP4 qb Y VDD VDD sg13_lv_pmos m=1 w=1.150u l=0.130u ng=1
MN4 qb CK n3 VSS sg13_lv_nmos m=1 w=0.660u l=0.130u ng=1
MN5 n3 Y VSS VSS sg13_lv_nmos m=1 w=0.920u l=0.130u ng=1
MPI Q qb VDD VDD sg13_lv_pmos m=1 w=0.790u l=0.130u ng=1
MNI Q qb VSS VSS sg13_lv_nmos m=1 w=0.530u l=0.130u ng=1
.ENDS
