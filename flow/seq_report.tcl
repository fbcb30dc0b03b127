proc fail {message} {
    puts stderr "seq_report: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] != 4} { fail "usage: seq_report.tcl SLOW_REPORT FAST_REPORT DRC_REPORT ROUTE_LOG" }
lassign $argv slow_report fast_report drc_report route_log

# TIMING
set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
set setup {}
set hold {}
foreach {corner path} [list slow $slow_report fast $fast_report] {
    set found [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[string match "corner *" $line]} {
            if {$line ne "corner $corner"} { fail "$path is not the $corner corner's report: $line" }
            dict set found corner 1
        } elseif {[string match "time unit *" $line]} {
            if {![regexp "^time unit ($number) s\$" $line -> scale]} { fail "unreadable line in $path: $line" }
            if {abs($scale / 1e-9 - 1.0) > 1e-6} { fail "$path is in units of $scale s, not ns" }
            dict set found unit 1
        } elseif {[string match "set_timing_derate*" $line]} {
            if {[regexp {^set_timing_derate -early 0\.9500$} $line]} { dict set found early 1 }
            if {[regexp {^set_timing_derate -late 1\.0500$} $line]} { dict set found late 1 }
        } elseif {[string match "worst slack*" $line]} {
            if {![regexp "^worst slack (max|min) ($number)\$" $line -> kind value]} {
                fail "unreadable line in $path: $line"
            }
            if {[dict exists $found $kind]} { fail "two worst $kind slacks in $path" }
            dict set found $kind $value
        }
    }
    foreach {key what} {corner "corner line" unit "time unit" early "early derate of 0.95"
                        late "late derate of 1.05" max "worst setup slack" min "worst hold slack"} {
        if {![dict exists $found $key]} { fail "no $what in $path" }
    }
    puts "seq_report: $corner corner, setup slack [dict get $found max] ns, hold slack [dict get $found min] ns"
    lappend setup [dict get $found max]
    lappend hold [dict get $found min]
}

# ROUTING
# The router's last count must match the violations listed in its report.
set final {}
set complete 0
foreach line [split [read_text $route_log] "\n"] {
    if {[string match "*Number of violations*" $line]} {
        if {![regexp {^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$} $line -> final]} {
            fail "unreadable line in $route_log: $line"
        }
        set complete 0
    }
    if {[string match {\[INFO DRT-0198\] Complete detail routing.} $line]} { set complete 1 }
}
if {$final eq ""} { fail "no violation count in $route_log" }
if {!$complete} { fail "detailed routing did not complete after its last count in $route_log" }
set listed [regexp -all -line {^ *violation type:} [read_text $drc_report]]
if {$listed != $final} { fail "$route_log counts $final violations, $drc_report lists $listed" }

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $final"
