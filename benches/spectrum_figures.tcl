# Figures of a coherently sampled sine: SNDR and SFDR from a plain DFT of the
# samples. Raises an error on a record it cannot read, so no figure is printed.

# CODES
# The coherent full-scale sine: cycles whole periods in count samples, centred on
# code 127.5, rounded to the nearest code and starting from code 0, so that the
# operating point sits where the record starts.
proc sine_codes {count cycles} {
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {127.5 - 127.5 * cos(2 * acos(-1) * $cycles * $n / double($count))}]
        lappend codes [expr {max(0, min(255, int(round($value))))}]
    }
    return $codes
}

proc gcd {a b} {
    while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

# SPECTRUM
# Power in bins 1 to count/2 of the samples, the signal in bin cycles. SNDR is the
# signal over every other bin, SFDR the signal over the largest other bin, in dB.
proc sine_figures {samples cycles} {
    set count [llength $samples]
    if {$count < 16} {
        error "spectrum: $count samples, too few"
    }
    if {$cycles < 1 || $cycles >= $count / 2 || [gcd $count $cycles] != 1} {
        error "spectrum: $cycles cycles in $count samples is not coherent"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: sample '$value'"
        }
    }
    set pi [expr {acos(-1)}]
    set half [expr {$count / 2}]
    set signal 0.0
    set rest 0.0
    set spur 0.0
    for {set bin 1} {$bin <= $half} {incr bin} {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $samples {
            set phase [expr {2 * $pi * $bin * $n / double($count)}]
            set re [expr {$re + $value * cos($phase)}]
            set im [expr {$im - $value * sin($phase)}]
            incr n
        }
        set power [expr {$re * $re + $im * $im}]
        if {$bin == $cycles} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
            set spur [expr {max($spur, $power)}]
        }
    }
    if {$signal <= 0 || $rest <= 0 || $spur <= 0} {
        error "spectrum: no signal or no error to compare"
    }
    return [list [expr {10 * log10($signal / $rest)}] [expr {10 * log10($signal / $spur)}]]
}
