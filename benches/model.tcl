#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] model_figures.tcl]
source [file join [file dirname [file normalize [info script]]] spectrum_figures.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

set mode [lindex $argv 0]
if {$argc != 1 || $mode ni {sweep records spectrum spectrum_check}} {
    fail "usage: tclsh benches/model.tcl sweep|records|spectrum|spectrum_check"
}

set root [pwd]
set run [setting SIGNOFF_DIR]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set vdd [setting SIGNOFF_VDD]
set vrefh [setting SIGNOFF_VREFH]
set vrefl [setting SIGNOFF_VREFL]
set temp [setting SIGNOFF_TEMP]
set lsb [expr {($vrefh - $vrefl) / 256.0}]
cd $run

# SIMULATOR
# Each deck runs in its own ngspice with signoff's start-up settings (one thread,
# HSPICE mode); the transient decks add nobreak in their .control. A deck has
# passed when it echoes DECK DONE, its log holds no error and it wrote every table
# it owes.

proc run_deck {name text tables} {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    foreach table $tables { file delete -force $table }

    set started [clock milliseconds]
    catch {exec ngspice -b $name.sp > $name.log 2>@1}
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open $name.log]
    set log [read $channel]
    close $channel

    set problems {}
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*error|timestep too small|aborted|interrupted|singular matrix} $line]} {
            lappend problems $line
        }
    }
    if {[string first "DECK DONE" $log] < 0} {
        lappend problems "the deck did not finish"
    }
    foreach table $tables {
        if {![file exists $table]} { lappend problems "no table $table" }
    }
    if {[llength $problems] > 0} {
        fail "$name: [join [lrange $problems 0 4] {; }] (log $::run/$name.log)"
    }
    puts "model deck $name: [format %.1f $seconds] s"
}

proc compile_model {} {
    set source [file join $::root model gs_dac.va]
    set library [file join $::run gs_dac.osdi]
    file delete -force $library
    if {[catch {exec -ignorestderr openvaf $source -o $library 2>@1} output]} {
        fail "openvaf failed on $source: $output"
    }
    if {![file exists $library]} {
        fail "openvaf wrote no $library"
    }
    return $library
}

# Reads "name = value" from a file of ngspice print lines.
proc read_scalar {path name} {
    if {![file readable $path]} {
        fail "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "$path: no value of $name"
    }
    return $value
}

proc table {path names} {
    if {[catch {read_table $path $names} result]} {
        fail $result
    }
    return $result
}

# The model's instance line, its parameters eight to a line.
proc model_instance {name nodes parameters} {
    set text "N$name $nodes gs_dac_fitted"
    set line {}
    dict for {key value} $parameters {
        lappend line "$key=[format %.10g $value]"
        if {[llength $line] == 8} {
            append text "\n+ [join $line]"
            set line {}
        }
    }
    if {[llength $line] > 0} { append text "\n+ [join $line]" }
    return $text
}

proc deck_top {title {cells 1}} {
    set text "$title\n.include \"$::header\""
    if {$cells} { append text "\n.include \"$::netlist\"" }
    return $text
}

# FIT: STRING AND TREE
# Operating points of the string and tree at a few codes: each gives all the taps
# under the tree's load and TN, whose distance from the selected tap is the
# tree's leakage through the path (tap_errors). Every 8th code, both ends and both
# sides of the major carry: at ff_hot these read within 0.005 LSB of all 256
# points, every 16th code within 0.011. The reference current at code 0 gives the
# string's resistance.
# Below 0 C the path leaks picoamperes, the tap errors do not bow, and each point
# needs gmin stepping: both ends and both sides of the carry read within 0.0002 LSB
# of the 37 points there (design notes, CI time: step 5).
if {$temp < 0} {
    set fit_codes {0 127 128 255}
} else {
    set fit_codes {0 1 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127 128 129 136 144
                   152 160 168 176 184 192 200 208 216 224 232 240 248 254 255}
}
# tap 0 is the string's foot, behind its power-down switch
set tap0_node sb

proc fit_string {} {
    set text "[deck_top {gulch-string model: string and tree at DC}]
.include \"$::root/benches/code_bits.inc\"
.include \"$::root/benches/model_string.inc\"

VCODE CODE 0 0
XCODE CODE D0 D1 D2 D3 D4 D5 D6 D7 0 code_bits

* where Newton alone fails, as at ff_cold, gmin stepping in steps of 2 takes 9 % fewer
* iterations than in steps of 3 (design notes, Tree rows at 16 codes)
.option gminfactor=2

.control
foreach code [join $::fit_codes]
  alter vcode dc = \$code
  op
  print all > op_\$code
  destroy all
end
echo \"DECK DONE\"
.endc
.end"
    set tables {}
    foreach code $::fit_codes { lappend tables op_$code }
    run_deck string $text $tables

    set samples {}
    foreach code $::fit_codes {
        set channel [open op_$code]
        set found [dict create]
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^(\S+) = (\S+)\s*$} $line -> name value]} {
                dict set found [string tolower $name] $value
            }
        }
        close $channel
        set names [list $::tap0_node]
        for {set k 1} {$k < 256} {incr k} { lappend names t$k }
        set taps {}
        foreach name $names {
            if {![dict exists $found $name]} {
                fail "string: no voltage of $name at code $code"
            }
            lappend taps [dict get $found $name]
        }
        if {![dict exists $found tn]} {
            fail "string: no voltage of tn at code $code"
        }
        dict set samples $code [list [dict get $found tn] $taps]
        if {$code == 0} {
            if {![dict exists $found vrefh#branch]} {
                fail "string: no current of vrefh at code 0"
            }
            set current [expr {abs([dict get $found vrefh#branch])}]
        }
    }
    if {[catch {tap_errors $samples $::vrefl $::lsb} errors]} {
        fail "string: $errors"
    }
    if {$current <= 0} {
        fail "string: no reference current"
    }
    set channel [open tap_errors.txt w]
    set code 0
    foreach error $errors {
        puts $channel "$code [format %.6g $error]"
        dict set parameters e$code $error
        incr code
    }
    close $channel
    dict set parameters rstring [expr {($::vrefh - $::vrefl) / $current}]
    return $parameters
}

# FIT: FOLLOWER
# The line from a staircase over the codes' levels, each held 1 us and read as the
# sweep reads OUT. Then the steps: 4 LSB at mid-scale, which sets the bandwidth,
# and between the levels of codes 0 and 255, which set the slew rates, each held
# 2 us. Both are fitted so that the model settles to 0.5 LSB when the follower
# does; its slow tail after the first fast rise makes a 20 to 80 % fit optimistic.
proc staircase {hold} {
    set points {}
    for {set code 0} {$code < 256} {incr code} {
        set level [format %.10g [expr {$::vrefl + $code * $::lsb}]]
        set start [expr {$code == 0 ? 0 : $code * $hold + 1e-9}]
        lappend points "[format %.10g $start] $level [format %.10g [expr {($code + 1) * $hold}]] $level"
    }
    set text {}
    for {set i 0} {$i < 256} {incr i 8} {
        lappend text "+ [join [lrange $points $i [expr {$i + 7}]]]"
    }
    return "PWL(\n[join $text "\n"])"
}

proc fit_follower {} {
    set hold 1e-6
    set text "[deck_top {gulch-string model: follower line over the codes' levels}]
.include \"$::root/benches/model_follower.inc\"

VIN IN 0 [staircase $hold]

.option method=gear trtol=200 klu

.control
set nobreak
save v(in) v(out)
tran 10n [expr {256 * $hold}] 0 100n
let hold_s = $hold
set probe = in
.endc
.include \"$::root/benches/sample_codes.inc\"
.control
let inputs = vout
set probe = out
.endc
.include \"$::root/benches/sample_codes.inc\"
.control
let outputs = vout
set source = \$curplot
setplot new
let inputs = {\$source}.inputs
let outputs = {\$source}.outputs
print inputs outputs > line.txt
echo \"DECK DONE\"
.endc
.end"
    run_deck follower_line $text {line.txt}

    set line [table line.txt {inputs outputs}]
    set inputs [dict get $line inputs]
    if {[llength $inputs] != 256} {
        fail "follower: [llength $inputs] levels on the line, not 256"
    }
    if {[catch {fit_line $inputs [dict get $line outputs]} fit]} {
        fail "follower: $fit"
    }
    lassign $fit offset gain residual

    set low $::vrefl
    set high [expr {$::vrefl + 255 * $::lsb}]
    set middle [expr {$::vrefl + 128 * $::lsb}]
    set small [expr {$middle + 4 * $::lsb}]
    set text "[deck_top {gulch-string model: follower steps}]
.include \"$::root/benches/model_follower.inc\"

VIN IN 0 PWL(0 $middle 1u $middle 1.001u $small 3u $small 3.001u $low
+ 5u $low 5.001u $high 7u $high 7.001u $low)

* Gear, as in the settle bench: the trapezoidal rule rings round a settled level.
.option method=gear

.control
set nobreak
save v(out)
tran 1n 9u 0 2n
print v(out) > steps.txt
echo \"DECK DONE\"
.endc
.end"
    run_deck follower_steps $text {steps.txt}

    set steps [table steps.txt {time v(out)}]
    set times [dict get $steps time]
    set values [dict get $steps v(out)]
    set band [expr {$::lsb / 2}]
    set fitted [dict create offset $offset gain $gain residual $residual]
    if {[catch {
        foreach {name edge end} {small 1e-6 3e-6 rise 5e-6 7e-6 fall 7e-6 9e-6} {
            lassign [settling $times $values $edge $end $band] time final
            set swing [expr {abs($final - [value_at $times $values $edge])}]
            dict set fitted ${name}_ns [expr {$time * 1e9}]
            if {$name eq "small"} {
                set bandwidth [bandwidth_for_time $time $swing $band]
                dict set fitted bandwidth $bandwidth
            } else {
                dict set fitted slew_$name [slew_for_time $time $bandwidth $swing $band]
            }
        }
    } problem]} {
        fail "follower: $problem"
    }
    return $fitted
}

proc fit {} {
    set string [fit_string]
    set follower [fit_follower]
    set parameters [dict create]
    foreach key {offset gain bandwidth slew_rise slew_fall} {
        dict set parameters $key [dict get $follower $key]
    }
    dict set parameters rstring [dict get $string rstring]
    for {set code 0} {$code < 256} {incr code} {
        dict set parameters e$code [dict get $string e$code]
    }

    set worst 0.0
    for {set code 0} {$code < 256} {incr code} {
        set worst [expr {max($worst, abs([dict get $parameters e$code]))}]
    }
    puts "offset_mv = [format %.6g [expr {1000 * [dict get $parameters offset]}]]"
    puts "gain = [format %.8g [dict get $parameters gain]]"
    puts "line_residual_lsb = [format %.6g [expr {[dict get $follower residual] / $::lsb}]]"
    puts "bandwidth_mhz = [format %.6g [expr {[dict get $parameters bandwidth] / 1e6}]]"
    puts "slew_rise_vus = [format %.6g [expr {[dict get $parameters slew_rise] / 1e6}]]"
    puts "slew_fall_vus = [format %.6g [expr {[dict get $parameters slew_fall] / 1e6}]]"
    foreach name {small rise fall} {
        puts "follower_${name}_ns = [format %.6g [dict get $follower ${name}_ns]]"
    }
    puts "rstring_kohm = [format %.6g [expr {[dict get $parameters rstring] / 1e3}]]"
    puts "tap_error_lsb = [format %.6g $worst]"
    return $parameters
}

# The model on the whole DAC's pins, with its own bias current and load.
proc model_beside {parameters} {
    set nodes "VREFH VREFL IBIASMODEL D0 D1 D2 D3 D4 D5 D6 D7 TEST PD OUTMODEL ATEST VDD 0"
    return "* MODEL on the same pins, with its own bias current and load
[model_instance MODEL $nodes $parameters]
.model gs_dac_fitted gs_dac
IBIASMODEL BIASSUP IBIASMODEL 5u
CLOADMODEL OUTMODEL 0 5p
RLOADMODEL OUTMODEL 0 50k"
}

# The mode pins of the whole DAC and the model beside it, integrated as in the sweep.
proc beside_transistors {parameters} {
    return "VTEST TESTDRV 0 0
RTEST TESTDRV TEST 1k
VPD PDDRV 0 0
RPD PDDRV PD 1k
VATEST ATEST 0 0

[model_beside $parameters]

.option method=gear trtol=200 klu"
}

# SWEEP
# The static rows' deck, benches/sweep.sp, run once: rows dnl, dnl_mismatch, inl and
# monotonic and the datasheet's endpoint errors from its own measurement lines. At
# the five corners the fitted model runs beside the transistors on the same pins,
# sampled as the sweep samples OUT, for row model_agreement; at the mismatch seeds
# the transistors run alone, as the model is fitted at the corners.
set sweep_figures {dnl_lsb inl_lsb mono_steps zero_error_lsb fs_error_lsb gain_error_pct
                   zero_signed_lsb fs_signed_lsb gain_signed_pct}

# A mismatch sample's header switches the kit's mismatch on.
proc mismatch_sample {} {
    set channel [open $::header]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param MC_MM_SWITCH=([01])\s*$} $text -> switch]} {
        fail "$::header sets no MC_MM_SWITCH"
    }
    return [expr {$switch == 1}]
}

# The deck's lines between its title and .end. The blocks come from the corner's
# netlist, so the whole-DAC harness gives way to the top level and the fixture alone,
# as the harness says of command benches; its other includes are read from benches/.
proc sweep_body {} {
    set path [file join $::root benches sweep.sp]
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    set harness 0
    set ended 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.end\s*$} $line]} {
            set ended 1
            break
        }
        if {[regexp {^\.include "([^"/]+)"\s*$} $line -> name]} {
            if {$name eq "dac_harness.inc"} {
                lappend body ".include \"$::root/spice/gulch_string.spice\""
                lappend body ".include \"$::root/benches/dac_fixture.inc\""
                incr harness
                continue
            }
            set line ".include \"$::root/benches/$name\""
        }
        lappend body $line
    }
    if {$harness != 1 || !$ended} {
        fail "$path: dac_harness.inc included $harness times, .end found $ended times; once each expected"
    }
    return [join $body "\n"]
}

proc sweep {parameters library} {
    set beside [expr {$library ne {}}]
    set text [deck_top {gulch-string: buffered transfer over all 256 codes}]
    set tables {}
    if {$beside} {
        append text "\n[model_beside $parameters]
.control
pre_osdi $library
save v(outmodel)
.endc"
    }
    append text "\n[sweep_body]"
    if {$beside} {
        append text "
.control
let transistors = vout
set probe = outmodel
.endc
.include \"$::root/benches/sample_codes.inc\"
.control
let model = vout
set source = \$curplot
setplot new
let transistors = {\$source}.transistors
let model = {\$source}.model
print transistors model > codes.txt
.endc"
        lappend tables codes.txt
    }
    append text "
.control
echo \"DECK DONE\"
.endc
.end"
    run_deck sweep $text $tables

    # the deck's own figures, from its log
    set channel [open sweep.log]
    set log [read $channel]
    close $channel
    if {[catch {printed_figures $log $::sweep_figures} values]} {
        set said [regexp -all -inline -line {^(?:linearity|endpoints): .*$} $log]
        fail "sweep: $values (log $::run/sweep.log) [join $said {; }]"
    }
    foreach name $::sweep_figures value $values {
        puts "$name = $value"
    }
    if {!$beside} { return }

    set codes [table codes.txt {transistors model}]
    if {[catch {deviation [dict get $codes model] [dict get $codes transistors] $::lsb} result]} {
        fail "sweep, model beside: $result"
    }
    lassign $result dev_lsb code
    puts "model_worst_code = $code"
    puts "model_dev_lsb = [format %.6g $dev_lsb]"
}

# RECORDS
# The string's mismatch: ten decks of ten strings, each deck at a fixed seed of its
# own set ahead of the corner's. Each string instance draws its own units, and a
# deck's parse time grows with the square of its strings, so the draws go ten to
# a deck. A draw's tap errors are the fitted ones moved by its string's taps.
set draws_per_deck 10
set mismatch_decks 10

proc string_draws {name seed mismatch count} {
    set instances {}
    for {set draw 0} {$draw < $count} {incr draw} {
        set taps {}
        for {set k 0} {$k < 256} {incr k} { lappend taps S${draw}_$k }
        lappend instances "XS$draw VREFH VREFL 0 VDD 0 $taps gs_string"
    }
    set seed_line [expr {$seed eq {} ? {} : ".option seed=$seed"}]
    set text "gulch-string model: string taps, $name
$seed_line
.include \"$::header\"
.param MC_MM_SWITCH=$mismatch
.include \"$::netlist\"
VREFH VREFH 0 $::vrefh
VREFL VREFL 0 $::vrefl
VDD VDD 0 $::vdd
[join $instances "\n"]
.control
op
print all > taps_$name.txt
echo \"DECK DONE\"
.endc
.end"
    run_deck string_$name $text [list taps_$name.txt]

    set channel [open taps_$name.txt]
    set lines [split [read $channel] "\n"]
    close $channel
    set found [dict create]
    foreach line $lines {
        if {[regexp {^s(\d+)_(\d+) = (\S+)\s*$} $line -> draw k value]} {
            if {![string is double -strict $value]} {
                fail "string $name: tap $k of draw $draw reads '$value'"
            }
            dict set found $draw $k $value
        }
    }
    set result {}
    for {set draw 0} {$draw < $count} {incr draw} {
        set taps {}
        for {set k 0} {$k < 256} {incr k} {
            if {![dict exists $found $draw $k]} {
                fail "string $name: no tap $k in draw $draw"
            }
            lappend taps [dict get $found $draw $k]
        }
        lappend result $taps
    }
    return $result
}

proc records {parameters library} {
    set nominal [lindex [string_draws nominal {} 0 1] 0]
    set draws {}
    for {set deck 0} {$deck < $::mismatch_decks} {incr deck} {
        lappend draws {*}[string_draws mismatch$deck [expr {101 + $deck}] 1 $::draws_per_deck]
    }

    # MODEL OVER THE DRAWS, at DC
    set instances {}
    set prints {}
    set tables {}
    set columns {}
    set index 0
    foreach taps $draws {
        set drawn $parameters
        for {set k 0} {$k < 256} {incr k} {
            dict set drawn e$k [expr {[dict get $parameters e$k]
                                     + ([lindex $taps $k] - [lindex $nominal $k]) / $::lsb}]
        }
        set nodes "VREFH VREFL IBIAS$index D0 D1 D2 D3 D4 D5 D6 D7 TEST PD OUT$index ATEST VDD 0"
        lappend instances [model_instance DRAW$index $nodes $drawn]
        lappend instances "IBIAS$index VDD IBIAS$index 5u\nCLOAD$index OUT$index 0 5p\nRLOAD$index OUT$index 0 50k"
        lappend prints "print v(out$index) > draw$index.txt"
        lappend tables draw$index.txt
        lappend columns v(out$index)
        incr index
    }
    set text "[deck_top {gulch-string model: transfer over the string's mismatch draws} 0]
.include \"$::root/benches/code_bits.inc\"
VDD VDD 0 $::vdd
VREFH VREFH 0 $::vrefh
VREFL VREFL 0 $::vrefl
VTEST TEST 0 0
VPD PD 0 0
VATEST ATEST 0 0
VCODE CODE 0 0
XCODE CODE D0 D1 D2 D3 D4 D5 D6 D7 0 code_bits
.model gs_dac_fitted gs_dac
[join $instances "\n"]
.control
pre_osdi $library
dc vcode 0 255 1
[join $prints "\n"]
echo \"DECK DONE\"
.endc
.end"
    run_deck draws $text $tables

    set dnl_values {}
    set inl_values {}
    foreach path $tables column $columns {
        set values [dict get [table $path [list $column]] $column]
        if {[catch {linearity $values} result]} {
            fail "records, $path: $result"
        }
        lappend dnl_values [lindex $result 0]
        lappend inl_values [lindex $result 1]
    }

    # STEP 0 TO 255, the nominal model
    set nodes "VREFH VREFL IBIAS D0 D1 D2 D3 D4 D5 D6 D7 TEST PD OUT ATEST VDD 0"
    set text "[deck_top {gulch-string model: step from code 0 to 255} 0]
VDD VDD 0 $::vdd
VREFH VREFH 0 $::vrefh
VREFL VREFL 0 $::vrefl
VTEST TEST 0 0
VPD PD 0 0
VATEST ATEST 0 0
VCODE CODE 0 PWL(0 0 1u 0 1.001u $::vdd)
RB0 CODE D0 1k
RB1 CODE D1 1k
RB2 CODE D2 1k
RB3 CODE D3 1k
RB4 CODE D4 1k
RB5 CODE D5 1k
RB6 CODE D6 1k
RB7 CODE D7 1k
.model gs_dac_fitted gs_dac
[model_instance STEP $nodes $parameters]
IBIAS VDD IBIAS 5u
CLOAD OUT 0 5p
RLOAD OUT 0 50k
.control
set nobreak
pre_osdi $library
tran 1n 3.6u 0 1n
print v(out) > step.txt
echo \"DECK DONE\"
.endc
.end"
    run_deck step $text {step.txt}
    set step [table step.txt {time v(out)}]
    if {[catch {settling [dict get $step time] [dict get $step v(out)] 1e-6 3.5e-6 [expr {$::lsb / 2}]} result]} {
        fail "records, step: $result"
    }
    set result [lindex $result 0]

    puts "draws = [llength $draws]"
    puts "dnl_lsb = [format %.6g [percentile $dnl_values 1.0]]"
    puts "inl_lsb = [format %.6g [percentile $inl_values 1.0]]"
    puts "dnl_p99_lsb = [format %.6g [percentile $dnl_values 0.99]]"
    puts "inl_p99_lsb = [format %.6g [percentile $inl_values 0.99]]"
    puts "step_ns = [format %.6g [expr {$result * 1e9}]]"
}

# SPECTRUM
# A coherent full-scale sine of count samples and cycles periods, one code a
# microsecond (1 MHz updates) on pin drivers with 1 ns edges behind 1 kOhm. OUT is
# read 20 ns before each update, as the sweep reads a hold.
set update 1e-6

proc code_sources {codes} {
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set points "0 [expr {(([lindex $codes 0] >> $bit) & 1) * $::vdd}]"
        set level [expr {([lindex $codes 0] >> $bit) & 1}]
        set n 0
        foreach code $codes {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                set edge [expr {$n * $::update}]
                append points " [format %.10g $edge] [expr {$level * $::vdd}]"
                append points " [format %.10g [expr {$edge + 1e-9}]] [expr {$next * $::vdd}]"
                set level $next
            }
            incr n
        }
        lappend lines "VB$bit B$bit 0 PWL($points)" "RB$bit B$bit D$bit 1k"
    }
    return [join $lines "\n"]
}

proc sample_lines {count probe table} {
    return "let vout = vector($count)
let k = 0
repeat $count
  let tk = (k + 1) * $::update - 20e-9
  meas tran vk find v($probe) at=\$&tk
  let vout\[k\] = vk
  let k = k + 1
end
set source = \$curplot
setplot new
let vout = {\$source}.vout
print vout > $table
setplot \$source"
}

proc samples {table} {
    set values [dict get [table $table vout] vout]
    return $values
}

proc spectrum {parameters library} {
    set count 1024
    set cycles 31
    set codes [sine_codes $count $cycles]
    set stop [expr {$count * $::update}]
    set nodes "VREFH VREFL IBIAS D0 D1 D2 D3 D4 D5 D6 D7 TEST PD OUT ATEST VDD 0"
    set text "[deck_top {gulch-string model: coherent sine at 1 MHz updates} 0]
VDD VDD 0 $::vdd
VREFH VREFH 0 $::vrefh
VREFL VREFL 0 $::vrefl
VTEST TEST 0 0
VPD PD 0 0
VATEST ATEST 0 0
[code_sources $codes]
.model gs_dac_fitted gs_dac
[model_instance SINE $nodes $parameters]
IBIAS VDD IBIAS 5u
CLOAD OUT 0 5p
RLOAD OUT 0 50k
.control
pre_osdi $library
set nobreak
tran 1n $stop 0 20n
[sample_lines $count out model_samples.txt]
echo \"DECK DONE\"
.endc
.end"
    run_deck sine $text {model_samples.txt}
    if {[catch {sine_figures [samples model_samples.txt] $cycles} result]} {
        fail "spectrum: $result"
    }
    lassign $result sndr sfdr
    puts "samples = $count"
    puts "sndr_db = [format %.6g $sndr]"
    puts "sfdr_db = [format %.6g $sfdr]"
    puts "enob_bits = [format %.6g [expr {($sndr - 1.76) / 6.02}]]"
}

# The same sine, 64 samples and 5 periods, on the whole DAC on transistors and on
# the model side by side: the model's spectrum checked against the transistors'.
proc spectrum_check {parameters library} {
    set count 64
    set cycles 5
    set codes [sine_codes $count $cycles]
    set stop [expr {$count * $::update}]
    set text "[deck_top {gulch-string model: coherent sine, model against transistors}]
.include \"$::root/spice/gulch_string.spice\"
.include \"$::root/benches/dac_fixture.inc\"
[code_sources $codes]
[beside_transistors $parameters]
.control
pre_osdi $library
set nobreak
save v(out) v(outmodel)
tran 10n $stop 0 100n
[sample_lines $count out transistor_samples.txt]
[sample_lines $count outmodel model_samples.txt]
echo \"DECK DONE\"
.endc
.end"
    run_deck sine_check $text {transistor_samples.txt model_samples.txt}
    foreach source {transistor model} {
        if {[catch {sine_figures [samples ${source}_samples.txt] $cycles} result]} {
            fail "spectrum check, $source: $result"
        }
        lassign $result sndr($source) sfdr($source)
        puts "${source}_sndr_db = [format %.6g $sndr($source)]"
        puts "${source}_sfdr_db = [format %.6g $sfdr($source)]"
    }
    puts "sndr_difference_db = [format %.6g [expr {abs($sndr(model) - $sndr(transistor))}]]"
    puts "sfdr_difference_db = [format %.6g [expr {abs($sfdr(model) - $sfdr(transistor))}]]"
}

# MAIN
if {$mode eq "sweep" && [mismatch_sample]} {
    sweep {} {}
    exit 0
}
set library [compile_model]
set parameters [fit]
switch $mode {
    sweep { sweep $parameters $library }
    records { records $parameters $library }
    spectrum { spectrum $parameters $library }
    spectrum_check { spectrum_check $parameters $library }
}
