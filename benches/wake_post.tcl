#!/usr/bin/env tclsh
# Compares the first pulse after standby with a settled pulse at the same code.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require pulse_meas

proc fail {message} {
    puts stderr "wake: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_DIR and SIGNOFF_VDD must be set"
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# A first pulse off the settled frequency by more than the trim margin is
# not a valid pulse, however many edges it has.
set fc_tolerance_pct 0.7

# OUT's deviation (wake_hold) comes from the deck itself. A burst that this
# script cannot reduce leaves wake_pulse and wake_edges without a figure,
# so those rows fail, while the deviation is still judged.
if {[catch {
    set settled [pulse_meas::read_raw [file join $work wake_settled.raw]]
    set first [pulse_meas::read_raw [file join $work wake_first.raw]]
    set settled_spectrum [pulse_meas::spectrum $settled v(load) 1.0e-9 8.0e-9]
    set settled_swing [pulse_meas::swing $settled v(load) 1.0e-9 8.0e-9]
    set first_spectrum [pulse_meas::spectrum $first v(load) 10.5e-9 17.5e-9]
    set first_swing [pulse_meas::swing $first v(load) 10.5e-9 17.5e-9]
    set first_edges [pulse_meas::edges $first v(xdut.xcore.g) 10.5e-9 17.5e-9 $vdd]
} message]} {
    puts stderr "wake: $message"
    puts stderr "wake: no first-pulse figures"
    exit 0
}

set fc_settled [dict get $settled_spectrum fc_ghz]
set fc_first [dict get $first_spectrum fc_ghz]
set fc_shift [expr {100.0 * ($fc_first - $fc_settled) / $fc_settled}]
set edges [dict get $first_edges edges]
if {abs($fc_shift) > $fc_tolerance_pct} {
    set edges 0
}

puts "settled_fc_ghz = [format %.4f $fc_settled]"
puts "first_fc_ghz = [format %.4f $fc_first]"
puts "first_fc_shift_pct = [format %.3f $fc_shift]"
puts "first_edges_counted = [dict get $first_edges edges]"
puts "first_edges = $edges"
puts "first_swing_ratio = [format %.3f [expr {[dict get $first_swing swing_mv] / [dict get $settled_swing swing_mv]}]]"
