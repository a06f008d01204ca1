# auris_ctrl timing
current_design auris_ctrl

# 10 MS/s, the stretch rate
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set tester_inputs [get_ports {rst_n trim_start error_valid gain_error[*] code_load code_in[*]}]
set latch_inputs [get_ports {dp dm}]
set trim_outputs [get_ports {trim4 trim3 trim2 trim1 trim0 force_d0}]
set logic_outputs [get_ports {decision_p decision_m trim_busy trim_done}]

# port electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The latches resolve just after the ph1e fall, about half a period after the rising edge of clk.
set_input_delay -clock clk -max [expr {0.55 * $clk_period}] $latch_inputs
# They hold until the next ph1e fall, again about half a period after the edge.
set_input_delay -clock clk -min [expr {0.40 * $clk_period}] $latch_inputs

# Tester and back end launch on clk and may take up to 30 % of the period to arrive.
set_input_delay -clock clk -max [expr {0.30 * $clk_period}] $tester_inputs
# Their own registers and wiring keep them at least 5 % of the period after the edge.
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] $tester_inputs

# The trim decoder and capacitor switches must settle within the sample phase.
set_output_delay -clock clk -max [expr {0.40 * $clk_period}] $trim_outputs
# Digital correction and the tester capture on the next edge.
set_output_delay -clock clk -max [expr {0.30 * $clk_period}] $logic_outputs
# The receivers sample on the same edge of clk and need no hold time beyond it.
set_output_delay -clock clk -min 0 [all_outputs]

# derates on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
