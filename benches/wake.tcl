#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require pulse_meas

proc fail {message} {
    puts stderr "wake: $message"
    exit 1
}

source [file join $root benches runs.tcl]
lassign [signoff_environment] vdd corner
source [file join $root benches pulse_figures.tcl]
source [file join $root benches nominal_codes.tcl]

# SETTINGS
# A first pulse off the running frequency by more than the trim margin is
# not a valid pulse, however many edges it has.
set fc_tolerance_pct 0.7
set edge 100e-12
set burst_length 7.0e-9                 ;# window of one burst after its PRF rise
# OUT's deviation is a peak of a few tens of millivolts. At tt, RING rising
# with PRF high, KLU at a 5 ps step read 21.24 mV against 21.36 mV at 1 ps
# (-0.55%), where a 10 ps step read 20.75 and the default step of 50 ps
# 20.60, so the deviation cases run at the pulse step too.
set hold_step $pulse_step
set work [file join $env(SIGNOFF_DIR) wake]
file delete -force $work
file mkdir $work

if {![dict exists $nominal_codes $corner]} {
    fail "no nominal codes for corner $corner in benches/nominal_codes.tcl"
}
set entry [dict get $nominal_codes $corner]

# A PWL from a starting level and the times at which the level flips.
proc levels {start flips} {
    global vdd edge
    set level $start
    set points [list 0 [expr {$level * $vdd}]]
    foreach time $flips {
        lappend points [format %.4g $time] [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend points [format %.4g [expr {$time + $edge}]] [expr {$level * $vdd}]
    }
    return [join $points " "]
}

proc wake_deck {name code step stop prf stby ring} {
    return [list $name [deck_text wake.cir [list CODE $code PRF $prf STBY $stby RING $ring \
        STEP [format %gp [expr {$step * 1e12}]] STOP [nanoseconds $stop] RAW $name.raw]]]
}

proc deviation {raw t0 t1} {
    global vdd
    set worst 0.0
    foreach time [pulse_meas::column $raw time] value [pulse_meas::column $raw v(out)] {
        if {$time >= $t0 && $time <= $t1} {
            set worst [expr {max($worst, abs($value - $vdd))}]
        }
    }
    return [expr {1e3 * $worst}]
}

# RUNNING PULSES AND FIRST PULSES
# The running pulse has PRF high in the operating point, falling at 0.2 ns
# and rising at 9.3 ns. The first pulse leaves standby with PRF low at
# 0.5 ns and rises 10 ns later.
set running_rise 9.3e-9
set first_rise 10.5e-9
# Where the corner's channel 1 code is already 32 or more, it is the high case too.
set labels [list ch1 [dict get $entry ch1]]
if {[dict get $entry high] != [dict get $entry ch1]} {
    lappend labels high [dict get $entry high]
}
set decks {}
foreach {label code} $labels {
    lappend decks [wake_deck running_$label $code $pulse_step \
        [expr {$running_rise + $burst_length}] [levels 1 {0.2e-9 9.3e-9}] [levels 0 {}] [levels 0 {}]]
    lappend decks [wake_deck first_$label $code $pulse_step \
        [expr {$first_rise + $burst_length}] [levels 0 [list $first_rise]] [levels 1 {0.5e-9}] [levels 0 {}]]
}

# MODE CHANGES
# STBY falls with PRF high: nothing may leave before the rising edge that
# follows a full low phase (16 ns).
set code [dict get $entry ch1]
lappend decks [wake_deck stby_prf_high $code $hold_step 16e-9 \
    [levels 1 {6e-9}] [levels 1 {1e-9}] [levels 0 {}]]
# RING rises with PRF high, 7 ns after a pulse, and a PRF edge arrives in ring mode.
lappend decks [wake_deck ring_prf_high $code $hold_step 25e-9 \
    [levels 0 {1e-9 10e-9 21e-9}] [levels 0 {}] [levels 0 {8e-9}]]
# RING falls 1 ns before PRF rises, with ring edges still in the line. That
# edge must emit nothing, and the next one after a full low phase a pulse.
lappend decks [wake_deck ring_falls_late $code $hold_step 35e-9 \
    [levels 0 {10e-9 19e-9 28e-9}] [levels 0 {}] [levels 0 {0.5e-9 9e-9}]]

set cpu 0.0
dict for {name seconds} [run_batch $decks] {
    puts [format "# run %s: %.1f s CPU" $name $seconds]
    set cpu [expr {$cpu + $seconds}]
}

set worst 0.0
set valid 1
proc case_deviation {name value} {
    global worst
    puts "# $name"
    puts [format "case_dev_mv = %.3f" $value]
    set worst [expr {max($worst, $value)}]
}

# FIRST PULSE AGAINST THE RUNNING ONE
# fc and swing of one burst at the load after its PRF rise.
proc burst {raw rise} {
    global burst_length pulse_step
    set stop [expr {$rise + $burst_length}]
    set spectrum [pulse_meas::spectrum $raw v(load) $rise $stop -step $pulse_step]
    set swing [pulse_meas::swing $raw v(load) $rise $stop -step $pulse_step]
    return [list [expr {1e9 * [dict get $spectrum fc_ghz]}] [dict get $swing swing_mv]]
}

set burst_end {}
foreach {label code} $labels {
    set running [read_raw running_$label]
    set first [read_raw first_$label]
    puts "# code $code ($label), first pulse 10 ns after standby against a running pulse"
    if {[catch {burst $running $running_rise} running_burst]} {
        puts "# running pulse: $running_burst"
        continue
    }
    lassign $running_burst fc_running running_swing
    set period [expr {1.0 / $fc_running}]
    set running_edges [pulse_meas::load_edges $running v(load) $running_rise [expr {$running_rise + $burst_length}] $period $load_hysteresis]
    puts [format "running_fc_ghz = %.4f" [expr {$fc_running / 1e9}]]
    puts "running_edges = [dict get $running_edges edges]"
    if {[dict get $running_edges edges] > 0} {
        dict set burst_end $label [lindex [dict get $running_edges times] end]
        dict set burst_period $label $period
    }

    case_deviation "STBY falls with PRF low, code $code" [deviation $first 0.5e-9 $first_rise]
    set edges [dict get [pulse_meas::load_edges $first v(load) $first_rise [expr {$first_rise + $burst_length}] $period $load_hysteresis] edges]
    puts "first_edges_counted = $edges"
    if {[catch {burst $first $first_rise} first_burst]} {
        # An unreduced first pulse is no valid pulse.
        puts "# first pulse: $first_burst"
        puts "first_edges = 0"
        continue
    }
    lassign $first_burst fc_first first_swing
    set shift [expr {100.0 * ($fc_first - $fc_running) / $fc_running}]
    if {abs($shift) > $fc_tolerance_pct} {
        set edges 0
    }
    puts [format "first_fc_ghz = %.4f" [expr {$fc_first / 1e9}]]
    puts [format "first_fc_shift_pct = %.3f" $shift]
    puts "first_edges = $edges"
    puts [format "first_swing_ratio = %.3f" [expr {$first_swing / $running_swing}]]
}

case_deviation "STBY falls with PRF high" [deviation [read_raw stby_prf_high] 1e-9 16e-9]
case_deviation "RING rises with PRF high" [deviation [read_raw ring_prf_high] 8e-9 25e-9]
set late [read_raw ring_falls_late]
case_deviation "RING falls 1 ns before PRF rises" [deviation $late 9e-9 19e-9]
if {[catch {pulse_meas::load_edges $late v(load) 28e-9 35e-9 [expr {1.0 / 3.5e9}] $load_hysteresis} after]} {
    puts "# pulse after ring mode: $after"
} else {
    puts "after_ring_edges = [dict get $after edges]"
}

# STANDBY FROM THE END OF A BURST
# STBY rises as the running burst ends and falls 10 ns, then 30 ns, later.
# The deviation counts only once the burst is seen to have reached the load.
if {[dict exists $burst_end ch1]} {
    set code [dict get $entry ch1]
    set end [dict get $burst_end ch1]
    set period [dict get $burst_period ch1]
    foreach gap {10e-9 30e-9} {
        set name burst_end_[expr {round($gap * 1e9)}]ns
        set wake [expr {$end + $gap}]
        dict set late_cases $name [list $gap $wake]
        lappend late_decks [wake_deck $name $code $hold_step [expr {$wake + 6e-9}] \
            [levels 1 {0.2e-9 9.3e-9}] [levels 0 [list $end $wake]] [levels 0 {}]]
    }
    dict for {name seconds} [run_batch $late_decks] {
        puts [format "# run %s: %.1f s CPU" $name $seconds]
        set cpu [expr {$cpu + $seconds}]
    }
    dict for {name started} $late_cases {
        lassign $started gap wake
        set raw [read_raw $name]
        set edges [dict get [pulse_meas::load_edges $raw v(load) $running_rise [expr {$end + $period}] $period $load_hysteresis] edges]
        puts "# $name: burst with $edges edges at the load before STBY rose"
        if {$edges < 16} {
            puts "# $name: the burst did not reach the load whole, so the case gives no deviation"
            set valid 0
            continue
        }
        case_deviation "STBY rises at the burst's end, falls [expr {round($gap * 1e9)}] ns later" [deviation $raw $wake [expr {$wake + 6e-9}]]
    }
} else {
    puts "# no running burst, so the cases from a burst's end were not run"
    set valid 0
}

if {$valid} {
    puts [format "pad_dev_mv = %.3f" $worst]
}
puts [format "# CPU of all ngspice runs %.1f s" $cpu]
