# Checks for the known-answer cases of the model bench's figures: each prints one
# CHECK line, and a case ends by printing CASE DONE.
source [file join [file dirname [file normalize [info script]]] .. .. benches model_figures.tcl]

proc check {name got want tolerance} {
    if {[string is double -strict $got] && abs($got - $want) <= $tolerance} {
        puts "CHECK PASS $name = $got, expected $want"
    } else {
        puts "CHECK FAIL $name = $got, expected $want"
    }
}

# The script must raise an error whose message holds pattern.
proc check_error {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match *$pattern* $message]} {
            puts "CHECK PASS $name fails: $message"
        } else {
            puts "CHECK FAIL $name fails for another reason: $message"
        }
    } else {
        puts "CHECK FAIL $name gave $message instead of failing"
    }
}

# A straight transfer from 0.2 V in steps of 1.2 V / 256, one entry a code.
proc ideal_transfer {} {
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        lappend values [expr {0.2 + $code * 1.2 / 256}]
    }
    return $values
}

# Writes lines to a scratch file and returns its path.
proc scratch_file {name lines} {
    set path [file join [file dirname [file normalize [info script]]] .. .. build model_cases $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}
