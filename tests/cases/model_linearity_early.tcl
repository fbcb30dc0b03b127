# model records: the larger of two linearity errors comes first
# Code 40 is moved 0.45 LSB down and code 200 0.3 LSB up; the endpoints stay, so
# |DNL| and |INL| both read 0.45.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set lsb [expr {1.2 / 256}]
set values [ideal_transfer]
lset values 40 [expr {[lindex $values 40] - 0.45 * $lsb}]
lset values 200 [expr {[lindex $values 200] + 0.3 * $lsb}]
lassign [linearity $values] dnl inl
check dnl_lsb $dnl 0.45 1e-9
check inl_lsb $inl 0.45 1e-9
puts "CASE DONE"
