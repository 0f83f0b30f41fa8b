#!/usr/bin/env tclsh
# Reduces the raw files of benches/pulse.cir to the pulse figures.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require pulse_meas

proc fail {message} {
    puts stderr "pulse: $message"
    exit 1
}

# SETTINGS
set target_ghz {1 3.5 2 4.0}
set channels {1 2}
set plot ""
foreach {key value} $argv {
    switch -- $key {
        --channels { set channels $value }
        --plot     { set plot $value }
        default    { fail "unknown option $key" }
    }
}
if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_DIR and SIGNOFF_VDD must be set"
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# PRF rises at 1 ns and falls at 10 ns; the next rise is at 21 ns.
set prf_rise 1.0e-9
set prf_fall 10.0e-9
set period_end 21.0e-9
set burst_end 8.0e-9

foreach ch $channels {
    if {![dict exists $target_ghz $ch]} {
        fail "no channel $ch"
    }
    if {[catch {
        set burst [pulse_meas::read_raw [file join $work pulse_burst_ch$ch.raw]]
        set period [pulse_meas::read_raw [file join $work pulse_period_ch$ch.raw]]
        set spectrum [pulse_meas::spectrum $burst v(load) $prf_rise $burst_end]
        set swing [pulse_meas::swing $burst v(load) $prf_rise $burst_end]
        set rising [pulse_meas::edges $period v(xdut.g) $prf_rise $prf_fall $vdd]
        set falling [pulse_meas::edges $period v(xdut.g) $prf_fall $period_end $vdd]
        set energy {}
        foreach {block source} {line i(vline) comb i(vcomb) drv i(vdrv) rest i(vdd)} {
            set share [pulse_meas::energy $period $source $prf_rise $period_end $vdd -1]
            dict set energy $block [dict get $share energy_pj]
        }
    } message]} {
        fail "channel $ch: $message"
    }

    set fc [dict get $spectrum fc_ghz]
    set goal [dict get $target_ghz $ch]
    set edges_rise [dict get $rising edges]
    set edges_fall [dict get $falling edges]

    # A pulse counts only if the falling PRF edge emitted nothing.
    set edges [expr {$edges_fall == 0 ? $edges_rise : 0}]

    puts "# channel $ch"
    puts "fc_ghz = [format %.4f $fc]"
    puts "fc_err_pct = [format %.3f [expr {100.0 * ($fc - $goal) / $goal}]]"
    puts "bw10_mhz = [format %.1f [dict get $spectrum bw10_mhz]]"
    puts "swing_mv = [format %.1f [dict get $swing swing_mv]]"
    puts "edges_rise = $edges_rise"
    puts "edges_fall = $edges_fall"
    puts "edges = $edges"
    set total 0.0
    foreach block {line comb drv rest} {
        set total [expr {$total + [dict get $energy $block]}]
    }
    puts "energy_pj = [format %.2f $total]"
    foreach block {line comb drv rest} {
        puts "energy_${block}_pj = [format %.2f [dict get $energy $block]]"
    }

    if {$plot ne ""} {
        set data [file join $work pulse_ch$ch.dat]
        set handle [open $data w]
        foreach time [pulse_meas::column $burst time] value [pulse_meas::column $burst v(load)] {
            puts $handle "[expr {$time * 1e9}] $value"
        }
        close $handle
    }
}
