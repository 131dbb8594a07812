* lark_pgen: schematic written by lark_prescaler.cdl from
* lark_prescaler/cells/lark_pgen.py and cells/lark_pgen/sizing.toml.
* Generated file: edit the sources, then `make cell-lark_pgen`.
.SUBCKT lark_pgen CK P PN VDD VSS
*.PININFO CK:I P:O PN:O VDD:B VSS:B
MND1 CKD CK nd1 VSS sg13_lv_nmos m=1 w=0.300u l=0.250u ng=1
MND2 nd1 CK VSS VSS sg13_lv_nmos m=1 w=0.300u l=0.250u ng=1
MPD1 CKD CK pd1 VDD sg13_lv_pmos m=1 w=0.400u l=0.250u ng=1
MPD2 pd1 CK VDD VDD sg13_lv_pmos m=1 w=0.400u l=0.250u ng=1
MNA PN CK na VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MNB na CKD VSS VSS sg13_lv_nmos m=1 w=0.740u l=0.130u ng=1
MPA PN CK VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.130u ng=1
MPB PN CKD VDD VDD sg13_lv_pmos m=1 w=0.600u l=0.130u ng=1
MNO1 P PN VSS VSS sg13_lv_nmos m=1 w=0.600u l=0.130u ng=1
MPO1 P PN VDD VDD sg13_lv_pmos m=1 w=1.000u l=0.130u ng=1
.ENDS
