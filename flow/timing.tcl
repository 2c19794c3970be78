set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set report $::env(TIMING_REPORT)

foreach lib $::env(TIMING_LIBS) { read_liberty $lib }
read_db $results/6_final.odb
read_spef $results/6_final.spef

source $::env(HAKEA_SDC)
set_propagated_clock [all_clocks]

set out [open $report w]
puts $out "corner $corner"
close $out

tee -file $report -append { check_setup -verbose }
tee -file $report -append { report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 }
tee -file $report -append { report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 }

set out [open $report a]
puts $out "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $out "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $out
