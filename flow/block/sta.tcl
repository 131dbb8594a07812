# The lines that start with "block:" and "worst slack" are read by
# lark_prescaler.block.
set out $::env(BLOCK_DIR)
source $out/cells.tcl

read_liberty $::env(KIT_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $::env(LARK_LIB)
read_verilog $out/lark_block_routed.v
link_design lark_block
read_sdc $out/lark_block.sdc
read_spef $out/lark_block.spef

report_clock_properties
report_checks -path_delay min_max -group_path_count 3 -digits 4
check_setup -verbose
report_parasitic_annotation -report_unannotated

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach cell $lark_cells {
  foreach pin [get_pins u_$cell/*] {
    set name [get_full_name $pin]
    puts "block: pin $name [get_property $pin direction]\
      [get_property $pin slack_max] [get_property $pin slack_min]"
  }
}
