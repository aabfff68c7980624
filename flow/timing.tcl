# Sequencer timing and power at one corner

read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design trim_sequencer
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# Report power during a trim, with the clock on every register and 0.1 on the inputs
puts "power during a trim"
report_power -digits 4

# Report power while idle, with both gated clocks and every input still
puts "power while idle"
set_power_activity -input -activity 0
set_power_activity -pins [get_pins {idle_gate.icg/GCLK compare_gate.icg/GCLK}] -activity 0
report_power -digits 4
