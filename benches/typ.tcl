#!/usr/bin/env tclsh
# Runs the pulse bench at tt for one channel and plots the pulse and its spectrum.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require pulse_meas

proc fail {message} {
    puts stderr "typ: $message"
    exit 1
}

lassign $argv channel
if {$channel ni {1 2}} {
    fail "channel must be 1 (3.5 GHz) or 2 (4.0 GHz)"
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
foreach tool {ngspice gnuplot} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

set extracted [file join $root build extracted dl_row.spice]
if {![file readable $extracted]} {
    fail "no extracted row at $extracted (make typ extracts it)"
}

set work [file join $root build typ ch$channel]
file delete -force $work
file mkdir $work

source [file join $root benches runs.tcl]
source [file join $root benches pulse_figures.tcl]
source [file join $root benches nominal_codes.tcl]
set code [dict get $nominal_codes tt ch$channel]
set goal [expr {$channel == 1 ? 3.5e9 : 4.0e9}]
set vdd 1.8

# DECK
# The pulse bench's deck with the kit's typical corner in front and the
# extracted row in place of its schematic.
set header [file join $work header.spice]
write_file $header ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=$vdd\n"
set cells [file join $work cells.spice]
set lines {}
foreach netlist [lsort [glob -directory [file join $root build netlists] *.spice]] {
    lappend lines ".include $netlist"
}
lappend lines ".include $extracted" ".include [file join $root spice combiner.spice]"
write_file $cells "[join $lines \n]\n"
set env(SIGNOFF_HEADER) $header
set env(SIGNOFF_NETLIST) $cells

# SIMULATION
puts "typ: ngspice on channel $channel at code $code, tt (a few minutes)"
set name typ_ch$channel
run $name [deck_text pulse.cir [list CODE $code STEP [format %gp [expr {$pulse_step * 1e12}]] \
    STOP [nanoseconds [dict get $pulse_timing stop]] ENABLE_INPUT $pulse_enable_input RAW $name.raw]]
set raw [read_raw $name]
set figures [pulse_figures $raw $vdd $goal $pulse_step $pulse_enable_input]
if {[dict exists $figures errors]} {
    dict for {part message} [dict get $figures errors] {
        puts "# $part: $message"
    }
}
foreach {key label format scale} {fc fc_ghz %.4f 1e-9 bw10 bw10_mhz %.1f 1 swing swing_mv %.1f 1 \
        edges_rise edges_rise %d 1 edges_fall edges_fall %d 1 lead en_lead_ps %.1f 1e12} {
    if {[dict exists $figures $key]} {
        puts "$label = [format $format [expr {$scale * [dict get $figures $key]}]]"
    }
}
if {[dict exists $figures energy]} {
    puts [format "energy_pj = %.2f" [tcl::mathop::+ {*}[dict values [dict get $figures energy]]]]
}

# PLOT
set handle [open [file join $work pulse.dat] w]
foreach time [pulse_meas::column $raw time] value [pulse_meas::column $raw v(load)] {
    puts $handle "[expr {$time * 1e9}] [expr {$value * 1e3}]"
}
close $handle

set samples [pulse_meas::with_step $pulse_step pulse_meas::burst $raw v(load) [dict get $pulse_timing rise] [dict get $pulse_timing stop]]
set baseline [expr {([lindex $samples 0] + [lindex $samples end]) / 2.0}]
set samples [lmap value $samples {expr {$value - $baseline}}]
set levels {}
for {set step 0} {$step <= 450} {incr step} {
    set frequency [expr {0.5e9 + $step * 20.0e6}]
    lappend levels $frequency [pulse_meas::with_step $pulse_step pulse_meas::magnitude $samples $frequency]
}
set peak [tcl::mathfunc::max {*}[dict values $levels]]
set handle [open [file join $work spectrum.dat] w]
dict for {frequency level} $levels {
    puts $handle "[expr {$frequency / 1e9}] [pulse_meas::decibel [expr {$level / $peak}]]"
}
close $handle

set png [file join $work pulse_ch$channel.png]
set script [open [file join $work plot.gp] w]
puts $script "set terminal pngcairo size 900,360 font ',9'
set output '$png'
set multiplot layout 1,2 title 'Channel $channel at tt, extracted row (make typ CH=$channel)'
set xlabel 'time (ns)'
set ylabel 'v(load) (mV)'
set grid
plot '[file join $work pulse.dat]' using 1:2 with lines notitle
set xlabel 'frequency (GHz)'
set ylabel 'magnitude (dB from peak)'
set yrange \[-40:3\]
plot '[file join $work spectrum.dat]' using 1:2 with lines notitle, -10 with lines dashtype 2 notitle
unset multiplot"
close $script
if {[catch {exec gnuplot [file join $work plot.gp]} message]} {
    fail "gnuplot: $message"
}
puts "plot = $png"
