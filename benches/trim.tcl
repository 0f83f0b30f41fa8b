#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require pulse_meas

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

# DESIGN CONSTANTS
# k_ring = ring_stages f_ring / fc at channel 2's nominal code at tt, on a
# running edge, printed by `tclsh benches/trim.tcl --calibrate` in the
# bench's signoff environment at tt, and held for every corner and code.
# 0.970 is that run's 0.97032 at code 29 (f_ring 202.95 MHz, fc 3.9739 GHz),
# on the extracted row with S1's holders on P and S0's base PMOS at 55 um.
set k_ring 0.970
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
# The run that shows the ring still alive only counts RING_CLK rises. At
# reltol 1e-2 and a 100 ps step it took 61 s at tt, code 23, where the
# default 1e-3 took 161 s, and read the period 2.7% long, so its run is
# 8% longer than the measured periods need.
set alive_step 100p
set alive_reltol 1e-2
set alive_margin 1.08
# A code whose count lies more than far_fraction from both targets only
# steers the search, so it runs at the alive run's settings. Those read the
# ring slow, never fast: against the 10 ps runs of the trim bench, 2.4% at
# code 16 and 4.4% at code 32 at tt, 7.3% at code 32 at ff_cold. A count
# read 8% under a target is therefore still under it even at 7.3%, and one
# read 8% over it is further over, so no decision turns. The trimmed code
# and its neighbours always come from the 10 ps run.
set far_fraction 0.08
set ring_start 0.2e-9                   ;# RING leaves 0 V
set ring_edge 100.0e-12
set ring_periods 1                      ;# periods averaged after start-up
set ring_alive 10                       ;# periods the ring must still run after start-up
set ring_attempts 3
set sar_calls 16
set base_units 22                       ;# dl_stage base leg, for run lengths only
# Td(32) a little above the step bench's at each corner, for the first run
# length only. A corner not listed takes one above ss_hot.
set first_td32 {tt 120.0e-12 ss_hot 175.0e-12 ff_cold 82.0e-12}
set slow_td32 175.0e-12
set run_margin 1.1                      ;# on a period guessed from another code
set known_margin 1.03                   ;# on the period measured at the code
# The run with PRF high needs only the first rise, which came 0.64 to 0.85
# periods after RING in the trim runs at all three corners.
set high_periods 1.0
set slots 4                             ;# ngspice runs at once
set stretch_probes 2                    ;# stretch pulses in flight
set guesses_per_channel 2

source [file join $root benches runs.tcl]
source [file join $root benches server.tcl]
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
    global search_hz base_units slow_td32 first_td32 ring_stages corner
    set nearest -1
    foreach known [dict keys $search_hz] {
        if {$nearest < 0 || abs($known - $code) < abs($nearest - $code)} {
            set nearest $known
        }
    }
    if {$nearest < 0} {
        set td32 [expr {[dict exists $first_td32 $corner] ? [dict get $first_td32 $corner] : $slow_td32}]
        return [expr {2.0 * $ring_stages * $td32 * ($base_units + 32.0) / ($base_units + $code)}]
    }
    return [expr {($base_units + $nearest) / (($base_units + $code) * [dict get $search_hz $nearest])}]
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

proc longer_period {rises period} {
    if {[llength $rises] >= 2} {
        return [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    }
    return [expr {2.0 * $period}]
}

proc pwl {points} {
    return [join [lmap value $points {format %.5g $value}] " "]
}

proc code_commands {code} {
    global vdd
    set commands {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend commands [format "alter vc%d dc = %g" $bit [expr {$vdd * (($code >> $bit) & 1)}]]
    }
    return $commands
}

# RING JOBS
# Four kinds, each on one of the ring servers, which hold the macro in
# ring mode with RING rising at ring_start and PRF held at a DC level:
#   ring     the frequency with PRF low, as k_ring was taken: the first
#            periods after start-up, and the start-up itself
#   coarse   the same at the alive run's settings, for a code far from
#            both targets
#   alive    the ring still running ring_alive periods after start-up, at
#            a coarse step that only counts RING_CLK rises
#   high     start-up with PRF high
# A run too short for what it needs runs again, longer.

proc ring_job {kind code} {
    global ring_periods ring_alive ring_hz ring_starts ring_start run_margin known_margin ring_step alive_step alive_margin high_periods
    switch -- $kind {
        ring {
            set period [period_guess $code]
            set needed $ring_periods
            set stop [expr {$ring_start + $run_margin * $period * ($needed + 1.2)}]
            set step $ring_step
            set level 0
        }
        coarse {
            set period [expr {$alive_margin * [period_guess $code]}]
            set needed $ring_periods
            set stop [expr {$ring_start + $run_margin * $period * ($needed + 1.2)}]
            set step $alive_step
            set level 0
        }
        alive {
            set period [expr {1.0 / [dict get $ring_hz $code]}]
            set needed $ring_alive
            set stop [expr {$ring_start + [dict get $ring_starts $code] + $alive_margin * $period * ($ring_alive + 0.5)}]
            set step $alive_step
            set level 0
        }
        high {
            set period [expr {1.0 / [dict get $ring_hz $code]}]
            set needed 0
            set stop [expr {$ring_start + $known_margin * $period * $high_periods}]
            set step $ring_step
            set level 1
        }
    }
    return [dict create kind $kind code $code level $level stop $stop step $step needed $needed \
        period $period attempt 1 name ${kind}_c$code]
}

proc ring_commands {job raw} {
    global vdd alive_reltol
    set commands [code_commands [dict get $job code]]
    lappend commands [format "alter vprf dc = %g" [expr {[dict get $job level] * $vdd}]]
    set coarse [expr {[dict get $job kind] in {alive coarse}}]
    if {$coarse} {
        lappend commands "option reltol=$alive_reltol"
    }
    lappend commands "tran [dict get $job step] [nanoseconds [dict get $job stop]]"
    if {$coarse} {
        lappend commands "option reltol=1e-3"
    }
    lappend commands "write $raw v(ring_clk) v(xdut.xcore.ret)" "destroy all"
    return $commands
}

# Returns the job's result, or the job again with a longer run.
proc ring_result {job path} {
    global ring_start ring_edge ring_attempts run_margin
    if {[catch {pulse_meas::read_raw $path} raw]} {
        fail "[dict get $job kind] code [dict get $job code]: $raw"
    }
    set begin [expr {$ring_start + 0.5 * $ring_edge}]
    set rises [loop_rises $raw $begin]
    set needed [dict get $job needed]
    set kind [dict get $job kind]
    set code [dict get $job code]
    if {[llength $rises] >= $needed + 1} {
        set result [dict create start [expr {[lindex $rises 0] - $begin}] rises [llength $rises]]
        if {$kind in {ring coarse}} {
            set mean [expr {([lindex $rises $needed] - [lindex $rises 0]) / $needed}]
            dict set result hz [expr {1.0 / $mean}]
        }
        return [list done $result]
    }
    set stop [dict get $job stop]
    puts "$kind code $code: [llength $rises] RING_CLK rises after RET moved in [format %.2f [expr {$stop * 1e9}]] ns, run again"
    if {[dict get $job attempt] >= $ring_attempts} {
        fail "$kind code $code: RING_CLK did not run $needed periods after start-up in $ring_attempts runs"
    }
    set period [longer_period $rises [dict get $job period]]
    dict set job period $period
    dict set job stop [expr {$ring_start + $run_margin * $period * ($needed + 1.2)}]
    dict incr job attempt
    return [list again $job]
}

# PULSE JOBS
# The pulse bench's deck on a server: its circuit stays loaded, and its
# control lines run again for each code after the code sources are
# altered.

proc pulse_server_deck {} {
    global pulse_step pulse_timing pulse_enable_input vdd
    set text [deck_text pulse.cir [list CODE 32 STEP [format %gp [expr {$pulse_step * 1e12}]] \
        STOP [nanoseconds [dict get $pulse_timing stop]] ENABLE_INPUT $pulse_enable_input RAW %RAWFILE%]]
    if {![regexp -lineanchor {^\.control\n(.*?)^\.endc\n} $text whole control]} {
        fail "benches/pulse.cir has no .control block"
    }
    if {![regexp -lineanchor {^Vprf prf_s 0 PWL\(([^)]*)\)} $text -> points]} {
        fail "benches/pulse.cir has no PWL source Vprf"
    }
    set circuit [string map [list $whole ""] $text]
    set running [string map [list "{vdd}" $vdd] $points]
    return [list $circuit [split [string trimright $control "\n"] "\n"] $running]
}

proc pulse_commands {code raw} {
    global pulse_control pulse_prf
    set commands [code_commands $code]
    lappend commands "alter @vprf\[pwl\] = \[ $pulse_prf \]"
    foreach line $pulse_control {
        set line [string trim $line]
        if {$line ne "" && ![string match "\\**" $line]} {
            lappend commands [string map [list %RAWFILE% $raw] $line]
        }
    }
    lappend commands "destroy all"
    return $commands
}

proc pulse_result {code raw goal} {
    global pulse_step pulse_enable_input vdd
    if {[catch {pulse_meas::read_raw $raw} data]} {
        fail "pulse code $code: $data"
    }
    set figures [pulse_figures $data $vdd $goal $pulse_step $pulse_enable_input]
    # A pulse counts only with 16 edges at the load and none from the
    # falling PRF edge.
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
    return $text
}

# SCHEDULER
# Jobs wait in queues in order of priority (ring runs that a search waits
# for, ring runs that a search is predicted to ask for next, probes,
# pulses) and run on idle servers, at most slots at once. Each finished job
# is handed to its handler, which may queue more.

proc queue_ring {job {queue ring}} {
    global queues
    dict lappend queues $queue $job
}

proc queue_pulse {code goal handler} {
    global queues
    dict lappend queues pulse [dict create code $code goal $goal handler $handler]
}

proc queue_probe {code} {
    global queues
    dict lappend queues probe [dict create code $code]
}

proc pending_jobs {} {
    global queues
    set count 0
    dict for {queue jobs} $queues {
        incr count [llength $jobs]
    }
    return $count
}

# The next job that an idle server can take, or nothing.
proc next_job {} {
    global queues running ring_servers pulse_servers pulse_spare pulse_text search_hz
    set idle_ring ""
    foreach server $ring_servers {
        if {![dict exists $running $server]} {
            set idle_ring $server
            break
        }
    }
    set idle_pulse ""
    foreach server $pulse_servers {
        if {![dict exists $running $server]} {
            set idle_pulse $server
            break
        }
    }
    foreach queue {ring guess probe pulse} {
        set jobs [dict get $queues $queue]
        if {$queue in {ring guess}} {
            # A predicted code that a search has asked for since, or that
            # is known already, leaves the guesses.
            if {$queue eq "guess"} {
                set jobs [lmap job $jobs {expr {[dict exists $search_hz [dict get $job code]] ? [continue] : $job}}]
                dict set queues guess $jobs
            }
            if {$idle_ring ne "" && [llength $jobs]} {
                dict set queues $queue [lrange $jobs 1 end]
                return [list $idle_ring ring [lindex $jobs 0]]
            }
        } elseif {$idle_pulse eq "" && $queue eq "probe" && $pulse_spare ne "" && [llength $jobs]} {
            server_open $pulse_spare $pulse_text
            lappend pulse_servers $pulse_spare
            set idle_pulse $pulse_spare
            set pulse_spare ""
            dict set queues $queue [lrange $jobs 1 end]
            return [list $idle_pulse $queue [lindex $jobs 0]]
        } elseif {$idle_pulse ne "" && [llength $jobs]} {
            dict set queues $queue [lrange $jobs 1 end]
            return [list $idle_pulse $queue [lindex $jobs 0]]
        }
    }
    return {}
}

proc schedule {} {
    global running slots job_count
    while 1 {
        while {[dict size $running] < $slots} {
            set next [next_job]
            if {$next eq ""} {
                break
            }
            lassign $next server kind job
            set raw [file join [server_folder $server] [dict get $job code]_[incr job_count].raw]
            switch -- $kind {
                ring {
                    server_send $server [ring_commands $job $raw]
                }
                probe {
                    server_send $server [pulse_commands [dict get $job code] $raw]
                }
                pulse {
                    server_send $server [pulse_commands [dict get $job code] $raw]
                }
            }
            dict set running $server [list $kind $job $raw]
        }
        if {[dict size $running] == 0} {
            if {[pending_jobs]} {
                fail "jobs are left that no server can take"
            }
            break
        }
        set server [server_any [dict keys $running]]
        server_wait $server
        lassign [dict get $running $server] kind job raw
        dict unset running $server
        set code [dict get $job code]
        switch -- $kind {
            ring {
                lassign [ring_result $job $raw] status value
                if {$status eq "again"} {
                    queue_ring $value
                } else {
                    ring_done $job $value
                }
            }
            probe {
                set pulse [pulse_result $code $raw 4.5e9]
                puts [pulse_summary $code $pulse]
                stretch_probe $code $pulse
            }
            pulse {
                set pulse [pulse_result $code $raw [dict get $job goal]]
                puts [pulse_summary $code $pulse]
                {*}[dict get $job handler] $code $pulse
            }
        }
    }
}

# RING RESULTS

proc ring_done {job result} {
    global ring_hz search_hz ring_starts alive_runs high_starts window fref
    set code [dict get $job code]
    switch -- [dict get $job kind] {
        ring {
            dict set ring_hz $code [dict get $result hz]
            dict set search_hz $code [dict get $result hz]
            dict set ring_starts $code [dict get $result start]
            puts [format "ring code %d: %.4f MHz, start-up %.3f ns with PRF low" \
                $code [expr {1e-6 * [dict get $result hz]}] [expr {1e9 * [dict get $result start]}]]
            ring_known $code
        }
        coarse {
            set count [expr {[dict get $result hz] * $window / (4 * $fref)}]
            set text [format "coarse code %d: %.4f MHz, count %.0f" $code [expr {1e-6 * [dict get $result hz]}] $count]
            if {[far $count]} {
                puts "$text, far from both targets"
                dict set search_hz $code [dict get $result hz]
                ring_known $code
            } else {
                puts "$text, near a target, so it runs again at the fine step"
                request_fine $code
            }
        }
        alive {
            dict set alive_runs $code [expr {[dict get $result rises] - 1}]
            puts "alive code $code: [expr {[dict get $result rises] - 1}] RING_CLK rises after start-up at a [dict get $job step] step"
        }
        high {
            dict set high_starts $code [dict get $result start]
            puts [format "high code %d: start-up %.3f ns with PRF high" $code [expr {1e9 * [dict get $result start]}]]
        }
    }
}

# Channels that wait for the code take its frequency and search on.
proc ring_known {code} {
    global waiting
    foreach channel [dict keys $waiting] {
        if {[dict get $waiting $channel] == $code} {
            dict unset waiting $channel
            table_set $channel $code
            advance $channel
        }
    }
    guess_codes
}

proc far {count} {
    global targets far_fraction
    dict for {channel target} $targets {
        if {abs($count - $target) <= $far_fraction * $target} {
            return 0
        }
    }
    return 1
}

proc ring_kind {code} {
    return [expr {[far [predicted_count $code]] ? "coarse" : "ring"}]
}

# A code that a search asks for.
proc request_ring {code} {
    global search_hz requested queues
    if {[dict exists $search_hz $code]} {
        return
    }
    set guesses [dict get $queues guess]
    set index [lsearch -exact [lmap job $guesses {dict get $job code}] $code]
    if {$index >= 0} {
        drop_guess [lindex $guesses $index]
        dict set queues guess [lreplace $guesses $index $index]
    }
    if {![dict exists $requested $code]} {
        queue_code $code ring
    }
}

proc queue_code {code queue} {
    global requested fine_requested
    set kind [ring_kind $code]
    dict set requested $code 1
    if {$kind eq "ring"} {
        dict set fine_requested $code 1
    }
    queue_ring [ring_job $kind $code] $queue
}

proc drop_guess {job} {
    global requested fine_requested
    dict unset requested [dict get $job code]
    if {[dict get $job kind] eq "ring"} {
        dict unset fine_requested [dict get $job code]
    }
}

# A code that needs the 10 ps run: a coarse one near a target, the trimmed
# code and its neighbours.
proc request_fine {code} {
    global ring_hz fine_requested
    if {[dict exists $ring_hz $code] || [dict exists $fine_requested $code]} {
        return
    }
    dict set fine_requested $code 1
    queue_ring [ring_job ring $code]
}

# PREDICTED CODES
# The search's path is predicted from the frequencies known so far, each
# unknown code scaled from the nearest known one by (B + code), so that
# idle ring servers run the codes that the searches will most likely ask
# for next. The path follows trim_search: a bit is kept where the count is
# at most the target, and the result is then compared with the code above.
# The prediction only orders ring runs; every decision is trim_search's.

proc predicted_count {code} {
    global window fref
    return [expr {$window / (4 * $fref * [period_guess $code])}]
}

proc predicted_path {target} {
    set code 0
    set path {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        lappend path $trial
        if {[predicted_count $trial] <= $target} {
            set code $trial
        }
    }
    if {$code < 63} {
        lappend path [expr {$code + 1}]
    }
    return $path
}

proc guess_codes {} {
    global answers targets search_hz requested queues guesses_per_channel
    foreach channel [dict keys $targets] {
        if {[dict exists $answers $channel]} {
            continue
        }
        set added 0
        foreach code [predicted_path [dict get $targets $channel]] {
            if {$added >= $guesses_per_channel} {
                break
            }
            if {[dict exists $search_hz $code] || [dict exists $requested $code]} {
                continue
            }
            queue_code $code guess
            incr added
        }
    }
}

# SEARCH
# trim_sar.tcl runs trim_search in Icarus. It answers with the result, or
# asks for one more code's ring frequency (exit 3). Each channel keeps its
# own table of the codes that its search asked for.

proc sar_call {channel} {
    global root window fref work targets
    set table [file join $work ch$channel ring.tbl]
    set status [catch {exec [info nameofexecutable] [file join $root benches trim_sar.tcl] \
        --table $table --target-count [dict get $targets $channel] --window $window --fref $fref \
        --workdir [file join $work ch$channel sar] 2>@1} output options]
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
    return [list $exit $answer]
}

# One more step of a channel's search: its next code is queued, or its
# result taken. The ring is simulated over a few periods only; the table
# gets the frequency from the measured period, and the harness runs
# RING_CLK at that frequency through trim_search's counter for the whole
# window, so each count is the one the counter gives over 256 reference
# cycles.
proc advance {channel} {
    global ring_hz search_hz tables waiting sar_calls calls answers work goal_hz queues requested
    while 1 {
        if {[dict incr calls $channel] > $sar_calls} {
            fail "channel $channel: the search did not end in $sar_calls calls"
        }
        lassign [sar_call $channel] exit answer
        if {$exit == 0} {
            break
        }
        if {![dict exists $answer need]} {
            fail "trim_sar.tcl asked for a code without naming it"
        }
        set need [dict get $answer need]
        set table [file join $work ch$channel ring.tbl]
        if {$need > 63 || [string first "\n$need " "\n[read_file $table]"] >= 0} {
            fail "trim_sar.tcl asked again for code $need"
        }
        if {![dict exists $search_hz $need]} {
            dict set waiting $channel $need
            request_ring $need
            return
        }
        table_set $channel $need
    }
    foreach key {code count visited counts} {
        if {![dict exists $answer $key]} {
            fail "trim_sar.tcl gave no $key"
        }
    }
    if {[llength [dict get $answer visited]] != [llength [dict get $answer counts]]} {
        fail "trim_sar.tcl gave [llength [dict get $answer visited]] visits and [llength [dict get $answer counts]] counts"
    }

    # A coarse frequency at the result or beside it is measured again at
    # the fine step, and the search runs again on it.
    set code [dict get $answer code]
    foreach check [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {![dict exists $tables $channel $check]} {
            continue
        }
        if {![dict exists $ring_hz $check]} {
            puts "channel $channel: code $check is coarse beside the result $code, run it at the fine step"
            dict set waiting $channel $check
            request_fine $check
            return
        }
        if {[dict get $tables $channel $check] != [dict get $ring_hz $check]} {
            table_set $channel $check
            tailcall advance $channel
        }
    }
    dict set answers $channel $answer

    # The guesses so far were made for both searches, so they are made again.
    foreach job [dict get $queues guess] {
        drop_guess $job
    }
    dict set queues guess {}
    guess_codes
    puts "channel $channel: code $code, visited [dict get $answer visited], counts [dict get $answer counts]"
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour <= 63} {
            request_fine $neighbour
        }
    }

    # Start-up with PRF low is the ring run's at the code, which is the
    # same run up to its stop. A run at a 100 ps step then shows the ring
    # still running ten periods later: it only counts RING_CLK rises, and at
    # tt, code 19, it read the periods 0.5% long against the 10 ps run.
    queue_ring [ring_job alive $code]
    queue_ring [ring_job high $code]
    queue_pulse $code [dict get $goal_hz $channel] channel_pulse
}

# Puts the frequency of a code that a channel waited for in its table,
# which is written again whole, so a fine frequency replaces a coarse one.
proc table_set {channel code} {
    global search_hz tables work
    dict set tables $channel $code [dict get $search_hz $code]
    set handle [open [file join $work ch$channel ring.tbl] w]
    dict for {known hz} [dict get $tables $channel] {
        puts $handle [format "%d %.9e" $known $hz]
    }
    close $handle
}

# STRETCH
# The highest code that still gives a valid 16-edge pulse, from code 63
# down. Where code 63 gives none, the search splits the range between the
# highest code known to pass and the lowest known to fail, two probes at a
# time on the two pulse servers, so the code found passes and the code above
# it fails, both on running pulses. The trimmed pulses count as known once
# measured, so channel 2's code bounds the range from below. The splitting
# does not wait for it, because at ff_cold the probes then run beside the
# searches, and the same number of probes after them would add about ten
# minutes of wall time.

proc stretch_learn {code pulse} {
    global stretch
    set valid [expr {[dict get $pulse valid] && [dict exists $pulse fc]}]
    dict set stretch tried $code $valid
    if {$valid} {
        dict set stretch pulses $code $pulse
        if {$code > [dict get $stretch low]} {
            dict set stretch low $code
        }
    } elseif {$code < [dict get $stretch high]} {
        dict set stretch high $code
    }
}

# Up to stretch_probes codes are probed at once, spread evenly over the
# range when none is in flight, and otherwise each new probe splits the
# widest gap between the bounds and the codes already in flight.
proc stretch_next {} {
    global stretch stretch_probes queues
    if {[dict exists $stretch code] || ![dict exists $stretch tried 63]} {
        return
    }
    set low [dict get $stretch low]
    set high [dict get $stretch high]
    set flying [lsort -integer [dict get $stretch flying]]
    if {$high - $low <= 1} {
        if {$low >= 0} {
            dict set stretch code $low
            dict set stretch pulse [dict get $stretch pulses $low]
        }
        dict set queues probe {}
        return
    }
    if {[llength $flying] == 0} {
        set left [expr {max($low, 0)}]
        set parts [expr {min($stretch_probes, $high - $left - 1)}]
        for {set part 1} {$part <= $parts} {incr part} {
            set code [expr {$left + ($high - $left) * $part / ($parts + 1)}]
            if {![dict exists $stretch tried $code] && $code ni $flying} {
                lappend flying $code
                queue_probe $code
            }
        }
        dict set stretch flying $flying
    }
    while {[llength $flying] < $stretch_probes} {
        set edges [concat [expr {max($low, 0)}] [lmap code $flying {expr {$code > $low && $code < $high ? $code : [continue]}}] $high]
        set best -1
        set gap 1
        foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
            if {$right - $left > $gap} {
                set gap [expr {$right - $left}]
                set best [expr {($left + $right) / 2}]
            }
        }
        if {$best < 0 || [dict exists $stretch tried $best]} {
            return
        }
        lappend flying $best
        dict set stretch flying $flying
        queue_probe $best
    }
}

proc stretch_probe {code pulse} {
    global stretch
    set flying [dict get $stretch flying]
    dict set stretch flying [lsearch -all -inline -not -exact $flying $code]
    stretch_learn $code $pulse
    stretch_next
}

proc channel_pulse {code pulse} {
    global channel_pulses
    dict set channel_pulses $code $pulse
    stretch_learn $code $pulse
    stretch_next
}

# CALIBRATION
# The ring and the pulse at channel 2's nominal code at tt, side by side.

proc calibrate_pulse {code pulse} {
    global calibration
    set calibration $pulse
}

proc calibrate {} {
    global ring_periods ring_stages nominal_codes ring_hz calibration
    set code [dict get $nominal_codes tt ch2]
    request_fine $code
    queue_pulse $code 4.0e9 calibrate_pulse
    schedule
    if {![dict exists $calibration fc]} {
        fail [pulse_summary $code $calibration]
    }
    set ratio [expr {$ring_stages * [dict get $ring_hz $code] / [dict get $calibration fc]}]
    puts "# ring code $code: $ring_periods period after start-up"
    puts "# [pulse_summary $code $calibration]"
    puts [format "f_ring_mhz = %.4f" [expr {1e-6 * [dict get $ring_hz $code]}]]
    puts [format "fc_ghz = %.5f" [expr {1e-9 * [dict get $calibration fc]}]]
    puts [format "k_ring_fit = %.5f" $ratio]
}

# MAIN
set targets [dict create]
set ring_hz [dict create]
set search_hz [dict create]
set tables [dict create 1 {} 2 {}]
set fine_requested [dict create]
set ring_starts [dict create]
set alive_runs [dict create]
set high_starts [dict create]
set requested [dict create]
set waiting [dict create]
set calls [dict create]
set answers [dict create]
set channel_pulses [dict create]
set running [dict create]
set queues [dict create ring {} guess {} probe {} pulse {}]
set job_count 0
set started [clock milliseconds]

set mode [lindex $argv 0]
if {$mode ni {"" --calibrate}} {
    fail "usage: trim.tcl ?--calibrate?"
}
set work [file join $env(SIGNOFF_DIR) [expr {$mode eq "" ? "trim" : "calibrate"}]]
file delete -force $work
file mkdir $work

# SERVERS
# Two ring servers and a pulse server. A second pulse server opens when the
# stretch search has a probe that waits, which only happens where code 63
# gives no valid pulse, so only that corner holds four macros in memory.
set ring_text [deck_text trim_ring.cir [list CODE 32 \
    RING [pwl [list 0 0 $ring_start 0 [expr {$ring_start + $ring_edge}] $vdd]]]]
set ring_servers {ring_a ring_b}
foreach server $ring_servers {
    server_open $server $ring_text
}
lassign [pulse_server_deck] pulse_text pulse_control pulse_prf
set pulse_servers {pulse_a}
set pulse_spare pulse_b
server_open pulse_a $pulse_text

proc close_servers {} {
    global ring_servers pulse_servers
    set cpu 0.0
    foreach server [concat $ring_servers $pulse_servers] {
        set seconds [server_close $server]
        puts [format "# %s: %.1f s CPU" $server $seconds]
        set cpu [expr {$cpu + $seconds}]
    }
    return $cpu
}

if {$mode eq "--calibrate"} {
    calibrate
    puts [format "# CPU of all ngspice runs %.1f s" [close_servers]]
    exit 0
}

# SEARCHES, NEIGHBOURS AND THE STRETCH
# Both channels search side by side and share every ring run. The stretch
# search starts at code 63 and fills the slots the searches leave idle.
foreach channel {1 2} {
    set goal [dict get $goal_hz $channel]
    dict set targets $channel [expr {int(round($goal * $window * $k_ring / ($ring_stages * 4 * $fref)))}]
    file mkdir [file join $work ch$channel]
    close [open [file join $work ch$channel ring.tbl] w]
    puts "channel $channel: target [dict get $targets $channel] counts for [expr {$goal / 1e9}] GHz"
}
set stretch [dict create low -1 high 64 tried {} pulses {} flying 63]
queue_probe 63

foreach channel {1 2} {
    advance $channel
}
guess_codes
schedule
foreach channel {1 2} {
    if {![dict exists $answers $channel]} {
        fail "channel $channel: the search stopped without a result"
    }
}

set cpu [close_servers]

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
foreach channel {1 2} {
    set answer [dict get $answers $channel]
    set code [dict get $answer code]
    set goal [dict get $goal_hz $channel]
    set target [dict get $targets $channel]
    set pulse [dict get $channel_pulses $code]

    # COUNT AGAINST THE NEAREST
    # Visited codes keep the counter's counts. A neighbour that the search
    # did not visit takes the count its measured frequency gives, rounded.
    set count [dict create]
    foreach visit [dict get $answer visited] measured [dict get $answer counts] {
        dict set count $visit $measured
    }
    set around {}
    foreach neighbour [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour <= 63} {
            lappend around $neighbour
            if {![dict exists $count $neighbour]} {
                dict set count $neighbour [expr {int(round([dict get $ring_hz $neighbour] * $window / (4 * $fref)))}]
            }
        }
    }
    set best ""
    foreach neighbour $around {
        set distance [expr {abs([dict get $count $neighbour] - $target)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
        }
    }
    set extra [expr {max($extra, abs([dict get $count $code] - $target) - $best)}]

    set start_low [dict get $ring_starts $code]
    set start_high [dict get $high_starts $code]
    lappend starts $start_low $start_high
    if {[dict get $alive_runs $code] < $ring_alive} {
        fail "alive code $code: the ring stopped after [dict get $alive_runs $code] periods"
    }
    puts "# channel $channel: code $code, target $target counts, visited [dict get $answer visited], counts [dict get $answer counts]"
    foreach neighbour $around {
        puts [format "#   code %d: %.4f MHz, count %d" $neighbour [expr {1e-6 * [dict get $ring_hz $neighbour]}] [dict get $count $neighbour]]
    }
    puts [format "#   start-up %.3f ns with PRF low, %.3f ns with PRF high, %d periods after it" \
        [expr {1e9 * $start_low}] [expr {1e9 * $start_high}] [dict get $alive_runs $code]]
    puts "#   [pulse_summary $code $pulse]"
    puts "code_ch$channel = $code"
    if {[dict exists $pulse edges_rise]} {
        puts "edges_ch$channel = [expr {[dict get $pulse edges_fall] == 0 ? [dict get $pulse edges_rise] : 0}]"
    }
    if {[dict get $pulse valid] && [dict exists $pulse fc]} {
        set fc [dict get $pulse fc]
        set predicted [expr {$ring_stages * [dict get $ring_hz $code] / $k_ring}]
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

# A code whose band leaves the measurement grid gives no valid pulse.
dict for {code valid} [dict get $stretch tried] {
    puts "# stretch: code $code [expr {$valid ? "gives" : "gives no"}] valid pulse"
}
if {[dict exists $stretch code]} {
    set fastest [dict get $stretch code]
    puts "# stretch: [pulse_summary $fastest [dict get $stretch pulse]]"
    puts "fmax_code = $fastest"
    puts [format "fmax_ghz = %.4f" [expr {[dict get $stretch pulse fc] / 1e9}]]
} else {
    puts "# stretch: no code gives a valid pulse"
}
puts [format "# CPU of all ngspice runs %.1f s, wall %.1f s" $cpu [expr {([clock milliseconds] - $started) / 1000.0}]]
exit 0
