# model records: a transfer that is short, or does not rise, gives no figure
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set values [ideal_transfer]
check_error short {linearity [lrange $values 0 254]} "holds 255 values"
check_error falling {linearity [lreverse $values]} "does not rise"

# percentile by nearest rank, in either order of the draws
set draws {0.05 0.31 0.12 0.07 0.2}
check worst [percentile $draws 1.0] 0.31 0
check worst_reversed [percentile [lreverse $draws] 1.0] 0.31 0
check p60 [percentile $draws 0.6] 0.12 0
check_error no_draws {percentile {} 0.99} "no values"
puts "CASE DONE"
