# A Metal3 and Metal2 core ring, and Metal1 follow-pins extended to it.  No
# via stack stands inside the core: a rail's Metal3 via pad would come too
# close to a slice's Metal3 clock strip (M3.b, the design reference, section 1).
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_ring -grid core -layers {Metal3 Metal2} -widths {1.0 1.0} -spacings {0.6 0.6} -core_offsets {0.6 0.6}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal2}
add_pdn_connect -grid core -layers {Metal2 Metal3}
