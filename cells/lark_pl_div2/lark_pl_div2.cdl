* lark_pl_div2: schematic written by lark_prescaler.cdl from
* lark_prescaler/cells/lark_pl_div2.py and cells/lark_pl_div2/sizing.toml, with those of lark_pl_div2_core.
* Generated file: edit the sources, then `make cell-lark_pl_div2`.
.SUBCKT lark_pl_div2_core P PN Q VDD VSS
*.PININFO P:I PN:I Q:O VDD:B VSS:B
MNT s P D VSS sg13_lv_nmos m=1 w=0.500u l=0.130u ng=1
MPT s PN D VDD sg13_lv_pmos m=1 w=0.700u l=0.130u ng=1
MNF qy s VSS VSS sg13_lv_nmos m=1 w=0.500u l=0.130u ng=1
MPF qy s VDD VDD sg13_lv_pmos m=1 w=0.700u l=0.130u ng=1
MNO Q qy VSS VSS sg13_lv_nmos m=1 w=0.600u l=0.130u ng=1
MPO Q qy VDD VDD sg13_lv_pmos m=1 w=0.900u l=0.130u ng=1
MNB fb qy VSS VSS sg13_lv_nmos m=1 w=0.300u l=0.130u ng=1
MPB fb qy VDD VDD sg13_lv_pmos m=1 w=0.400u l=0.130u ng=1
MNG s PN fb VSS sg13_lv_nmos m=1 w=0.300u l=0.130u ng=1
MPG s P fb VDD sg13_lv_pmos m=1 w=0.400u l=0.130u ng=1
MND D db VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPD D db VDD VDD sg13_lv_pmos m=1 w=1.000u l=0.130u ng=1
MNE1 db qy ne1 VSS sg13_lv_nmos m=1 w=0.450u l=0.170u ng=1
MNE2 ne1 qy VSS VSS sg13_lv_nmos m=1 w=0.450u l=0.170u ng=1
MPE1 db qy pe1 VDD sg13_lv_pmos m=1 w=0.600u l=0.170u ng=1
MPE2 pe1 qy VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.170u ng=1
.ENDS
.SUBCKT lark_pl_div2 CK Q VDD VSS
*.PININFO CK:I Q:O VDD:B VSS:B
MNI1 CKB CK VSS VSS sg13_lv_nmos m=1 w=0.300u l=0.130u ng=1
MPI1 CKB CK VDD VDD sg13_lv_pmos m=1 w=0.500u l=0.130u ng=1
MNI2 CKI CKB VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPI2 CKI CKB VDD VDD sg13_lv_pmos m=1 w=1.200u l=0.130u ng=1
MND1 CKD CKI nd1 VSS sg13_lv_nmos m=1 w=0.400u l=0.140u ng=1
MND2 nd1 CKI nd2 VSS sg13_lv_nmos m=1 w=0.400u l=0.140u ng=1
MND3 nd2 CKI VSS VSS sg13_lv_nmos m=1 w=0.400u l=0.140u ng=1
MPD1 CKD CKI pd1 VDD sg13_lv_pmos m=1 w=1.200u l=0.140u ng=1
MPD2 pd1 CKI pd2 VDD sg13_lv_pmos m=1 w=1.200u l=0.140u ng=1
MPD3 pd2 CKI VDD VDD sg13_lv_pmos m=1 w=1.200u l=0.140u ng=1
MNA nand CKI na VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNB na CKD VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPA nand CKI VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.130u ng=1
MPB nand CKD VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.130u ng=1
MNO1 P nand VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPO1 P nand VDD VDD sg13_lv_pmos m=1 w=1.240u l=0.130u ng=1
MNC PN P VSS VSS sg13_lv_nmos m=1 w=0.600u l=0.130u ng=1
MPC PN P VDD VDD sg13_lv_pmos m=1 w=0.900u l=0.130u ng=1
xcore P PN Q VDD VSS lark_pl_div2_core
.ENDS
