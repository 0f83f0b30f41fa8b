#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require pulse_meas

proc fail {message} {
    puts stderr "step: $message"
    exit 1
}

source [file join $root benches runs.tcl]
lassign [signoff_environment] vdd corner

# SWEEP
# The 64 codes in two parts of about equal run time, one ngspice process
# each, since a low code's run is longer. The first code of each part runs
# for a fixed time, long enough for T15 at ss_hot.
set halves {{0 21 12n} {22 63 8n}}
set work [file join $env(SIGNOFF_DIR) step]
file delete -force $work
file mkdir $work

set decks {}
foreach half $halves {
    lassign $half first last first_stop
    lappend decks [list codes_$first [deck_text step.cir [list FIRST $first LAST $last FIRST_STOP $first_stop RAW codes_$first.raw]]]
}
set cpu 0.0
set td [dict create]
dict for {name seconds} [run_batch $decks] {
    puts [format "# run %s: %.1f s CPU" $name $seconds]
    set cpu [expr {$cpu + $seconds}]
    foreach line [split [read_file [file join $work $name $name.log]] "\n"] {
        if {[regexp {^td ([0-9]+) ([-+0-9.eE]+)\s*$} $line -> code value]} {
            dict set td [expr {int($code)}] $value
        }
    }
}

# FIGURES
for {set code 0} {$code < 64} {incr code} {
    if {![dict exists $td $code] || !([dict get $td $code] > 0)} {
        fail "no tap delay for code $code"
    }
}
set worst 0.0
set worst_code 0
for {set code 1} {$code < 64} {incr code} {
    set previous [dict get $td [expr {$code - 1}]]
    set step [expr {100.0 * abs([dict get $td $code] - $previous) / $previous}]
    if {$step > $worst} {
        set worst $step
        set worst_code [expr {$code - 1}]
    }
}
puts [format "td0_ps = %.3f" [dict get $td 0]]
puts [format "td32_ps = %.3f" [dict get $td 32]]
puts [format "td63_ps = %.3f" [dict get $td 63]]
puts [format "td_ratio = %.4f" [expr {[dict get $td 0] / [dict get $td 63]}]]
puts "worst_step_code = $worst_code"
puts [format "max_step_pct = %.4f" $worst]
puts [format "# CPU of all ngspice runs %.1f s" $cpu]
