# Run from the project's root by `make block`, whose lark_prescaler.block
# sets the environment.

set out $::env(BLOCK_DIR)
set kit $::env(KIT_DIR)
source $out/cells.tcl

set_thread_count $::env(BLOCK_THREADS)

# libraries and netlist
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef lef/lark_site.lef
foreach lef $lark_lefs {
  read_lef $lef
}
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $::env(LARK_LIB)
read_verilog $out/lark_block.v
link_design lark_block
read_sdc $out/lark_block.sdc

# floorplan: CoreSite rows and the slices' double rows together, 4 um
# around the core for the ring
initialize_floorplan -site CoreSite -additional_sites lark_dsite \
  -utilization 30 -aspect_ratio 1 -core_space 4
source flow/block/tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2

# power grid
source flow/block/pdn.tcl
pdngen

# placement
global_placement -density 0.5
detailed_placement
optimize_mirroring
check_placement -verbose
filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 30
detailed_route -droute_end_iter 64 -output_drc $out/route_drc.rpt -verbose 0
set drc [detailed_route_num_drvs]
if {$drc != 0} {
  error "detailed_route left $drc violations ($out/route_drc.rpt)"
}

# views
write_def $out/lark_block.def
write_db $out/lark_block.odb
write_verilog $out/lark_block_routed.v
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/lark_block.spef

# figures, read by lark_prescaler.block
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
set cells 0
set fillers 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[string match sg13g2_fill_* [$master getName]]} {
    incr fillers
  } else {
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($dbu) / $dbu}]
  }
}
puts "block: die_x_um [expr {[$die dx] / double($dbu)}]"
puts "block: die_y_um [expr {[$die dy] / double($dbu)}]"
puts "block: core_um2 [expr {[$core dx] * [$core dy] / double($dbu) / $dbu}]"
puts "block: cell_um2 $cell_area"
puts "block: instances $cells"
puts "block: fillers $fillers"
report_wire_length -net * -detailed_route -summary
