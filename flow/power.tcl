# routed design at typical
read_liberty $::env(TYPICAL_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# the count clock is gated off outside band search and the gain measurement
delete_clock [get_clocks count_clock]
set_power_activity -input_ports count_clock -activity 0

# vectorless: the reference at 150 MHz, the tool's default activity on the other inputs
report_power
