# model agreement: a record short of a code, or missing, gives no figure
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set lsb [expr {1.2 / 256}]
set transistors [ideal_transfer]
check_error short_model {deviation [lrange $transistors 0 254] $transistors $lsb} "model's record holds 255"
check_error short_transistors {deviation $transistors [lrange $transistors 1 end] $lsb} "transistors' record holds 255"
check_error empty_model {deviation {} $transistors $lsb} "holds 0 values"
puts "CASE DONE"
