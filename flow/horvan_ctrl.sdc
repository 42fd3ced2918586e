# horvan_ctrl at 12 MHz

set period 83.333

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
# Every output drives a kit buffer beside the analog block, with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port budgets
# Delays count from the mean clock arrival at the registers once the tree is
# built, because the comparator runs on CMPCK from that same tree.
source $::env(CLOCK_ARRIVAL_TCL)
set outside [at_mean_arrival clk]

# CMPQ settles in the high half after CMPCK rises and is taken on the falling
# edge, so the comparator gets 33 ns of the 42 ns half period.
set_input_delay {*}$outside -max [expr {0.4 * $period}] [get_ports CMPQ]
set_input_delay {*}$outside -min 0.0 [get_ports CMPQ]

# EN and TEST are synchronised and TSEL is steady at a TEST edge, so their
# budget only bounds the wiring. RST_N is timed for a synchronous release.
set system_inputs [get_ports {RST_N EN TEST TSEL[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $system_inputs
set_input_delay {*}$outside -min 0.0 $system_inputs

# Outputs are launched on both edges, so the budget is taken against both.
# Each must settle within 5 ns of the edge that moves it.
set settle 5.0
set_output_delay {*}$outside -max [expr {$period / 2 - $settle}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -max [expr {$period / 2 - $settle}] [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 [all_outputs]
