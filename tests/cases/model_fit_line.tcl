# model fit: a follower line with a bow at the low end
# The output is 1.5 mV + 0.9995 * input over the 256 codes' levels, plus 0.6 mV
# added at code 10 alone. The least-squares line moves by known amounts: the
# offset by 0.6 mV * (sum of x^2 - x10 * sum of x) / (n sum of x^2 - (sum of x)^2),
# and the gain by 0.6 mV * (n x10 - sum of x) / (n sum of x^2 - (sum of x)^2).
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set inputs [ideal_transfer]
set outputs {}
set code 0
foreach x $inputs {
    set y [expr {1.5e-3 + 0.9995 * $x}]
    if {$code == 10} { set y [expr {$y + 0.6e-3}] }
    lappend outputs $y
    incr code
}

set n 256.0
set sx 0.0
set sxx 0.0
foreach x $inputs {
    set sx [expr {$sx + $x}]
    set sxx [expr {$sxx + $x * $x}]
}
set x10 [lindex $inputs 10]
set spread [expr {$n * $sxx - $sx * $sx}]
set want_offset [expr {1.5e-3 + 0.6e-3 * ($sxx - $x10 * $sx) / $spread}]
set want_gain [expr {0.9995 + 0.6e-3 * ($n * $x10 - $sx) / $spread}]
set want_residual [expr {0.6e-3 - 0.6e-3 * ($sxx - $x10 * $sx) / $spread
                         - 0.6e-3 * ($n * $x10 - $sx) / $spread * $x10}]

lassign [fit_line $inputs $outputs] offset gain residual
check offset $offset $want_offset 1e-9
check gain $gain $want_gain 1e-9
check residual $residual $want_residual 1e-9

# the same bow taken away instead: the line moves the other way
set outputs_down {}
foreach x $inputs y $outputs {
    lappend outputs_down [expr {2 * (1.5e-3 + 0.9995 * $x) - $y}]
}
lassign [fit_line $inputs $outputs_down] offset gain residual
check offset_down $offset [expr {3e-3 - $want_offset}] 1e-9
check gain_down $gain [expr {1.999 - $want_gain}] 1e-9
check residual_down $residual $want_residual 1e-9

check_error short_output {fit_line $inputs [lrange $outputs 0 254]} "holds 255 values"
check_error one_level {fit_line {0.8 0.8 0.8} {0.8 0.8 0.8}} "do not spread"
puts "CASE DONE"
