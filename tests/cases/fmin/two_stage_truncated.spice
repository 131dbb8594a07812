* two_stage.spice cut off before its .ENDS.
.SUBCKT two_stage CK A Y VDD VSS
XMP1 n1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMP2 x CK n1 VDD sg13_lv_pmos w=1.0u l=0.13u
XMN1 x A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
