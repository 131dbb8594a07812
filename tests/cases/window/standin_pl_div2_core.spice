* Stand-in for lark_pl_div2_core: lark_ppcla's devices and sizes
* (cells/lark_ppcla/lark_ppcla.cdl) with its output Q inverted back to D by
* an inverter of the feedback inverter's size.  Schematic level (the kit's
* device subcircuits with pre_layout areas), no parasitics.
.SUBCKT standin_pl_div2_core P PN Q VDD VSS
XMNT s P D VSS sg13_lv_nmos w=0.500u l=0.130u ng=1 m=1
XMPT s PN D VDD sg13_lv_pmos w=0.700u l=0.130u ng=1 m=1
XMNF qy s VSS VSS sg13_lv_nmos w=0.500u l=0.130u ng=1 m=1
XMPF qy s VDD VDD sg13_lv_pmos w=0.700u l=0.130u ng=1 m=1
XMNO Q qy VSS VSS sg13_lv_nmos w=0.600u l=0.130u ng=1 m=1
XMPO Q qy VDD VDD sg13_lv_pmos w=0.900u l=0.130u ng=1 m=1
XMNB fb qy VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMPB fb qy VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMNG s PN fb VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMPG s P fb VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
XMNI D Q VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1 m=1
XMPI D Q VDD VDD sg13_lv_pmos w=0.400u l=0.130u ng=1 m=1
.ENDS
