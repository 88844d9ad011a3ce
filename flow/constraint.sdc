source /opt/signoff/sdc.tcl

create_clock -name clk -period 20 [get_ports clk]

# kit buffers at every port
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5 % derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# budgets from the mean clock arrival once the tree exists
set outside [at_mean_arrival clk]

# band is static and cal_en comes from an off-chip register, so both get 20 % of the period for clock to
# output and the board. cal_en clears asynchronously, and this budget sets its recovery and removal checks.
set_input_delay {*}$outside -max 4 [get_ports {cal_en band*}]
set_input_delay {*}$outside -min 0 [get_ports {cal_en band*}]

# cmp_clk rises on the falling edge, and the comparator with its SR latch and buffer answers within 7 ns.
# That leaves 3 ns before cmp is sampled.
set_input_delay {*}$outside -clock_fall -max 7 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# the code must be out by mid-phase, because the array's switches take up to 10 ns to settle
set_output_delay {*}$outside -max 10 [get_ports {code* done}]
set_output_delay {*}$outside -min 0 [get_ports {code* done}]

# the switch and comparator clocks change at both edges and must be out within 5 ns of either
set switches [get_ports {det_rst det_sela det_selb cmp_clk}]
set_output_delay {*}$outside -max 5 $switches
set_output_delay {*}$outside -min 0 $switches
set_output_delay {*}$outside -clock_fall -max 5 -add_delay $switches
set_output_delay {*}$outside -clock_fall -min 0 -add_delay $switches
