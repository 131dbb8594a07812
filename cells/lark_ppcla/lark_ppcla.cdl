* lark_ppcla: schematic written by lark_prescaler.cdl from
* lark_prescaler/cells/lark_ppcla.py and cells/lark_ppcla/sizing.toml.
* Generated file: edit the sources, then `make cell-lark_ppcla`.
.SUBCKT lark_ppcla D P PN Q VDD VSS
*.PININFO D:I P:I PN:I Q:O VDD:B VSS:B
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
.ENDS
