* lark_pgen: schematic written by lark_prescaler.cdl from
* lark_prescaler/cells/lark_pgen.py and cells/lark_pgen/sizing.toml.
* Generated file: edit the sources, then `make cell-lark_pgen`.
.SUBCKT lark_pgen CK P PN VDD VSS
*.PININFO CK:I P:O PN:O VDD:B VSS:B
MND1 CKD CK nd1 VSS sg13_lv_nmos m=1 w=0.300u l=0.300u ng=1
MND2 nd1 CK VSS VSS sg13_lv_nmos m=1 w=0.300u l=0.300u ng=1
MPD1 CKD CK pd1 VDD sg13_lv_pmos m=1 w=0.400u l=0.300u ng=1
MPD2 pd1 CK VDD VDD sg13_lv_pmos m=1 w=0.400u l=0.300u ng=1
MNA nand CK na VSS sg13_lv_nmos m=1 w=0.920u l=0.130u ng=1
MNB na CKD VSS VSS sg13_lv_nmos m=1 w=0.920u l=0.130u ng=1
MPA nand CK VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.130u ng=1
MPB nand CKD VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.130u ng=1
MNO1 P nand VSS VSS sg13_lv_nmos m=1 w=0.600u l=0.130u ng=1
MPO1 P nand VDD VDD sg13_lv_pmos m=1 w=1.000u l=0.130u ng=1
MNC PN P VSS VSS sg13_lv_nmos m=1 w=0.400u l=0.130u ng=1
MPC PN P VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.130u ng=1
.ENDS
