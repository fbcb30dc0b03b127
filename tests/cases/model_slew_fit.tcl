# model fit: bandwidth and slew rates from settling times
# A 4 LSB step settles to 0.5 LSB in ln(8) / (2 pi bandwidth). For the large
# steps the model's law dx/dt = S tanh(2 pi bandwidth (target - x) / S) is
# integrated here in 10 ps Runge-Kutta steps for S = 4 and 9 V/us, and the fit must give each
# rate back from its own time.
source [file join [file dirname [file normalize [info script]]] model_check.tcl]

set lsb [expr {1.2 / 256}]
set pi [expr {acos(-1)}]
check bandwidth_mhz [expr {[bandwidth_for_time [expr {log(8.0) / (2 * $pi * 7e6)}] [expr {4 * $lsb}] [expr {$lsb / 2}]] / 1e6}] 7.0 1e-9

proc integrated_time {slew bandwidth swing band} {
    set w [expr {2 * acos(-1) * $bandwidth}]
    set rate "$slew * tanh($w * \$e / $slew)"
    set error $swing
    set t 0.0
    set dt 1e-11
    while {$error > $band} {
        set e $error
        set k1 [expr $rate]
        set e [expr {$error - 0.5 * $dt * $k1}]
        set k2 [expr $rate]
        set e [expr {$error - 0.5 * $dt * $k2}]
        set k3 [expr $rate]
        set e [expr {$error - $dt * $k3}]
        set k4 [expr $rate]
        set next [expr {$error - $dt * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6}]
        if {$next <= $band} {
            return [expr {$t + $dt * ($error - $band) / ($error - $next)}]
        }
        set error $next
        set t [expr {$t + $dt}]
    }
    return $t
}

set swing [expr {255 * $lsb}]
foreach {name slew} {slow 4e6 fast 9e6} {
    set time [integrated_time $slew 7e6 $swing [expr {$lsb / 2}]]
    set fitted [slew_for_time $time 7e6 $swing [expr {$lsb / 2}]]
    check ${name}_slew_vus [expr {$fitted / 1e6}] [expr {$slew / 1e6}] [expr {$slew / 1e6 * 1e-5}]
}

# a step as fast as the small-signal law is not slew-limited
set linear [expr {log($swing / ($lsb / 2)) / (2 * $pi * 7e6)}]
check unlimited_above_100_wv [expr {[slew_for_time $linear 7e6 $swing [expr {$lsb / 2}]] >= 100 * 2 * $pi * 7e6 * $swing}] 1 0
check_error no_time {slew_for_time 0 7e6 $swing [expr {$lsb / 2}]} "no slew rate"
check_error step_in_band {bandwidth_for_time 40e-9 [expr {$lsb / 4}] [expr {$lsb / 2}]} "no bandwidth"
puts "CASE DONE"
