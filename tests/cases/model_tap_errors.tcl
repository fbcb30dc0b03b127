# model tap errors: operating points at codes 0, 128 and 255
# The taps sit on the ideal line at codes 0 and 255; at code 128 every tap sits
# 0.2 LSB high. TN sits on its tap at code 0, 0.3 LSB below it at code 128 and
# 0.1 LSB below it at code 255. Code 100 is nearer 128: its tap reads 0.2 LSB high
# and its drop is 0.3 * 100/128 LSB, so its error is 0.2 - 0.234375 LSB. Code 40
# is nearer 0: no offset, drop 0.3 * 40/128. Code 200 is nearer 255, with a drop of
# 0.3 + (0.1 - 0.3) * 72/127 LSB.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set lsb [expr {1.2 / 256}]
proc point {tn_below offset} {
    set taps {}
    for {set k 0} {$k < 256} {incr k} {
        lappend taps [expr {0.2 + ($k + $offset) * $::lsb}]
    }
    return $taps
}
proc samples {spec} {
    set samples {}
    foreach {code below offset} $spec {
        set taps [point $below $offset]
        dict set samples $code [list [expr {[lindex $taps $code] - $below * $::lsb}] $taps]
    }
    return $samples
}
set samples [samples {0 0 0 128 0.3 0.2 255 0.1 0}]
set errors [tap_errors $samples 0.2 $lsb]
check count [llength $errors] 256 0
check e0 [lindex $errors 0] 0 1e-9
check e128 [lindex $errors 128] -0.1 1e-9
check e255 [lindex $errors 255] -0.1 1e-9
check e40 [lindex $errors 40] [expr {-0.3 * 40 / 128.0}] 1e-9
check e100 [lindex $errors 100] [expr {0.2 - 0.3 * 100 / 128.0}] 1e-9
check e200 [lindex $errors 200] [expr {-(0.3 + (0.1 - 0.3) * 72 / 127.0)}] 1e-9

# the same points given in another order read the same
set reordered [dict create]
foreach code {255 0 128} { dict set reordered $code [dict get $samples $code] }
check e100_reordered [lindex [tap_errors $reordered 0.2 $lsb] 100] [expr {0.2 - 0.3 * 100 / 128.0}] 1e-9

# code 255 missing, a short point, a garbled tap and TN
check_error no_top {tap_errors [dict remove $samples 255] 0.2 $lsb} "not 0 to 255"
set short $samples
dict set short 128 [list 0.8 [lrange [point 0 0] 0 254]]
check_error short {tap_errors $short 0.2 $lsb} "holds 255 values"
set garbled $samples
dict set garbled 128 [list 0.8 [lreplace [point 0 0] 7 7 nan]]
check_error garbled_tap {tap_errors $garbled 0.2 $lsb} "holds 'nan'"
set garbled $samples
dict set garbled 0 [list singular [point 0 0]]
check_error garbled_tn {tap_errors $garbled 0.2 $lsb} "holds 'singular'"
puts "CASE DONE"
