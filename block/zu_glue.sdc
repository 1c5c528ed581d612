# ----------------------------------------------------------------------------------------------
# zu_glue.sdc: clock and port constraints of the glue block
# ----------------------------------------------------------------------------------------------

current_design zu_glue

set clk_name      core_clock
set clk_port_name CLK
set clk_period    5.0
set clk_io_pct    0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]

# Ports
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]

# Hold latches
# WL and WLB of the write-data hold latches come from separate kit cells, so WLB may rise after WL
# falls. The bit latch's Liberty holds D against WL alone, with WLB on time. Add the latch's hold with
# WLB 80 ps late (skew_hold_ps) less its Liberty hold, at the skew bench's 30 ps slews, as hold
# uncertainty on every WL pin. The lesser Liberty hold of the two data edges is taken, and the
# larger excess of tt and ss.
set hold_latch_uncertainty 0.064
set_clock_uncertainty -hold $hold_latch_uncertainty [get_pins -hierarchical */WL]
