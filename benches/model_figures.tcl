# Figures of the model benches, from the tables and "name = value" lines that their ngspice
# decks print.
# Every procedure raises an error on input it cannot read, so no figure is printed
# from a short, garbled or missing record.

# TABLES
# An ngspice "print" table: a header line "Index name ..." and rows "k value ...",
# with k counting from 0. Returns a dict of the named columns.
proc read_table {path names} {
    if {![file readable $path]} {
        error "$path: no such table"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set header {}
    set rows {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[lindex $fields 0] eq "Index"} {
            if {$header ne {} && $fields ne $header} {
                error "$path: a second header with other columns"
            }
            set header $fields
            continue
        }
        if {$header eq {} || ![string is integer -strict [lindex $fields 0]]} continue
        if {[llength $fields] != [llength $header]} {
            error "$path: row [lindex $fields 0] has [llength $fields] fields for [llength $header] columns"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path: row [lindex $fields 0] holds '$value'"
            }
        }
        if {[lindex $fields 0] != [llength $rows]} {
            error "$path: row [lindex $fields 0] where row [llength $rows] was due"
        }
        lappend rows [lrange $fields 1 end]
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }

    set table {}
    foreach name $names {
        set column [lsearch -exact [lrange $header 1 end] $name]
        if {$column < 0} {
            error "$path: no column $name"
        }
        set values {}
        foreach row $rows { lappend values [expr {double([lindex $row $column])}] }
        dict set table $name $values
    }
    return $table
}

# PRINTED FIGURES
# The values that an ngspice deck printed as "name = value" lines (print aligns them
# with spaces), one for each of names, in that order. A name printed not at all or
# twice, or with a value that is not a finite number, raises an error.
proc printed_figures {log names} {
    set values {}
    foreach name $names {
        if {![regexp {^[a-z_][a-z0-9_]*$} $name]} {
            error "'$name' is not a figure's name"
        }
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $found] == 0} {
            error "no value of $name"
        }
        if {[llength $found] > 2} {
            error "$name printed [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$name reads '$value'"
        }
        lappend values $value
    }
    return $values
}

proc require_length {values count what} {
    if {[llength $values] != $count} {
        error "$what holds [llength $values] values, not $count"
    }
}

# FOLLOWER FIT
# Least-squares line out = offset + gain * in. Returns offset, gain and the
# largest distance of a point from the line.
proc fit_line {inputs outputs} {
    set count [llength $inputs]
    require_length $outputs $count "the follower's output"
    if {$count < 2} {
        error "a line needs two points or more"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $inputs y $outputs {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "the inputs do not spread"
    }
    set gain [expr {($count * $sxy - $sx * $sy) / $spread}]
    set offset [expr {($sy - $gain * $sx) / $count}]
    set residual 0.0
    foreach x $inputs y $outputs {
        set distance [expr {abs($y - $offset - $gain * $x)}]
        if {$distance > $residual} { set residual $distance }
    }
    return [list $offset $gain $residual]
}

# Value at time t, by linear interpolation.
proc value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "the record does not reach $t s"
    }
    set previous_time {}
    foreach time $times v $values {
        if {$time >= $t} {
            if {$previous_time eq {} || $time == $previous_time} { return $v }
            return [expr {$previous_value + ($v - $previous_value)
                          * ($t - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $v
    }
}

# The model's follower obeys dx/dt = S tanh(w (target - x) / S), with w = 2 pi
# bandwidth, so its error falls from a to b in ln(sinh(w a / S) / sinh(w b / S)) / w,
# a time that falls as S grows, to ln(a / b) / w for a small step.
proc log_sinh {x} {
    if {$x < 1.0} { return [expr {log(sinh($x))}] }
    return [expr {$x - log(2.0) + log(1.0 - exp(-2.0 * $x))}]
}

proc model_step_time {slew bandwidth from to} {
    set w [expr {2 * acos(-1) * $bandwidth}]
    return [expr {([log_sinh [expr {$w * $from / $slew}]] - [log_sinh [expr {$w * $to / $slew}]]) / $w}]
}

# Bandwidth at which a small step of swing settles to within band in time.
proc bandwidth_for_time {time swing band} {
    if {$time <= 0 || $swing <= $band || $band <= 0} {
        error "no bandwidth for a step of $swing V into a band of $band V in $time s"
    }
    return [expr {log($swing / $band) / (2 * acos(-1) * $time)}]
}

# Slew rate at which a large step of swing settles to within band in time. A step
# no slower than the small-signal law allows is not slew-limited, and the rate is
# then taken a hundred times above the largest that the small-signal law asks for.
proc slew_for_time {time bandwidth swing band} {
    set w [expr {2 * acos(-1) * $bandwidth}]
    if {$time <= 0 || $swing <= $band || $band <= 0} {
        error "no slew rate for a step of $swing V into a band of $band V in $time s"
    }
    set ceiling [expr {100 * $w * $swing}]
    if {$time <= [model_step_time $ceiling $bandwidth $swing $band]} {
        return $ceiling
    }
    set low [expr {$swing / $time / 100}]
    set high $ceiling
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[model_step_time $middle $bandwidth $swing $band] > $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# CODES
# Largest |model - transistors| over the codes in LSB, and the code where it is.
proc deviation {model transistors lsb} {
    require_length $model 256 "the model's record"
    require_length $transistors 256 "the transistors' record"
    set worst -1.0
    set worst_code -1
    set code 0
    foreach m $model t $transistors {
        set distance [expr {abs($m - $t) / $lsb}]
        if {$distance > $worst} {
            set worst $distance
            set worst_code $code
        }
        incr code
    }
    return [list $worst $worst_code]
}

# TAP ERRORS
# Tap errors in LSB of all 256 codes from operating points of the string and tree
# at a few codes. samples maps each sampled code c to {tn taps}: TN and the 256 tap
# voltages (tap 0 first) in that operating point. A code k takes its tap voltage
# from the nearest sampled code's point and the path's drop TN - tap, the tree's
# leakage through the path, interpolated between the sampled codes on either
# side. Codes 0 and 255 must be sampled.
proc tap_errors {samples vrefl lsb} {
    if {$lsb <= 0} {
        error "an LSB of $lsb V"
    }
    set codes [lsort -integer [dict keys $samples]]
    if {[lindex $codes 0] != 0 || [lindex $codes end] != 255} {
        error "the sampled codes run from [lindex $codes 0] to [lindex $codes end], not 0 to 255"
    }
    set drops {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "no code $code"
        }
        lassign [dict get $samples $code] tn taps
        require_length $taps 256 "the taps at code $code"
        foreach value [concat [list $tn] $taps] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "code $code holds '$value'"
            }
        }
        dict set drops $code [expr {$tn - [lindex $taps $code]}]
    }
    set errors {}
    set low 0
    set index 0
    for {set k 0} {$k < 256} {incr k} {
        while {[lindex $codes [expr {$index + 1}]] ne {} && [lindex $codes [expr {$index + 1}]] <= $k} {
            incr index
        }
        set low [lindex $codes $index]
        set high [expr {$k == $low ? $low : [lindex $codes [expr {$index + 1}]]}]
        set near [expr {$k - $low <= $high - $k ? $low : $high}]
        set drop_low [dict get $drops $low]
        set drop_high [dict get $drops $high]
        set drop [expr {$high == $low ? $drop_low
                        : $drop_low + ($drop_high - $drop_low) * ($k - $low) / double($high - $low)}]
        set tap [lindex [dict get $samples $near] 1 $k]
        lappend errors [expr {($tap + $drop - $vrefl) / $lsb - $k}]
    }
    return $errors
}

# Endpoint |DNL| and |INL| in LSB, the worst over the codes.
proc linearity {values} {
    require_length $values 256 "the transfer"
    set lsb [expr {([lindex $values 255] - [lindex $values 0]) / 255.0}]
    if {$lsb <= 0} {
        error "the transfer does not rise from code 0 to code 255"
    }
    set dnl 0.0
    set inl 0.0
    set first [lindex $values 0]
    for {set code 0} {$code < 256} {incr code} {
        set v [lindex $values $code]
        set error_inl [expr {abs(($v - $first - $code * $lsb) / $lsb)}]
        if {$error_inl > $inl} { set inl $error_inl }
        if {$code > 0} {
            set step [expr {$v - [lindex $values [expr {$code - 1}]]}]
            set error_dnl [expr {abs($step / $lsb - 1)}]
            if {$error_dnl > $dnl} { set dnl $error_dnl }
        }
    }
    return [list $dnl $inl]
}

# Nearest-rank percentile.
proc percentile {values share} {
    if {[llength $values] == 0} {
        error "no values for a percentile"
    }
    set sorted [lsort -real $values]
    set rank [expr {int(ceil($share * [llength $sorted])) - 1}]
    if {$rank < 0} { set rank 0 }
    return [lindex $sorted $rank]
}

# STEP
# Time from edge until the values last leave a band of half around their final
# level, the mean over the last 0.5 us before end, and that level. A record that
# ends early, or a step that never leaves the band, gives no time.
proc settling {times values edge end half} {
    if {[lindex $times end] < $end} {
        error "the record ends at [lindex $times end] s, before $end s"
    }
    set from [expr {$end - 0.5e-6}]
    set area 0.0
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne {} && $t > $from && $previous_time < $end} {
            set segment_times [list $previous_time $t]
            set segment_values [list $previous_value $v]
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($t, $end)}]
            set area [expr {$area + 0.5 * ([value_at $segment_times $segment_values $left]
                                           + [value_at $segment_times $segment_values $right])
                                         * ($right - $left)}]
        }
        set previous_time $t
        set previous_value $v
    }
    set final [expr {$area / ($end - $from)}]

    set outside {}
    set inside {}
    foreach t $times v $values {
        if {$t < $edge} continue
        if {$t > $end} break
        if {abs($v - $final) > $half} {
            set outside [list $t $v]
            set inside {}
        } elseif {$outside ne {} && $inside eq {}} {
            set inside [list $t $v]
        }
    }
    if {$outside eq {}} {
        error "the step at $edge s never leaves its band"
    }
    if {$inside eq {}} {
        error "the step at $edge s is still outside its band at $end s"
    }
    lassign $outside t_out v_out
    lassign $inside t_in v_in
    set level [expr {$v_out > $final ? $final + $half : $final - $half}]
    set last [expr {$t_out + ($level - $v_out) * ($t_in - $t_out) / ($v_in - $v_out)}]
    return [list [expr {$last - $edge}] $final]
}
