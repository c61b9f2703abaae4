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
set inputs [get_ports {wake_cycles[*]}]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set output_max 2.0
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# EXCEPTIONS
# en is asynchronous, so it has no clocked input delay and its paths are bounded against
# an ideal clock. Its fall clears every flop, and the clear must bring bias_en, tail2_en
# and ready low within 2 ns, under half a clock period, so that a host that drops en at
# one clk edge finds ready low at the next. The timer takes the output budget off a path
# delay bound as well, so it is added back.
set clear_bound 2.0
set_input_delay 0.0 [get_ports en]
set_max_delay [expr {$clear_bound + $output_max}] -ignore_clock_latency -from [get_ports en] -to [all_outputs]

# The release must reach every reset pin within the same 2 ns less the recovery time,
# and no sooner than the removal time. Seen at en, every flop then takes a release in
# the 2 ns before a clk edge, so no two flops take it more than one edge apart. That is
# harmless, because only the synchroniser's first stage can go metastable: the second
# stage's data is still 0, and the wake counter is held by bias_en, which stays low
# until the second edge.
set reset_pins [all_registers -async_pins]
set_max_delay $clear_bound -ignore_clock_latency -from [get_ports en] -to $reset_pins
set_min_delay 0.0 -ignore_clock_latency -from [get_ports en] -to $reset_pins

# bias_good arrives from the vcca side with no relation to clk, and its only load is the
# first stage of its synchroniser. Its delay to that stage is bounded like the clear's. The
# input delay names clk only so that the timer counts the stage's D pin as constrained, since
# the bound replaces the clocked check.
set_input_delay 0.0 -clock clk [get_ports bias_good]
set_max_delay $clear_bound -ignore_clock_latency -from [get_ports bias_good]
set_false_path -hold -from [get_ports bias_good]

# wake_cycles is strapped and only changes while en is low, when every flop is clear.
set_false_path -from [get_ports {wake_cycles[*]}]

# tail2_on is tail2_en returned through the level shifter, with no fixed relation to
# clk, so it arrives unclocked. ready follows it through one gate. The bound holds
# that path to 1 ns, and adds ready's output budget and the setup uncertainty, which
# the timer takes off every path into ready.
set_input_delay 0.0 [get_ports tail2_on]
set_max_delay [expr {1.0 + $output_max + $setup_uncertainty}] -from [get_ports tail2_on] -to [get_ports ready]
set_false_path -hold -from [get_ports tail2_on]
