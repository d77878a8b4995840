# Power grid of kp_block: Metal1 rails on the rows, TopMetal1 straps over them
# (the block pins VDD/VSS).  The platform's grid (a TopMetal core ring) wants a
# far larger core than this block's.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {16.0} -offset {6.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
