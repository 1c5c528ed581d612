# ----------------------------------------------------------------------------------------------
# tapcell.tcl: zu_end taps and row ends of the glue block
# ----------------------------------------------------------------------------------------------

if {![info exists ::env(TAP_SPACING)] || ![string is double -strict $::env(TAP_SPACING)]} {
  error "tapcell.tcl: TAP_SPACING is not set to a number"
}

# The checkerboard puts a row's taps two distances apart, and the row ends get a zu_end of their
# own, so no gap in a row exceeds the spacing.
cut_rows
tapcell -distance [expr {$::env(TAP_SPACING) / 2.0}] -tapcell_master zu_end -endcap_master zu_end
