source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set setup_uncertainty 0.2
set_clock_uncertainty -setup $setup_uncertainty [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]  ;# 10 fF, a level shifter input and its wire

# PORT BUDGETS
set outside [at_mean_arrival clk]
set inputs [get_ports {en wake_cycles[*]}]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set output_max 2.0
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# EXCEPTIONS
# en is asynchronous. Its fall clears every flop at once, and at its rise only the
# synchroniser's first stage can go metastable, because the second stage's data is
# still 0 and the wake counter is held by bias_en, which stays low until the second edge.
set_false_path -from [get_ports en]

# wake_cycles is strapped and only changes while en is low, when every flop is clear.
set_false_path -from [get_ports {wake_cycles[*]}]

# tail2_on is tail2_en returned through the level shifter, with no fixed relation to
# clk, so it arrives unclocked. ready follows it through one gate. The bound holds
# that path to 1 ns, and adds ready's output budget and the setup uncertainty, which
# the timer takes off every path into ready.
set_input_delay 0.0 [get_ports tail2_on]
set_max_delay [expr {1.0 + $output_max + $setup_uncertainty}] -from [get_ports tail2_on] -to [get_ports ready]
set_false_path -hold -from [get_ports tail2_on]
