# model step: a stuck output, one that never settles, or a short record gives no time
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set half [expr {1.2 / 512}]
set times {}
set stuck {}
set ramp {}
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * 1e-9}]
    lappend times $t
    lappend stuck 0.2
    lappend ramp [expr {0.2 + 0.3e6 * $t}]
}
check_error stuck {settling $times $stuck 1e-6 3.5e-6 $half} "never leaves its band"
check_error ramp {settling $times $ramp 1e-6 3.5e-6 $half} "still outside its band"
check_error short {settling [lrange $times 0 3000] [lrange $stuck 0 3000] 1e-6 3.5e-6 $half} "record ends"
puts "CASE DONE"
