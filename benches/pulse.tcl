#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require pulse_meas

proc fail {message} {
    puts stderr "pulse: $message"
    exit 1
}

source [file join $root benches runs.tcl]
lassign [signoff_environment] vdd corner
source [file join $root benches pulse_figures.tcl]
source [file join $root benches nominal_codes.tcl]

# SETTINGS
set goal_hz {1 3.5e9 2 4.0e9}
set lead_code 63                        ;# S0 and S1 fastest, so EN's lead is least
set lead_stop 11.0e-9
# EN's lead is a time between two crossings and needs no fixed step. The
# default step (50 ps maximum) read 349.8 ps at tt and 285.3 ps at ff_cold,
# against 350.5 and 281.4 ps in 1 ps Sparse runs, where a tenth of the margin
# is 23 ps at ff_cold. It took 28 s of CPU at tt rather than 60.
set lead_step 50e-12
# Each channel's pulse goes in two parts: PRF's fall and the low phase at
# the default step with twice the default truncation error, as the wake
# bench's hold cases, up to 0.1 ns before the rise, then the burst at the
# fixed pulse step from the node voltages where the first part ended. At
# tt, code 23, this bench reads fc 3.5156 GHz, swing 654.4 mV, EN's lead
# 462.2 ps and 113.06 pJ, against 3.5160 GHz, 659.5 mV, 463.8 ps and
# 117.6 pJ in a 1 ps Sparse run of the whole pulse with reltol 1e-4, and
# 3.5156 GHz, 654.3 mV, 462.3 ps and 112.96 pJ where the whole pulse ran
# at the fixed step.
set handover [expr {[dict get $pulse_timing rise] - 0.1e-9}]
set rest_step 200e-12
set rest_trtol 14
set work [file join $env(SIGNOFF_DIR) pulse]
file delete -force $work
file mkdir $work

if {![dict exists $nominal_codes $corner]} {
    fail "no nominal codes for corner $corner in benches/nominal_codes.tcl"
}
set entry [dict get $nominal_codes $corner]

proc pulse_deck {code step stop raw} {
    global pulse_enable_input
    return [deck_text pulse.cir [list CODE $code STEP [format %gp [expr {$step * 1e12}]] STOP [nanoseconds $stop] \
        RAW $raw ENABLE_INPUT $pulse_enable_input]]
}

# Replaces one whole line of a deck, which must be there once, and returns
# the deck and the line it replaced.
proc replace_line {text pattern line} {
    set lines [split $text "\n"]
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        fail "benches/pulse.cir: [llength $found] lines match \"$pattern\", one is needed"
    }
    return [list [join [lreplace $lines $found $found $line] "\n"] [lindex $lines $found]]
}

# One circuit read for all: each channel's first part, which writes every
# node at its end, and the lead run at the lead step. A part is
# {name code stop first}.
proc lead_batch {name parts} {
    global lead_step rest_step rest_trtol vdd
    lassign [lindex $parts 0] -> code stop
    set text [pulse_deck $code $lead_step $stop %RAW%]
    if {![regexp -lineanchor {^\.control\n.*?^\.endc\n} $text control]} {
        fail "benches/pulse.cir has no .control block"
    }
    if {![regexp -line {^write %RAW% (.*)$} $control -> vectors]} {
        fail "benches/pulse.cir writes no raw file"
    }
    set lines {}
    foreach part $parts {
        lassign $part part_name code stop first
        set commands {}
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend commands [format "alter vc%d dc = %g" $bit [expr {$vdd * (($code >> $bit) & 1)}]]
        }
        lassign [expr {$first ? [list $rest_step $rest_trtol] : [list $lead_step 7]}] step trtol
        set step [format %gp [expr {$step * 1e12}]]
        lappend commands "option trtol=$trtol" "tran $step [nanoseconds $stop] 0 $step" \
            "write %FOLDER%/$part_name.raw $vectors"
        if {$first} {
            lappend commands "write %FOLDER%/${part_name}_state.raw"
        }
        lappend lines $part_name $commands
    }
    return [list $name [string map [list $control ".control\n[batch_control $name $lines]\n.endc\n"] $text]]
}

# The second part starts from the first part's nodes with PRF's rise 0.1 ns
# in, at the fixed pulse step.
proc second_part_deck {code first name} {
    global pulse_step pulse_timing handover
    set text [pulse_deck $code $pulse_step [expr {[dict get $pulse_timing stop] - $handover}] $name.raw]
    set rise [expr {[dict get $pulse_timing rise] - $handover}]
    lassign [replace_line $text {^Vprf } [format "Vprf prf_s 0 PWL(0 0 %.4gn 0 %.4gn {vdd})" \
        [expr {1e9 * $rise}] [expr {1e9 * ($rise + 0.1e-9)}]]] text
    lassign [replace_line $text {^\.nodeset } ".include \"[initial_conditions $first $name $handover]\""] text
    return $text
}

# RUNS
# Two at a time, the second parts ahead of the queue once the first parts
# are in.
set parts {}
set codes {}
foreach channel {1 2} {
    set code [dict get $entry ch$channel]
    dict set codes pulse_ch${channel}_settle [list pulse_ch$channel $code]
    lappend parts [list pulse_ch${channel}_settle $code $handover 1]
}
lappend parts [list lead_c$lead_code $lead_code $lead_stop 0]
proc follow {name} {
    global codes handovers handover
    set decks {}
    foreach part [batch_parts $name] {
        if {[dict exists $codes $part]} {
            lassign [dict get $codes $part] second code
            dict set handovers $second [list $part $handover]
            lappend decks [list $second [second_part_deck $code $part $second]]
        }
    }
    return $decks
}
set cpu 0.0
dict for {name seconds} [run_pool [list [lead_batch lead $parts]] 2 follow] {
    puts [format "# run %s: %.1f s CPU" $name $seconds]
    set cpu [expr {$cpu + $seconds}]
}

# BURST SHAPE
# Printed for the datasheet, judged by no row: the envelope at the load
# against its rest level, and the baseband lobe and the largest near
# sidelobe against the main lobe.
proc burst_shape {raw fc} {
    global pulse_timing pulse_step load_hysteresis
    set rise [dict get $pulse_timing rise]
    set stop [dict get $pulse_timing stop]
    if {[catch {pulse_meas::envelope $raw v(load) $rise $stop [expr {1.0 / $fc}] $load_hysteresis} envelope]} {
        puts "# envelope: $envelope"
    } else {
        foreach {name key} {trough_deep trough_deep_mv trough_shallow trough_shallow_mv peak_large peak_large_mv peak_small peak_small_mv} {
            puts [format "envelope_%s_mv = %.1f" $name [dict get $envelope $key]]
        }
    }
    if {[catch {pulse_meas::lobes $raw v(load) $rise $stop -step $pulse_step} lobes]} {
        puts "# lobes: $lobes"
    } else {
        foreach name {baseband_lobe sidelobe} {
            puts [format "%s_db = %.2f" $name [dict get $lobes ${name}_db]]
            puts [format "%s_ghz = %.3f" $name [dict get $lobes ${name}_ghz]]
        }
    }
}

# FIGURES
puts "# $corner, codes from [dict get $entry run]"
foreach channel {1 2} {
    set code [dict get $entry ch$channel]
    set goal [dict get $goal_hz $channel]
    set figures [pulse_figures [read_run pulse_ch$channel] $vdd $goal $pulse_step $pulse_enable_input]
    puts "# channel $channel, code $code"
    if {[dict exists $figures errors]} {
        dict for {part message} [dict get $figures errors] {
            puts "# $part: $message"
        }
    }
    if {[dict exists $figures fc]} {
        set fc [dict get $figures fc]
        puts [format "fc_ghz = %.4f" [expr {$fc / 1e9}]]
        puts [format "fc_err_pct = %.3f" [expr {100.0 * ($fc - $goal) / $goal}]]
        puts [format "bw10_mhz = %.1f" [dict get $figures bw10]]
    }
    if {[dict exists $figures swing]} {
        puts [format "swing_mv = %.1f" [dict get $figures swing]]
    }
    if {[dict exists $figures edges_rise]} {
        set rising [dict get $figures edges_rise]
        set falling [dict get $figures edges_fall]
        puts "edges_rise = $rising"
        puts "edges_fall = $falling"
        # A pulse counts only if the falling PRF edge emitted nothing.
        puts "edges = [expr {$falling == 0 ? $rising : 0}]"
    }
    if {[dict exists $figures energy]} {
        set energy [dict get $figures energy]
        puts [format "energy_pj = %.2f" [tcl::mathop::+ {*}[dict values $energy]]]
        dict for {block value} $energy {
            puts [format "energy_%s_pj = %.2f" $block $value]
        }
    }
    if {[dict exists $figures lead]} {
        puts [format "en_lead_ps = %.1f" [expr {1e12 * [dict get $figures lead]}]]
    }
    burst_shape [read_run pulse_ch$channel] [expr {[dict exists $figures fc] ? [dict get $figures fc] : $goal}]
}

puts "# code $lead_code, EN against the first tap buffer's NAND input"
if {[catch {enable_lead [read_raw lead_c$lead_code] $vdd [dict get $pulse_timing rise] $pulse_enable_input} lead]} {
    puts "# lead: $lead"
} else {
    puts [format "en_lead_ps = %.1f" [expr {1e12 * $lead}]]
}
puts [format "# CPU of all ngspice runs %.1f s" $cpu]
