# model agreement: the larger of two deviations comes last
# The model sits 0.07 LSB above the transistors at code 3 and 0.26 LSB below them
# at code 255, the last entry. dev_lsb reads 0.26 at code 255.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set lsb [expr {1.2 / 256}]
set transistors [ideal_transfer]
set model $transistors
lset model 3 [expr {[lindex $model 3] + 0.07 * $lsb}]
lset model 255 [expr {[lindex $model 255] - 0.26 * $lsb}]

lassign [deviation $model $transistors $lsb] dev code
check dev_lsb $dev 0.26 1e-9
check worst_code $code 255 0
puts "CASE DONE"
