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

# DECK
# The signoff deck with the kit's typical corner in front, the extracted row
# and one channel.
set handle [open [file join $root benches pulse.cir]]
set body [read $handle]
close $handle
set body [string map [list {$ROOT} $root] $body]
if {![regsub {\nforeach ch 1 2\n} $body "\nforeach ch $channel\n" body]} {
    fail "benches/pulse.cir has no channel loop"
}
set body [regsub {^[^\n]*\n} $body ""]

set deck [open [file join $work typ.cir] w]
puts $deck "* typ: pulse bench at tt, channel $channel"
puts $deck ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
puts $deck ".temp 27"
puts $deck ".param vdd=1.8"
foreach netlist [lsort [glob -directory [file join $root build netlists] *.spice]] {
    puts $deck ".include $netlist"
}
puts $deck ".include $extracted"
puts $deck ".include [file join $root spice combiner.spice]"
puts -nonewline $deck $body
close $deck

set init [open [file join $work .spiceinit] w]
puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $init

# SIMULATION
puts "typ: ngspice on channel $channel at tt (a few minutes)"
set env(SPICE_USERINIT_DIR) $work
if {[catch {exec sh -c "cd '$work' && ngspice -b typ.cir > typ.log 2>&1"}]} {
    fail "ngspice failed, see [file join $work typ.log]"
}

set env(SIGNOFF_DIR) $work
set env(SIGNOFF_VDD) 1.8
if {[catch {exec tclsh [file join $root benches pulse_post.tcl] --channels $channel} figures]} {
    fail $figures
}
puts $figures

# PLOT
set raw [pulse_meas::read_raw [file join $work pulse_burst_ch$channel.raw]]
set handle [open [file join $work pulse.dat] w]
foreach time [pulse_meas::column $raw time] value [pulse_meas::column $raw v(load)] {
    puts $handle "[expr {$time * 1e9}] [expr {$value * 1e3}]"
}
close $handle

set samples [pulse_meas::burst $raw v(load) 1.0e-9 8.0e-9]
set baseline [expr {([lindex $samples 0] + [lindex $samples end]) / 2.0}]
set samples [lmap value $samples {expr {$value - $baseline}}]
set levels {}
for {set step 0} {$step <= 450} {incr step} {
    set frequency [expr {0.5e9 + $step * 20.0e6}]
    lappend levels $frequency [pulse_meas::magnitude $samples $frequency]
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
