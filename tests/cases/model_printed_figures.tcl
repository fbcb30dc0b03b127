# sweep: the figures read back from the deck's log
# The sweep's nine figures as ngspice printed them in the sweep deck's run at tt
# (a clean-clone CI run of commit bf95fcf's circuits and benches, stopped after that
# run had finished), among lines of its measures ("vk" aligned with spaces) and a
# longer name that starts with one of the figures'. Each value comes back as
# printed, in the order asked for.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set log [join {
    {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}
    {vk                  =  2.004907e-01}
    {dnl_lsb_per_code = 9.5}
    {dnl_lsb = 7.0053822319e-03}
    {inl_lsb = 8.9282477636e-03}
    {mono_steps = 2.5500000000e+02}
    {zero_error_lsb = 1.0468266667e-01}
    {fs_error_lsb = 7.5626666667e-02}
    {gain_error_pct = 7.0709542484e-02}
    {zero_signed_lsb = 1.0468266667e-01}
    {fs_signed_lsb = -7.562666667e-02}
    {gain_signed_pct = -7.070954248e-02}
    {DECK DONE}
} "\n"]

set names {dnl_lsb inl_lsb mono_steps zero_error_lsb fs_error_lsb gain_error_pct
           zero_signed_lsb fs_signed_lsb gain_signed_pct}
set want {7.0053822319e-03 8.9282477636e-03 255 0.10468266667 0.075626666667
          0.070709542484 0.10468266667 -0.07562666667 -0.07070954248}
foreach name $names got [printed_figures $log $names] expected $want {
    check $name $got $expected 1e-12
}

# print's own alignment: spaces on both sides of the sign
lassign [printed_figures "vk                  =  2.004907e-01" {vk}] aligned
check aligned $aligned 0.2004907 1e-12
puts "CASE DONE"
