# Counter constraints

# Clocks
create_clock -name CLK_REF -period 25.0 [get_ports clk_ref]
create_clock -name DIV -period 5.0 [get_ports div]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DIV has no phase relation to the reference. Signals between the domains pass
# two-flop synchronisers, apart from the clear of the DIV registers, which is
# released while their inputs are held.
set_clock_groups -name domains -asynchronous -group [get_clocks CLK_REF] -group [get_clocks DIV]

# Propagate clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Reference-domain ports
# START and the reset release are synchronised inside, and WIN is sampled on
# the START edge, so they are timed against CLK_REF like ordinary inputs.
set ref_inputs [get_ports {rst_n start win[*]}]
set_input_delay -clock CLK_REF -max 5.0 $ref_inputs
set_input_delay -clock CLK_REF -min 0.5 $ref_inputs
set_output_delay -clock CLK_REF -max 5.0 [get_ports done]
set_output_delay -clock CLK_REF -min 0.0 [get_ports done]

# DIV-domain ports
set div_outputs [get_ports {count[*] overflow}]
set_output_delay -clock DIV -max 1.0 $div_outputs
set_output_delay -clock DIV -min 0.0 $div_outputs

# Derate cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
