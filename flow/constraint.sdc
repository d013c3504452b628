# ----------------------------------------------------------------------------
# constraint.sdc  Halm logic timing constraints (ps, fF)
# ----------------------------------------------------------------------------
current_design halm_logic

set clock_period  3333
set input_max     1000
set input_min       20
set output_max    1000
set output_min       0
set port_load        2

# ----------------------------------------------------------------------------
# clock
# ----------------------------------------------------------------------------
# clk_logic is the reference divided by four, 300 MHz at the 1.2 GHz end
create_clock -name clk_logic -period $clock_period [get_ports clk_logic]

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------
set data_inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load $port_load [all_outputs]

set_input_delay  -clock clk_logic -max $input_max  $data_inputs
set_input_delay  -clock clk_logic -min $input_min  $data_inputs
set_output_delay -clock clk_logic -max $output_max [all_outputs]
set_output_delay -clock clk_logic -min $output_min [all_outputs]

# ----------------------------------------------------------------------------
# asynchronous inputs
# ----------------------------------------------------------------------------
# late, window, drift_low and drift_high come from the phase detector and the
# drift monitor and reach only the first flop of their two-flop synchronisers.
set_false_path -from [get_ports {late window drift_low drift_high}]

# rst_n and ref_lost clear the reset synchronisers without a clock, and their
# release is retimed there, so only the paths from the synchronisers are timed.
set_false_path -from [get_ports {rst_n ref_lost}]

# ----------------------------------------------------------------------------
# derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
