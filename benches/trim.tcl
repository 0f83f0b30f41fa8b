#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require pulse_meas

set held_locks {}

proc fail {message} {
    global held_locks
    foreach lock $held_locks {
        catch {close [open [file rootname $lock].failed w]}
    }
    puts stderr "trim: $message"
    exit 1
}

# DESIGN CONSTANTS
# k_ring = ring_stages f_ring / fc at channel 2's nominal code at tt, on a
# running edge, printed by `tclsh benches/trim.tcl --calibrate` in the
# bench's signoff environment at tt, and held for every corner and code.
# 0.972 is that run's 0.97156 at code 29 (f_ring 203.20 MHz, fc 3.9739 GHz),
# on the extracted row of the history-free stage with the tap buffers and
# windows (2026-12-24).
set k_ring 0.972
set ring_stages 19                      ;# S0 to S18 in ring mode
set window 256                          ;# reference cycles
set fref 10.0e6
set goal_hz {1 3.5e9 2 4.0e9}

# RUN SETTINGS
# Ring runs use KLU at the default tolerance and a 10 ps step, as k_ring
# was taken. At tt, code 32, that run reads the ring period 0.075% long and
# the start-up 0.061% long against a 1 ps Sparse run at reltol 1e-4, whose
# first period after start-up agrees with the next three within 0.0003%,
# so no period is left out.
set ring_step 10p
set alive_step 100p                     ;# only counts RING_CLK rises
set ring_start 0.2e-9                   ;# RING leaves 0 V
set ring_edge 100.0e-12
set ring_settle 0                       ;# periods left out after start-up
set ring_periods 1                      ;# periods averaged
set ring_alive 10                       ;# periods the ring must still run after start-up
set ring_attempts 3
set sar_calls 12
set base_units 22                       ;# dl_stage base leg, for run lengths only
# Td(32) a little above the step bench's at each corner, for the first run
# length only. A corner not listed takes one above ss_hot.
set first_td32 {tt 120.0e-12 ss_hot 175.0e-12 ff_cold 82.0e-12}
set slow_td32 175.0e-12
set run_margin 1.1                      ;# on a period guessed from another code
set known_margin 1.03                   ;# on the period measured at the code

source [file join $root benches runs.tcl]
lassign [signoff_environment] vdd corner
source [file join $root benches pulse_figures.tcl]
source [file join $root benches nominal_codes.tcl]

# RING MODE
# Edges of RING_CLK at half VDD, each confirmed at 30% or 70% of VDD.

proc clock_edges {raw node} {
    global vdd
    set times [pulse_meas::column $raw time]
    set values [pulse_meas::column $raw $node]
    set mid [expr {0.5 * $vdd}]
    set low [expr {0.3 * $vdd}]
    set high [expr {0.7 * $vdd}]
    set state [expr {[lindex $values 0] > $mid ? "high" : "low"}]
    set edges {}
    set crossing [lindex $times 0]
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {($previous_value < $mid) != ($value < $mid)} {
            set crossing [expr {$previous_time + ($mid - $previous_value) / ($value - $previous_value) * ($time - $previous_time)}]
        }
        if {$state eq "low" && $value >= $high} {
            lappend edges rise $crossing
            set state high
        } elseif {$state eq "high" && $value <= $low} {
            lappend edges fall $crossing
            set state low
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

proc period_guess {code} {
    global ring_hz base_units slow_td32 first_td32 ring_stages corner
    set nearest -1
    foreach known [dict keys $ring_hz] {
        if {$nearest < 0 || abs($known - $code) < abs($nearest - $code)} {
            set nearest $known
        }
    }
    if {$nearest < 0} {
        set td32 [expr {[dict exists $first_td32 $corner] ? [dict get $first_td32 $corner] : $slow_td32}]
        return [expr {2.0 * $ring_stages * $td32 * ($base_units + 32.0) / ($base_units + $code)}]
    }
    return [expr {($base_units + $nearest) / (($base_units + $code) * [dict get $ring_hz $nearest])}]
}

# RING_CLK rises that the running loop causes: the rises after the first
# transition of the loop's return RET past begin.
proc loop_rises {raw begin} {
    set moved ""
    foreach {kind time} [clock_edges $raw v(xdut.xcore.ret)] {
        if {$time > $begin} {
            set moved $time
            break
        }
    }
    set rises {}
    if {$moved ne ""} {
        foreach {kind time} [clock_edges $raw v(ring_clk)] {
            if {$kind eq "rise" && $time > $moved} {
                lappend rises $time
            }
        }
    }
    return $rises
}

proc ring_sim {name code prf ring stop step} {
    set cpu [run $name [deck_text trim_ring.cir [list CODE $code PRF $prf RING $ring STEP $step \
        STOP [nanoseconds $stop] RAW $name.raw]]]
    return [list [read_raw $name] $cpu]
}

proc pwl {points} {
    return [join [lmap value $points {format %.5g $value}] " "]
}

# The ring frequency at a code, with PRF held low as k_ring was taken: the
# mean period after the settling ones. S0's idle PRF bank loads T0 a little
# differently with P high, and the ring then runs about 0.9% faster at tt.
proc ring_run {code periods} {
    global vdd ring_start ring_edge ring_attempts ring_settle run_margin ring_step
    set period [period_guess $code]
    set begin [expr {$ring_start + 0.5 * $ring_edge}]
    set needed [expr {$ring_settle + $periods}]
    set ring [pwl [list 0 0 $ring_start 0 [expr {$ring_start + $ring_edge}] $vdd]]
    for {set attempt 1} {$attempt <= $ring_attempts} {incr attempt} {
        set name ring_c${code}_$attempt
        set stop [expr {$ring_start + $run_margin * $period * ($needed + 1.2)}]
        lassign [ring_sim $name $code [pwl [list 0 0 1e-9 0]] $ring $stop $ring_step] raw cpu
        set rises [loop_rises $raw $begin]
        if {[llength $rises] >= $needed + 1} {
            set measured [lrange $rises $ring_settle $needed]
            set mean [expr {([lindex $measured end] - [lindex $measured 0]) / $periods}]
            return [dict create start [expr {[lindex $rises 0] - $begin}] hz [expr {1.0 / $mean}] cpu $cpu attempts $attempt]
        }
        set period [longer_period $rises $period]
        puts "ring code $code: [llength $rises] RING_CLK rises after RET moved in [format %.2f [expr {$stop * 1e9}]] ns, run again"
    }
    fail "ring code $code: RING_CLK did not run $needed periods after start-up in $ring_attempts runs"
}

proc longer_period {rises period} {
    if {[llength $rises] >= 2} {
        return [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    }
    return [expr {2.0 * $period}]
}

# A run at a code with PRF held at level, from RING's rise to the first
# RING_CLK rise that the loop causes, which must be followed by alive more.
# The run ends span periods after lead, with the period known from the
# ring run at the code.
proc startup_run {code level alive lead span step} {
    global vdd ring_start ring_edge ring_attempts known_margin ring_hz
    set period [expr {1.0 / [dict get $ring_hz $code]}]
    set begin [expr {$ring_start + 0.5 * $ring_edge}]
    set ring [pwl [list 0 0 $ring_start 0 [expr {$ring_start + $ring_edge}] $vdd]]
    set prf [expr {$level * $vdd}]
    for {set attempt 1} {$attempt <= $ring_attempts} {incr attempt} {
        set name startup_c${code}_prf${level}_$attempt
        set stop [expr {$ring_start + $lead + $known_margin * $period * $span}]
        lassign [ring_sim $name $code [pwl [list 0 $prf 1e-9 $prf]] $ring $stop $step] raw cpu
        set rises [loop_rises $raw $begin]
        if {[llength $rises] >= $alive + 1} {
            return [dict create start [expr {[lindex $rises 0] - $begin}] rises [llength $rises] cpu $cpu attempts $attempt]
        }
        set period [longer_period $rises $period]
        puts "start-up at code $code, PRF level $level: [llength $rises] RING_CLK rises after RET moved in [format %.2f [expr {$stop * 1e9}]] ns, run again"
    }
    fail "start-up at code $code, PRF level $level: RING_CLK did not run $alive periods after start-up in $ring_attempts runs"
}

# SHARED RESULTS
# Both channels visit the same first codes, so a ring run is made once for
# the corner. The first channel to ask takes a lock and runs it. The other
# runs the code-63 pulse meanwhile if nobody has taken it, then waits for
# the ring result without starting an ngspice run of its own.

proc shared_key {name} {
    global env
    set folder [file join $env(SIGNOFF_DIR) shared]
    file mkdir $folder
    return [file join $folder $name]
}

proc claim {key} {
    global held_locks
    if {[file exists $key.dict] || [catch {open $key.lock {WRONLY CREAT EXCL}} handle]} {
        return 0
    }
    close $handle
    lappend held_locks $key.lock
    return 1
}

proc publish {key result} {
    global held_locks
    write_file $key.part $result
    file rename -force $key.part $key.dict
    set held_locks [lsearch -all -inline -not -exact $held_locks $key.lock]
}

proc fastest_pulse {} {
    set key [shared_key pulse_c63]
    if {[claim $key]} {
        set fastest [finish_pulse [start_pulse 63] 4.5e9]
        puts [pulse_summary 63 $fastest]
        publish $key $fastest
    }
}

proc shared_ring {code periods} {
    global ring_wait_s
    set key [shared_key c$code]
    if {![file exists $key.dict]} {
        if {[claim $key]} {
            set result [ring_run $code $periods]
            publish $key $result
            return $result
        }
        fastest_pulse
        set waited 0
        while {![file exists $key.dict]} {
            if {[file exists $key.failed]} {
                fail "ring code $code failed in the other channel"
            }
            if {$waited > $ring_wait_s} {
                fail "ring code $code: no result from the other channel in $ring_wait_s s"
            }
            after 1000
            incr waited
        }
    }
    set result [read_file $key.dict]
    dict set result cpu 0.0
    return $result
}

# PULSE MODE
# The pulse bench's deck and figures, on a running rising edge.

proc start_pulse {code} {
    global pulse_step pulse_timing pulse_enable_input
    set name pulse_c$code
    return [list $name [start_run $name [deck_text pulse.cir [list CODE $code \
        STEP [format %gp [expr {$pulse_step * 1e12}]] STOP [nanoseconds [dict get $pulse_timing stop]] \
        ENABLE_INPUT $pulse_enable_input RAW $name.raw]]]]
}

proc finish_pulse {started goal} {
    global pulse_step pulse_enable_input vdd
    lassign $started name pipe
    set cpu [finish_run $name $pipe]
    set figures [pulse_figures [read_raw $name] $vdd $goal $pulse_step $pulse_enable_input]
    dict set figures cpu $cpu
    # A trimmed pulse counts only with 16 edges at the load and none from
    # the falling PRF edge.
    if {![dict exists $figures edges_rise]} {
        dict set figures valid 0
    } else {
        dict set figures valid [expr {[dict get $figures edges_rise] == 16 && [dict get $figures edges_fall] == 0}]
    }
    return $figures
}

proc pulse_summary {code pulse} {
    set text "pulse code $code:"
    foreach {key format scale} {fc " fc %.4f GHz" 1e-9 bw10 ", BW10 %.1f MHz" 1 swing ", swing %.1f mV" 1} {
        if {[dict exists $pulse $key]} {
            append text [format $format [expr {$scale * [dict get $pulse $key]}]]
        }
    }
    if {[dict exists $pulse edges_rise]} {
        append text ", edges [dict get $pulse edges_rise] rising and [dict get $pulse edges_fall] falling"
    }
    if {[dict exists $pulse errors]} {
        dict for {part message} [dict get $pulse errors] {
            append text ", $part: $message"
        }
    }
    return [append text [format ", %.1f s CPU" [dict get $pulse cpu]]]
}

# SEARCH
# trim_sar.tcl runs trim_search in Icarus. It answers with the result, or
# asks for one more code's ring frequency (exit 3).

proc search {channel target table} {
    global root window fref sar_calls work ring_hz
    for {set call 1} {$call <= $sar_calls} {incr call} {
        set status [catch {exec [info nameofexecutable] [file join $root benches trim_sar.tcl] \
            --table $table --target-count $target --window $window --fref $fref \
            --workdir [file join $work sar] 2>@1} output options]
        set exit 0
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                fail "trim_sar.tcl did not run: $output"
            }
            set exit [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        if {$exit ni {0 3}} {
            fail "trim_sar.tcl exit $exit: [string trim $output]"
        }

        set answer [dict create]
        foreach line [split [string trim $output] "\n"] {
            if {![regexp {^(need|code|count|visited|counts) = ([0-9 ]+)$} $line -> key value]} {
                fail "trim_sar.tcl printed an unexpected line: \"$line\""
            }
            dict set answer $key $value
        }

        if {$exit == 3} {
            if {![dict exists $answer need]} {
                fail "trim_sar.tcl asked for a code without naming it"
            }
            set need [dict get $answer need]
            if {$need > 63 || [dict exists $ring_hz $need]} {
                fail "trim_sar.tcl asked again for code $need"
            }
            measure_ring $need $table
            continue
        }

        foreach key {code count visited counts} {
            if {![dict exists $answer $key]} {
                fail "trim_sar.tcl gave no $key"
            }
        }
        if {[llength [dict get $answer visited]] != [llength [dict get $answer counts]]} {
            fail "trim_sar.tcl gave [llength [dict get $answer visited]] visits and [llength [dict get $answer counts]] counts"
        }
        return $answer
    }
    fail "channel $channel: the search did not end in $sar_calls calls"
}

# The ring is simulated over a few periods only. The table gets the
# frequency from the measured period, and the harness runs RING_CLK at that
# frequency through trim_search's counter for the whole window, so each
# count is the one the counter gives over 256 reference cycles.
proc measure_ring {code table} {
    global ring_hz ring_starts ring_periods
    set ring [shared_ring $code $ring_periods]
    dict set ring_hz $code [dict get $ring hz]
    dict set ring_starts $code [dict get $ring start]
    puts [format "ring code %d: %.4f MHz, start-up %.3f ns with PRF low, %.1f s CPU" \
        $code [expr {1e-6 * [dict get $ring hz]}] [expr {1e9 * [dict get $ring start]}] [dict get $ring cpu]]
    set handle [open $table a]
    puts $handle [format "%d %.9e" $code [dict get $ring hz]]
    close $handle
}

# CHANNEL

proc trim_channel {channel} {
    global goal_hz k_ring window fref work ring_hz ring_starts runs ring_stages ring_alive alive_step ring_step
    set goal [dict get $goal_hz $channel]
    set target [expr {int(round($goal * $window * $k_ring / ($ring_stages * 4 * $fref)))}]
    set table [file join $work ring.tbl]
    close [open $table w]
    puts "channel $channel: target $target counts for [expr {$goal / 1e9}] GHz"

    set answer [search $channel $target $table]
    set code [dict get $answer code]
    puts "channel $channel: code $code, visited [dict get $answer visited], counts [dict get $answer counts]"

    # NEIGHBOURS
    set around {}
    foreach neighbour [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour <= 63} {
            lappend around $neighbour
            if {![dict exists $ring_hz $neighbour]} {
                measure_ring $neighbour $table
            }
        }
    }

    # COUNT AGAINST THE NEAREST
    # Visited codes keep the counter's counts. A neighbour that the search
    # did not visit takes the count its measured frequency gives, rounded.
    set count [dict create]
    foreach visit [dict get $answer visited] measured [dict get $answer counts] {
        dict set count $visit $measured
    }
    foreach neighbour $around {
        if {![dict exists $count $neighbour]} {
            dict set count $neighbour [expr {int(round([dict get $ring_hz $neighbour] * $window / (4 * $fref)))}]
        }
    }
    set best ""
    foreach neighbour $around {
        set distance [expr {abs([dict get $count $neighbour] - $target)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
        }
    }
    set extra [expr {abs([dict get $count $code] - $target) - $best}]

    # START-UP AND PULSE
    # One after the other, so that a channel holds one ngspice process.
    # Start-up with PRF low is the ring run's at the code, which is the same
    # run up to its stop. A run at a 100 ps step then shows the ring still
    # running ten periods later: it only counts RING_CLK rises, and at tt,
    # code 19, it read the periods 0.5% long against the 10 ps run.
    set start_low [dict get $ring_starts $code]
    set alive [startup_run $code 0 $ring_alive $start_low [expr {$ring_alive + 0.5}] $alive_step]
    set high [startup_run $code 1 0 0.0 1.75 $ring_step]
    set starts [dict create 0 $start_low 1 [dict get $high start]]
    puts [format "ring code %d: start-up %.3f ns with PRF low (ring run), %d RING_CLK rises after it at a %s step, %.1f s CPU" \
        $code [expr {1e9 * $start_low}] [expr {[dict get $alive rises] - 1}] $alive_step [dict get $alive cpu]]
    puts [format "ring code %d: start-up %.3f ns with PRF high, %.1f s CPU" \
        $code [expr {1e9 * [dict get $high start]}] [dict get $high cpu]]
    set pulse [finish_pulse [start_pulse $code] $goal]
    puts [pulse_summary $code $pulse]
    set result [dict create channel $channel goal $goal target $target code $code \
        visited [dict get $answer visited] counts [dict get $answer counts] around $around count $count \
        extra $extra ring_hz $ring_hz start_low [dict get $starts 0] start_high [dict get $starts 1] \
        pulse $pulse]

    fastest_pulse
    dict set result runs $runs
    return $result
}

# CALIBRATION
# The ring and the pulse at channel 2's nominal code at tt, side by side.

proc calibrate {} {
    global ring_periods ring_settle runs ring_stages nominal_codes
    set code [dict get $nominal_codes tt ch2]
    set started [start_pulse $code]
    set ring [ring_run $code $ring_periods]
    set pulse [finish_pulse $started 4.0e9]
    if {![dict exists $pulse fc]} {
        fail "[pulse_summary $code $pulse]"
    }
    set ratio [expr {$ring_stages * [dict get $ring hz] / [dict get $pulse fc]}]
    puts "# ring code $code: $ring_periods periods after $ring_settle settling"
    puts "# [pulse_summary $code $pulse]"
    puts [format "f_ring_mhz = %.4f" [expr {1e-6 * [dict get $ring hz]}]]
    puts [format "fc_ghz = %.5f" [expr {1e-9 * [dict get $pulse fc]}]]
    puts [format "k_ring_fit = %.5f" $ratio]
    puts [format "# CPU: ring %.1f s, pulse %.1f s" [dict get $ring cpu] [dict get $pulse cpu]]
}

# MAIN
set ring_hz [dict create]
set ring_starts [dict create]
set runs {}
set ring_wait_s 1500
set mode [lindex $argv 0]

if {$mode eq "--calibrate"} {
    set work [file join $env(SIGNOFF_DIR) calibrate]
    file delete -force $work
    file mkdir $work
    calibrate
    exit 0
}

if {$mode eq "--channel"} {
    lassign $argv -> channel
    if {![dict exists $goal_hz $channel]} {
        fail "usage: trim.tcl --channel 1|2"
    }
    set work [file join $env(SIGNOFF_DIR) ch$channel]
    set result [trim_channel $channel]
    write_file [file join $work result.dict] $result
    exit 0
}

if {$argv ne ""} {
    fail "usage: trim.tcl ?--calibrate?"
}

# CHANNELS SIDE BY SIDE
# Each channel runs one ngspice at a time, so a corner has at most two.
set started [clock milliseconds]
file delete -force [file join $env(SIGNOFF_DIR) shared]
set pipes {}
foreach channel {1 2} {
    set folder [file join $env(SIGNOFF_DIR) ch$channel]
    file delete -force $folder
    file mkdir $folder
    dict set pipes $channel [open |[list [info nameofexecutable] [file normalize [info script]] \
        --channel $channel 2>@1] r]
}

# Both channels are waited for, so that a failing one leaves no run behind.
set results [dict create]
set failed {}
dict for {channel pipe} $pipes {
    set output [read $pipe]
    write_file [file join $env(SIGNOFF_DIR) ch$channel trim.log] $output
    if {[catch {close $pipe}]} {
        puts stderr $output
        lappend failed $channel
        continue
    }
    foreach line [split [string trim $output] "\n"] {
        puts "# ch$channel: $line"
    }
    dict set results $channel [read_file [file join $env(SIGNOFF_DIR) ch$channel result.dict]]
}
if {$failed ne {}} {
    fail "channel [join $failed { and }] failed, see trim.log in [join [lmap channel $failed {file join $env(SIGNOFF_DIR) ch$channel}] { and }]"
}

# FIGURES
# Every figure that a channel has is printed. A row whose figure is missing
# fails, so a lost pulse still leaves search and ring_start judged.
puts "# trim at $corner, window $window, reference [expr {$fref / 1e6}] MHz, k_ring $k_ring"
set starts {}
set bw10 {}
set swing {}
set ring_error ""
set predicted_channels 0
set extra 0
set cpu 0.0
dict for {channel result} $results {
    set code [dict get $result code]
    set goal [dict get $result goal]
    set pulse [dict get $result pulse]
    lappend starts [dict get $result start_low] [dict get $result start_high]
    set extra [expr {max($extra, [dict get $result extra])}]

    puts "# channel $channel: code $code, target [dict get $result target] counts, visited [dict get $result visited], counts [dict get $result counts]"
    dict for {neighbour value} [dict get $result count] {
        puts [format "#   code %d: %.4f MHz, count %d" $neighbour [expr {1e-6 * [dict get $result ring_hz $neighbour]}] $value]
    }
    puts [format "#   start-up %.3f ns with PRF low, %.3f ns with PRF high" \
        [expr {1e9 * [dict get $result start_low]}] [expr {1e9 * [dict get $result start_high]}]]
    puts "#   [pulse_summary $code $pulse]"
    puts "code_ch$channel = $code"
    if {[dict exists $pulse edges_rise]} {
        puts "edges_ch$channel = [expr {[dict get $pulse edges_fall] == 0 ? [dict get $pulse edges_rise] : 0}]"
    }
    if {[dict get $pulse valid] && [dict exists $pulse fc]} {
        set fc [dict get $pulse fc]
        set predicted [expr {$ring_stages * [dict get $result ring_hz $code] / $k_ring}]
        set error [expr {100.0 * ($predicted - $fc) / $fc}]
        if {$ring_error eq "" || abs($error) > abs($ring_error)} {
            set ring_error $error
        }
        puts [format "#   fc %.4f GHz, predicted %.4f GHz (%+.3f%%)" [expr {$fc / 1e9}] [expr {$predicted / 1e9}] $error]
        puts [format "fc_ch%d_ghz = %.4f" $channel [expr {$fc / 1e9}]]
        puts [format "fc_err_ch%d_pct = %.3f" $channel [expr {100.0 * ($fc - $goal) / $goal}]]
        lappend bw10 [dict get $pulse bw10]
        incr predicted_channels
        if {[dict exists $pulse swing]} {
            lappend swing [dict get $pulse swing]
        }
    } else {
        puts "#   channel $channel: no valid pulse at code $code, so fc, BW10, swing and the ring prediction are not printed"
    }
    foreach {name seconds} [dict get $result runs] {
        set cpu [expr {$cpu + $seconds}]
    }
}

# Figures over both channels only where both have them.
if {$predicted_channels == 2} {
    puts [format "bw10_mhz = %.1f" [tcl::mathfunc::min {*}$bw10]]
    puts [format "ring_err_pct = %.3f" $ring_error]
}
if {[llength $swing] == 2} {
    puts [format "swing_mv = %.1f" [tcl::mathfunc::min {*}$swing]]
}
puts "search_extra_counts = $extra"
puts [format "ring_start_ns = %.3f" [expr {1e9 * [tcl::mathfunc::max {*}$starts]}]]

# A code-63 band that leaves the measurement grid is reported, not
# widened, and leaves fmax unprinted.
set fastest [read_file [shared_key pulse_c63].dict]
puts "# [pulse_summary 63 $fastest]"
if {[dict get $fastest valid] && [dict exists $fastest fc]} {
    puts [format "fmax_ghz = %.4f" [expr {[dict get $fastest fc] / 1e9}]]
}
puts [format "# CPU of all ngspice runs %.1f s, wall %.1f s" $cpu [expr {([clock milliseconds] - $started) / 1000.0}]]
exit 0
