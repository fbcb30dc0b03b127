# spectrum: a sine with a known third and fifth harmonic, in both orders
# The samples are sin + a sin(3x) + b sin(5x), 1024 points and 31 cycles: SNDR is
# -10 log10(a^2 + b^2) and SFDR -20 log10(max(a, b)). With a = 0.01 and b = 0.003
# that is 39.63 dB and 40 dB; swapped, the same, so the largest spur is found
# wherever it sits. An ideal 8-bit staircase of the same sine reads near 49.9 dB.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. benches spectrum_figures.tcl]

proc record {a b} {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < 1024} {incr n} {
        set x [expr {2 * $pi * 31 * $n / 1024.0}]
        lappend samples [expr {sin($x) + $a * sin(3 * $x) + $b * sin(5 * $x)}]
    }
    return $samples
}

lassign [sine_figures [record 0.01 0.003] 31] sndr sfdr
check sndr_db $sndr [expr {-10 * log10(0.01**2 + 0.003**2)}] 0.001
check sfdr_db $sfdr 40.0 0.001
lassign [sine_figures [record 0.003 0.01] 31] sndr sfdr
check sndr_swapped_db $sndr [expr {-10 * log10(0.01**2 + 0.003**2)}] 0.001
check sfdr_swapped_db $sfdr 40.0 0.001

lassign [sine_figures [sine_codes 1024 31] 31] sndr sfdr
check ideal_8bit_sndr_db $sndr 49.9 0.3
puts "CASE DONE"
