# model records: the larger of two linearity errors comes last
# Code 17 is moved 0.1 LSB up. From code 180 on every level sits 0.35 LSB higher,
# then the top end 0.35 LSB higher still, so the endpoint line tilts: the step
# into code 180 reads a DNL of 0.35 - 0.35/255, the INL peaks below the line at
# code 179.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set lsb [expr {1.2 / 256}]
set values [ideal_transfer]
lset values 17 [expr {[lindex $values 17] + 0.1 * $lsb}]
for {set code 180} {$code < 256} {incr code} {
    lset values $code [expr {[lindex $values $code] + 0.35 * $lsb}]
}
set tilt [expr {(255 + 0.35) / 255.0}]
set want_dnl [expr {(1 + 0.35) / $tilt - 1}]
set want_inl [expr {179 - 179 * $tilt}]
set want_inl [expr {abs($want_inl / $tilt)}]
lassign [linearity $values] dnl inl
check dnl_lsb $dnl $want_dnl 1e-9
check inl_lsb $inl $want_inl 1e-9
puts "CASE DONE"
