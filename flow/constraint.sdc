current_design polfrac_logic

# reference, 150 MHz
set period 6.667
create_clock -name reference -period $period [get_ports reference]

# The count clock is the prescaler's output, the oscillator over 32 during a count; 6 ns covers
# the divider's 5 GHz limit.
create_clock -name count_clock -period 6.0 [get_ports count_clock]

# the count crosses as a Gray code and the prescaler's state through two flip-flops
set_clock_groups -asynchronous -group reference -group count_clock
set_input_delay 0 -clock count_clock [get_ports {prescaler[*]}]
set_false_path -from [get_ports {prescaler[*]}]

# The accumulator's started flop rises once, at the first edge after reset, while the fraction word and the
# lead register still hold their resets of zero, so its choice of the multiplier's operand changes no value.
set_false_path -from [get_cells accumulator/started*]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port, lock and calibration flags, and static controls of the analog blocks
set port_delay [expr 0.2 * $period]
set_input_delay $port_delay -clock reference [get_ports {rst_n we addr* wdata*}]
set_output_delay $port_delay -clock reference [get_ports {rdata* lock lol cal_done cal_fail cal_incomplete}]
set_output_delay $port_delay -clock reference [get_ports {band* icp* hold hsel* en pre_en trim*}]

# The divider takes p, and the DTC its code, 1 ns before the divider's edge, which lock places
# half a period after the logic's clock edge.
set edge_margin 1.0
set_output_delay [expr $period / 2 + $edge_margin] -clock reference [get_ports {p[*] code[*]}]

# The error sign and the detector's reset event change just after the detector's edges, half a
# period after the clock edge; they are budgeted the same 1 ns to settle.
set_input_delay [expr $period / 2 + $edge_margin] -clock reference [get_ports {sign reset_event}]
# The reset event's latch clears it after the clock edge, 1.02 ns at the earliest (ff_cold, schematic), so its
# hold is checked from 0.9 ns.
set_input_delay -min 0.9 -clock reference [get_ports reset_event]

# drive and load
set_input_transition 0.15 [all_inputs]
set_load 0.01 [all_outputs]
