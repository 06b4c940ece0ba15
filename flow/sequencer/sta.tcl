read_db $::env(SEQUENCER_RESULTS)/6_final.odb
read_liberty $::env(SEQUENCER_LIBERTY)
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
