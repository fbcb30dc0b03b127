set report $::env(SEQUENCER_REPORT)

read_db $::env(SEQUENCER_ODB)
foreach library $::env(SEQUENCER_LIB) {
    read_liberty $library
}
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQUENCER_SPEF)

# REPORT
set channel [open $report w]
puts $channel "corner $::env(SEQUENCER_CORNER)"
puts $channel "time unit [sta::unit_scale time] s"
foreach library $::env(SEQUENCER_LIB) {
    puts $channel "liberty $library"
}
close $channel

# The derate as OpenSTA holds it, so that a lost line shows in the report.
write_sdc $report.sdc
set channel [open $report.sdc]
set constraints [read $channel]
close $channel
set channel [open $report a]
foreach line [split $constraints "\n"] {
    if {[string match "set_timing_derate*" $line]} { puts $channel $line }
}
close $channel

report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
report_check_types -max_slew -max_capacitance -violators >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
