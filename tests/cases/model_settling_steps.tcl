# model step: a rising and a falling step of known settling time
# A step of 1.2 V at 1 us decays as exp(-t / 40 ns) onto 1.4 V, with 1 ns samples,
# so it enters the band of 0.5 LSB after 40 ns * ln(1.2 V / 2.34375 mV) =
# 249.53 ns. The falling step from 1.4 V to 0.2 V mirrors it with 80 ns, so it
# settles in twice the time. Each must read its own, not the other's.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set half [expr {1.2 / 512}]
proc record {start final tau} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        if {$t < 1e-6} {
            lappend values $start
        } else {
            lappend values [expr {$final + ($start - $final) * exp(-($t - 1e-6) / $tau)}]
        }
    }
    return [list $times $values]
}

lassign [record 0.2 1.4 40e-9] times values
lassign [settling $times $values 1e-6 3.5e-6 $half] time final
check rise_ns [expr {$time * 1e9}] [expr {40 * log(1.2 / $half)}] 0.05
check rise_final $final 1.4 1e-9

lassign [record 1.4 0.2 80e-9] times values
lassign [settling $times $values 1e-6 3.5e-6 $half] time final
check fall_ns [expr {$time * 1e9}] [expr {80 * log(1.2 / $half)}] 0.05
check fall_final $final 0.2 1e-9

# the band entered from above, after an overshoot on a rising step
set times {}
set values {}
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * 1e-9}]
    lappend times $t
    lappend values [expr {$t < 1e-6 ? 0.2 : 1.4 + 0.01 * exp(-($t - 1e-6) / 50e-9)}]
}
lassign [settling $times $values 1e-6 3.5e-6 $half] time final
check overshoot_ns [expr {$time * 1e9}] [expr {50 * log(0.01 / $half)}] 0.05
puts "CASE DONE"
