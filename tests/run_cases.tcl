#!/usr/bin/env tclsh
# Runs the known-answer decks of the bench measurements in tests/cases.

# A deck passes when ngspice finishes it (CASE DONE), every CHECK line in its output
# says PASS, each "* expect:" text of its header is printed and no "* reject:" text
# is. A deck with no CHECK line and no expect line proves nothing and fails.

set here [file dirname [file normalize [info script]]]
set cases [lsort [glob -directory [file join $here cases] *.sp]]
if {[llength $cases] == 0} {
    puts "no cases in [file join $here cases]"
    exit 1
}

set failed 0
foreach deck $cases {
    set name [file tail $deck]
    set header [split [read [set channel [open $deck]]] "\n"]
    close $channel

    set expects {}
    set rejects {}
    foreach line $header {
        if {[regexp {^\* expect: (.*)$} $line -> text]} { lappend expects $text }
        if {[regexp {^\* reject: (.*)$} $line -> text]} { lappend rejects $text }
    }

    cd [file dirname $deck]
    if {[catch {exec timeout 300 ngspice -b $name 2>@1} output]} {
        # ngspice returns non-zero after some warnings; the output is judged below
        set output $::errorInfo
    }

    set problems {}
    if {[string first "CASE DONE" $output] < 0} {
        lappend problems "ngspice did not finish the deck"
    }
    set checks [regexp -all -line {^CHECK } $output]
    foreach line [split $output "\n"] {
        if {[string match "CHECK FAIL*" $line]} { lappend problems $line }
    }
    foreach text $expects {
        if {[string first $text $output] < 0} { lappend problems "missing: $text" }
    }
    foreach text $rejects {
        if {[string first $text $output] >= 0} { lappend problems "printed: $text" }
    }
    if {$checks == 0 && [llength $expects] == 0} {
        lappend problems "the deck checks nothing"
    }

    if {[llength $problems] == 0} {
        puts "pass  $name ($checks checks, [llength $expects] expected lines)"
    } else {
        puts "FAIL  $name"
        foreach problem $problems { puts "      $problem" }
        incr failed
    }
}

puts "[expr {[llength $cases] - $failed}] of [llength $cases] measurement cases pass"
exit [expr {$failed > 0}]
