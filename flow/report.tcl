# Final timing of the routed controller at one Liberty corner, and its antenna check
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_liberty $::env([string toupper $corner]_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts "corner $corner"
check_setup -verbose

puts "== setup"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4

puts "== hold"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_worst_slack -min -digits 4

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== antenna"
check_antennas -verbose
