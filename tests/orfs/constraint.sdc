# =============================================================================
# constraint.sdc : clock of the ORFS test design
# =============================================================================
# The period is tight for the adder, so timing repair works on the filter paths.
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  0.2 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.2 -clock clk [all_outputs]
