# spectrum: records it cannot read
# 32 cycles in 1024 samples share a factor, a short record has too few samples and
# a garbled sample is no number: each must raise an error, not print a figure.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. benches spectrum_figures.tcl]

check_error shared_factor {sine_figures [sine_codes 1024 32] 32} "not coherent"
check_error short_record {sine_figures [lrange [sine_codes 1024 31] 0 9] 31} "too few"
check_error garbled_sample {sine_figures [lreplace [sine_codes 1024 31] 5 5 nan?] 31} "sample"
puts "CASE DONE"
