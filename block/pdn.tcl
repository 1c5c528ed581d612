# ----------------------------------------------------------------------------------------------
# pdn.tcl: supply grid of the glue block
# ----------------------------------------------------------------------------------------------

# The platform's grid draws a TopMetal ring in the core margin, where its via stacks meet the
# block's Metal3 pins. A block inside a larger chip takes its supply from straps instead, so this
# grid has followpin rails and TopMetal1 straps only.

# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Rails and straps
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {30.24} -offset {7.56}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
