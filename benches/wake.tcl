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
# Cases that only watch OUT and the load run at the default step with twice
# the default truncation error. At tt, RING rising with PRF high, KLU at a
# 200 ps maximum step and trtol 14 read 20.02 mV, at trtol 7 with a 50 ps
# or 200 ps maximum step 20.49 mV, and a 1 ps Sparse run 21.36 mV, where a
# tenth of the margin is 7.9 mV. The running and first pulses keep the fixed pulse step and the
# default trtol, because at 10 ps the swing ratio at code 32 moved from
# 0.998 to 1.018.
set hold_step 200e-12
set hold_trtol 14
# The running and first pulses go in two parts: up to 0.1 ns before the
# measured PRF rise at the hold step, then the burst at the fixed pulse step
# from the node voltages where the first part ended. At tt the running and
# first pulses read 3.5145 GHz, 655.4 mV and 3.5145 GHz, 654.7 mV (swing
# ratio 0.999) at code 23, and 4.2037 GHz, 593.2 mV and 4.2037 GHz,
# 591.6 mV (0.997) at code 32, in this bench. 1 ps Sparse runs of the whole
# pulses with reltol 1e-4 read 3.5160 GHz, 659.5 mV and 3.5160 GHz,
# 659.4 mV (1.000), and 4.2060 GHz, 598.1 mV and 4.2060 GHz, 598.1 mV
# (1.000). A tenth of the ratio's margin is 0.01.
set handover_lead 0.1e-9
set nodeset {.nodeset v(xdut.xcore.xgate.clean)={vdd} v(xdut.xcore.xgate.armed)={vdd}}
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

# Sources are given as a starting level and the times at which it flips.
proc wake_text {code trtol prf stby ring start control} {
    return [deck_text wake.cir [list CODE $code PRF [levels {*}$prf] STBY [levels {*}$stby] RING [levels {*}$ring] \
        TRTOL $trtol START $start CONTROL $control]]
}

proc tran_line {step stop} {
    set step [format %gp [expr {$step * 1e12}]]
    return "tran $step [nanoseconds $stop] 0 $step"
}

# One run at the fixed pulse step from the state in an include.
proc pulse_deck {name code stop prf stby ring state} {
    global pulse_step
    set control [list "save v(out) v(load)" [tran_line $pulse_step $stop] "write $name.raw v(out) v(load)"]
    return [list $name [wake_text $code 7 $prf $stby $ring ".include \"$state\"" [join $control "\n"]]]
}

# Runs at the hold step, one circuit read for all. Each part sets its code
# and sources, and a first part writes every node at its end. A part is
# {name code stop prf stby ring first}.
proc hold_batch {name parts} {
    global hold_step hold_trtol nodeset vdd
    set lines {}
    foreach part $parts {
        lassign $part part_name code stop prf stby ring first
        set commands {}
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend commands [format "alter vc%d dc = %g" $bit [expr {$vdd * (($code >> $bit) & 1)}]]
        }
        foreach source {prf stby ring} {
            lappend commands "alter @v$source\[pwl\] = \[ [levels {*}[set $source]] \]"
        }
        lappend commands [tran_line $hold_step $stop] "write %FOLDER%/$part_name.raw v(out) v(load)"
        if {$first} {
            lappend commands "write %FOLDER%/${part_name}_state.raw"
        }
        lappend lines $part_name $commands
    }
    lassign [lindex $parts 0] -> code stop prf stby ring
    return [list $name [wake_text $code $hold_trtol $prf $stby $ring $nodeset [batch_control $name $lines]]]
}

# A run in two parts: the hold step up to the handover, then the pulse step.
set second_parts [dict create]
proc first_part {name code stop prf stby ring rise} {
    global handover_lead second_parts
    set offset [expr {$rise - $handover_lead}]
    dict set second_parts ${name}_settle [list $name $code $stop $prf $stby $ring $offset]
    return [list ${name}_settle $code $offset $prf $stby $ring 1]
}

proc second_part {first} {
    global second_parts handovers
    lassign [dict get $second_parts $first] name code stop prf stby ring offset
    set state [initial_conditions $first $name $offset]
    dict set handovers $name [list $first $offset]
    return [pulse_deck $name $code [expr {$stop - $offset}] \
        [levels_from {*}$prf $offset] [levels_from {*}$stby $offset] [levels_from {*}$ring $offset] $state]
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
proc running_part {label code} {
    global running_rise burst_length
    return [first_part running_$label $code [expr {$running_rise + $burst_length}] \
        {1 {0.2e-9 9.3e-9}} {0 {}} {0 {}} $running_rise]
}
set settle_parts {}
foreach {label label_code} $labels {
    lappend settle_parts [running_part $label $label_code]
    lappend settle_parts [first_part first_$label $label_code [expr {$first_rise + $burst_length}] \
        [list 0 [list $first_rise]] {1 {0.5e-9}} {0 {}} $first_rise]
}

# MODE CHANGES
# PRF falls at 0.2 ns from a high operating point and rises at 9.3 ns, so
# the first pulse follows a full low phase and the latches arm as in
# operation; an operating point with the latches set by nodesets landed in
# the other state at ff_cold. RING rises with PRF high, 7 ns after that
# pulse, and PRF falls and rises in ring mode. PRF falls again at 25.3 ns,
# and RING falls at 28.3 ns, 1 ns before PRF rises, with ring edges still
# in the line. That edge must emit nothing, and the next one at 47.3 ns,
# after a full low phase, a pulse. The second case starts once the first
# has seen a whole PRF cycle in ring mode, so they share one run. OUT's
# largest deviation comes within 4 ns of RING rising, before the PRF edge
# in ring mode.
# STBY falls with PRF high: nothing may leave before the rising edge that
# follows a full low phase (16 ns).
set code [dict get $entry ch1]
set mode_parts [list \
    [list ring $code 54.3e-9 {1 {0.2e-9 9.3e-9 18.3e-9 21.3e-9 25.3e-9 29.3e-9 38.3e-9 47.3e-9}} {0 {}} {0 {16.3e-9 28.3e-9}} 0] \
    [list stby_prf_high $code 16e-9 {1 {6e-9}} {1 {1e-9}} {0 {}} 0]]

# FIRST PULSE AGAINST THE RUNNING ONE
# fc and swing of one burst at the load after its PRF rise.
proc burst {raw rise} {
    global burst_length pulse_step
    set stop [expr {$rise + $burst_length}]
    set spectrum [pulse_meas::spectrum $raw v(load) $rise $stop -step $pulse_step]
    set swing [pulse_meas::swing $raw v(load) $rise $stop -step $pulse_step]
    return [list [expr {1e9 * [dict get $spectrum fc_ghz]}] [dict get $swing swing_mv]]
}

# STANDBY FROM THE END OF A BURST
# STBY rises as a burst ends and falls 10 ns, then 30 ns, later. The burst
# follows a running edge, as in the ring run, and STBY rises where the
# running burst ended, counted from its PRF rise. The deviation counts only
# once the burst is seen to have reached the load.
set late_rise 9.3e-9
set late_cases {}
proc late_decks {} {
    global running_rise late_rise burst_length load_hysteresis code late_cases burst_end burst_period
    set raw [read_run running_ch1]
    if {[catch {burst $raw $running_rise} running_burst]} {
        return {}
    }
    set burst_period [expr {1.0 / [lindex $running_burst 0]}]
    set times [dict get [pulse_meas::load_edges $raw v(load) $running_rise [expr {$running_rise + $burst_length}] \
        $burst_period $load_hysteresis] times]
    if {$times eq {}} {
        return {}
    }
    set burst_end [expr {[lindex $times end] - $running_rise + $late_rise}]
    set parts {}
    foreach gap {10e-9 30e-9} {
        set name burst_end_[expr {round($gap * 1e9)}]ns
        set wake [expr {$burst_end + $gap}]
        dict set late_cases $name [list $gap $wake]
        lappend parts [list $name $code [expr {$wake + 6e-9}] \
            [list 1 [list 0.2e-9 $late_rise]] [list 0 [list $burst_end $wake]] {0 {}} 0]
    }
    return [list [hold_batch burst_ends $parts]]
}

# RUNS
# Two at a time. The second parts go ahead of the queue once the first parts
# are in, and the cases from a burst's end join once the running burst is in.
set burst_end ""
proc follow {name} {
    global second_parts
    set decks {}
    foreach part [batch_parts $name] {
        if {[dict exists $second_parts $part]} {
            lappend decks [second_part $part]
        }
    }
    if {$name eq "running_ch1"} {
        lappend decks {*}[late_decks]
    }
    return $decks
}
set decks [list [hold_batch settle $settle_parts] [hold_batch modes $mode_parts]]
set cpu 0.0
dict for {name seconds} [run_pool $decks 2 follow] {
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

# FIGURES
foreach {label code} $labels {
    set running [read_run running_$label]
    set first [read_run first_$label]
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
set ring [read_raw ring]
case_deviation "RING rises with PRF high" [deviation $ring 16.3e-9 25.3e-9]
case_deviation "RING falls 1 ns before PRF rises" [deviation $ring 25.3e-9 38.3e-9]
if {[catch {pulse_meas::load_edges $ring v(load) 47.3e-9 54.3e-9 [expr {1.0 / 3.5e9}] $load_hysteresis} after]} {
    puts "# pulse after ring mode: $after"
} else {
    puts "after_ring_edges = [dict get $after edges]"
}

if {$burst_end eq ""} {
    puts "# no running burst, so the cases from a burst's end were not run"
    set valid 0
}
dict for {name started} $late_cases {
    lassign $started gap wake
    set raw [read_raw $name]
    set edges [dict get [pulse_meas::load_edges $raw v(load) $late_rise [expr {$burst_end + $burst_period}] $burst_period $load_hysteresis] edges]
    puts "# $name: burst with $edges edges at the load before STBY rose"
    if {$edges < 16} {
        puts "# $name: the burst did not reach the load whole, so the case gives no deviation"
        set valid 0
        continue
    }
    case_deviation "STBY rises at the burst's end, falls [expr {round($gap * 1e9)}] ns later" [deviation $raw $wake [expr {$wake + 6e-9}]]
}

if {$valid} {
    puts [format "pad_dev_mv = %.3f" $worst]
}
puts [format "# CPU of all ngspice runs %.1f s" $cpu]
