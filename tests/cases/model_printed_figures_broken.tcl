# sweep: a figure missing, printed twice, or not a number gives no figure
# The deck's echo in place of dnl_lsb when its record was short, a figure printed
# twice, nan, a word, and a longer name alone: each raises an error, so the sweep
# prints none of its figures.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set short "linearity: vout holds 200 points, not 256\ninl_lsb = 1.0e-02"
check_error missing {printed_figures $short {dnl_lsb inl_lsb}} "no value of dnl_lsb"
check_error twice {printed_figures "dnl_lsb = 1e-2\ndnl_lsb = 2e-2" {dnl_lsb}} "dnl_lsb printed 2 times"
check_error nan {printed_figures "dnl_lsb = nan" {dnl_lsb}} "dnl_lsb reads 'nan'"
check_error word {printed_figures "dnl_lsb = undefined" {dnl_lsb}} "dnl_lsb reads 'undefined'"
check_error longer_name {printed_figures "dnl_lsb_per_code = 1e-2" {dnl_lsb}} "no value of dnl_lsb"
check_error bad_name {printed_figures "a.b = 1" {a.b}} "is not a figure's name"
puts "CASE DONE"
