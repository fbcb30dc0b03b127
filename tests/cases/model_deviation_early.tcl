# model agreement: the larger of two deviations comes first
# The model sits 0.31 LSB below the transistors at code 20 and 0.12 LSB above them
# at code 230, and equal elsewhere. dev_lsb reads 0.31 at code 20.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set lsb [expr {1.2 / 256}]
set transistors [ideal_transfer]
set model $transistors
lset model 20 [expr {[lindex $model 20] - 0.31 * $lsb}]
lset model 230 [expr {[lindex $model 230] + 0.12 * $lsb}]

lassign [deviation $model $transistors $lsb] dev code
check dev_lsb $dev 0.31 1e-9
check worst_code $code 20 0

# the records swapped: the same magnitude, the sign turned
lassign [deviation $transistors $model $lsb] dev code
check dev_lsb_swapped $dev 0.31 1e-9
check worst_code_swapped $code 20 0
puts "CASE DONE"
