* two_stage.spice with stage 2's foot a device of no MOS model.
.SUBCKT two_stage CK A Y VDD VSS
XMP1 n1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMP2 x CK n1 VDD sg13_lv_pmos w=1.0u l=0.13u
XMN1 x A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP3 Y CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN2 Y x n2 VSS sg13_lv_nmos w=0.9u l=0.13u
XMN3 n2 CK VSS VSS rppd w=0.8u l=0.13u
.ENDS
