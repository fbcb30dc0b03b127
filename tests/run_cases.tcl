#!/usr/bin/env tclsh
# Runs the known-answer decks of the bench measurements in tests/cases, the
# Tcl cases of the model bench's figures (model_check.tcl is their helper) and the
# Python cases of the test-mode bench's comparison.

# A deck passes when ngspice (tclsh for a .tcl case, python3 for a .py case)
# finishes it (CASE DONE), every CHECK line in its output says PASS, each
# "* expect:" text of its header ("# expect:" in a .tcl or .py case) is printed and
# no "* reject:" text is. A deck with no CHECK line and no expect line proves
# nothing and fails.

set here [file dirname [file normalize [info script]]]
set cases [lsort [glob -directory [file join $here cases] *.sp *.tcl *.py]]
set cases [lsearch -all -inline -not -exact $cases [file join $here cases model_check.tcl]]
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
        if {[regexp {^[*#] expect: (.*)$} $line -> text]} { lappend expects $text }
        if {[regexp {^[*#] reject: (.*)$} $line -> text]} { lappend rejects $text }
    }

    cd [file dirname $deck]
    set simulator [dict get {.sp {ngspice -b} .tcl tclsh .py python3} [file extension $name]]
    if {[catch {exec timeout 300 {*}$simulator $name 2>@1} output]} {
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

# SEQUENCER CASES
# A patch case (seq_*.patch) is applied to a scratch copy of the sequencer and the sequencer's
# bench runs on that copy. A folder case (seq_flow_*) holds the flow's reports and its case.txt,
# and the flow's report script reads them. "expect:" lines must be printed, "reject:" lines must
# not, and "status: fails" means the script must stop with an error.

set root [file dirname $here]
set scratch [file join $root build cases]
set sequencer_cases [lsort [concat \
    [glob -nocomplain -directory [file join $here cases] seq_*.patch] \
    [glob -nocomplain -directory [file join $here cases] -type d seq_flow_*]]]
if {[llength $sequencer_cases] == 0} {
    puts "no sequencer cases in [file join $here cases]"
    exit 1
}

set sequencer_failed 0
foreach case $sequencer_cases {
    set name [file tail $case]
    set header_file [expr {[file isdirectory $case] ? [file join $case case.txt] : $case}]
    set expects {}
    set rejects {}
    set must_fail 0
    set problems {}
    if {[catch {open $header_file} channel]} {
        lappend problems "no header file $header_file"
    } else {
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^expect: (.*)$} $line -> text]} { lappend expects $text }
            if {[regexp {^reject: (.*)$} $line -> text]} { lappend rejects $text }
            if {$line eq "status: fails"} { set must_fail 1 }
        }
        close $channel
    }

    cd $root
    set output ""
    set status 0
    if {[file isdirectory $case]} {
        set command [list tclsh flow/seq_report.tcl [file join $case sta_slow.rpt] \
            [file join $case sta_fast.rpt] [file join $case 5_route_drc.rpt] [file join $case 5_2_route.log]]
    } else {
        set copy [file join $scratch $name]
        file delete -force $copy
        file mkdir [file join $copy rtl]
        file copy rtl/gs_sequencer.sv [file join $copy rtl]
        if {[catch {exec patch -s -p1 -d $copy -i $case 2>@1} message]} {
            lappend problems "the patch does not apply: $message"
        }
        set command [list env SIGNOFF_DIR=[file join $copy run] sh benches/seq_bench.sh \
            [file join $copy rtl gs_sequencer.sv]]
    }
    if {[llength $problems] == 0} {
        if {[catch {exec timeout 300 {*}$command 2>@1} output options]} {
            set status 1
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                lappend problems "the command did not run: $output"
            }
        }
        if {$must_fail && !$status} { lappend problems "the script passed" }
        if {!$must_fail && $status} { lappend problems "the script failed" }
        # an expected text stands apart from its neighbours, so "failures = 9" is not met by
        # "failures = 19" or "failures = 9.5"
        foreach text $expects {
            regsub -all {[][{}()*+?.\\^$|]} $text {\\&} pattern
            if {![regexp -line "(?:^|\[^A-Za-z0-9_.-\])${pattern}(?:\$|\[^A-Za-z0-9_.\])" $output]} {
                lappend problems "missing: $text"
            }
        }
        foreach text $rejects {
            if {[string first $text $output] >= 0} { lappend problems "printed: $text" }
        }
        if {[llength $expects] == 0} { lappend problems "the case expects nothing" }
    }

    if {[llength $problems] == 0} {
        puts "pass  $name ([llength $expects] expected lines, [expr {$must_fail ? "fails" : "runs"}] as it should)"
    } else {
        puts "FAIL  $name"
        foreach problem $problems { puts "      $problem" }
        foreach line [lrange [split $output "\n"] end-5 end] { puts "      | $line" }
        incr sequencer_failed
    }
}

puts "[expr {[llength $sequencer_cases] - $sequencer_failed}] of [llength $sequencer_cases] sequencer cases pass"
exit [expr {$failed > 0 || $sequencer_failed > 0}]
