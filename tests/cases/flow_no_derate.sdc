###############################################################################
# Created by write_sdc
###############################################################################
current_design ta_cal
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {band[0]}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {band[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {band[1]}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {band[1]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {cal_en}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {cal_en}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {cmp}]
set_input_delay 7.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {cmp}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {cmp_clk}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {cmp_clk}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {cmp_clk}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {cmp_clk}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {code[0]}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {code[1]}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {code[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {code[2]}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {code[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {code[3]}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {code[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_rst}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_rst}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_rst}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_rst}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_sela}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_sela}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_sela}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_sela}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_selb}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_selb}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_selb}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {det_selb}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {done}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {enable_sync$_DFF_PN0_/CLK}] [get_ports {done}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {cmp_clk}]
set_load -pin_load 0.0100 [get_ports {det_rst}]
set_load -pin_load 0.0100 [get_ports {det_sela}]
set_load -pin_load 0.0100 [get_ports {det_selb}]
set_load -pin_load 0.0100 [get_ports {done}]
set_load -pin_load 0.0100 [get_ports {code[3]}]
set_load -pin_load 0.0100 [get_ports {code[2]}]
set_load -pin_load 0.0100 [get_ports {code[1]}]
set_load -pin_load 0.0100 [get_ports {code[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cal_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {band[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {band[0]}]
###############################################################################
# Design Rules
###############################################################################
