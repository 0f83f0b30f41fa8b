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

# SCHEDULE
# Every code has a slot in one transient, so one operating point serves a
# whole part. The code moves at the slot's start and P rises settle later.
# code_drv's enables along the row settle slowly: with 1 ns, Td(32) read
# 2.9% long at tt, and with 3 ns it matched the first edge after the
# operating point within 0.02%.
# P falls five units after it rises, so the falling sweep runs five stages
# behind the rising one and both share their time steps. The slot ends soon
# after T15's rise, and the falling sweep leaves the line early in the next
# settle. In runs of codes 0, 1, 31 and 32 at tt (x2 and x4, trtol 14), a
# settle of 8 ns moved Td by at most 0.01% from 4 ns.
# The first code runs an unmeasured slot first, because at ff_cold the
# first edge after the operating point read Td(0) 0.25% short at reltol 1e-4.
set edge 100e-12
set lead 0.5e-9
set settle 4.0e-9
set parts 2
set work [file join $env(SIGNOFF_DIR) step]
file delete -force $work
file mkdir $work

# A unit of a little over Td at each corner, from the step bench's Td(0) of
# 286.6, 421.7 and 189.3 ps at tt, ss_hot and ff_cold. T15 rises about 15.5 Td
# after P, so a window of 18 units leaves more than two stages to spare.
set unit_zero [dict create tt 300e-12 ss_hot 445e-12 ff_cold 200e-12]
if {![dict exists $unit_zero $corner]} {
    fail "no Td estimate for corner $corner"
}
set unit_zero [dict get $unit_zero $corner]

proc unit {code} {
    global unit_zero
    return [expr {$unit_zero * 22.3 / (22.3 + $code)}]
}

proc window {code} {
    return [expr {18 * [unit $code] + 0.2e-9}]
}

proc high {code} {
    return [expr {5 * [unit $code]}]
}

# PWL points, eight pairs a line.
proc pwl {points} {
    set lines {}
    for {set index 0} {$index < [llength $points]} {incr index 16} {
        lappend lines [join [lrange $points $index [expr {$index + 15}]] " "]
    }
    return [join $lines "\n+ "]
}

proc level {code bit} {
    global vdd
    return [expr {(($code >> $bit) & 1) * $vdd}]
}

# Returns the deck's PWL text by name, the stop time and the measuring
# window of each code, for a list of codes in the order given.
proc schedule {codes} {
    global vdd edge lead settle
    set prf [list 0 0]
    for {set bit 0} {$bit < 6} {incr bit} {
        set source($bit) [list 0 [level [lindex $codes 0] $bit]]
    }
    set windows {}
    set start 0.0
    set previous {}
    foreach code [linsert $codes 0 [lindex $codes 0]] {
        if {$previous ne {}} {
            for {set bit 0} {$bit < 6} {incr bit} {
                lappend source($bit) [format %.6g $start] [level $previous $bit] \
                    [format %.6g [expr {$start + $edge}]] [level $code $bit]
            }
        }
        set rise [expr {$start + ($previous eq {} ? $lead : $settle)}]
        set fall [expr {$rise + [high $code]}]
        foreach {time value} [list $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0] {
            lappend prf [format %.6g $time] $value
        }
        set end [expr {$rise + [window $code]}]
        if {$previous ne {}} {
            lappend windows $code $rise $end
        }
        set start $end
        set previous $code
    }
    set text [dict create PRF [pwl $prf]]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set text CODE$bit [pwl $source($bit)]
    }
    return [list $text $start $windows]
}

# The rising crossings of half the supply inside a window.
proc rising_crossings {times values from to} {
    global vdd
    set half [expr {$vdd / 2.0}]
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $from && $previous_time < $to
                && $previous_value < $half && $value >= $half} {
            set crossing [expr {$previous_time + ($half - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            if {$crossing >= $from && $crossing < $to} {
                lappend found $crossing
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# SWEEP
# The codes are split into parts of about equal simulated time, one
# ngspice process each.
set total 0.0
for {set code 0} {$code < 64} {incr code} {
    set total [expr {$total + $settle + [window $code]}]
}
set groups {}
set group {}
set sum 0.0
for {set code 0} {$code < 64} {incr code} {
    lappend group $code
    set sum [expr {$sum + $settle + [window $code]}]
    if {$sum >= $total * ([llength $groups] + 1) / $parts || $code == 63} {
        lappend groups $group
        set group {}
    }
}

set decks {}
set windows [dict create]
foreach group $groups {
    set name codes_[lindex $group 0]
    lassign [schedule $group] text stop part_windows
    dict set windows $name $part_windows
    set values [list CODES "[lindex $group 0] to [lindex $group end]" \
                    STOP [format %.4fn [expr {$stop * 1e9}]] RAW $name.raw]
    dict for {key value} $text {
        lappend values $key $value
    }
    lappend decks [list $name [deck_text step.cir $values]]
}
set cpu 0.0
set td [dict create]
dict for {name seconds} [run_batch $decks] {
    puts [format "# run %s: %.1f s CPU" $name $seconds]
    set cpu [expr {$cpu + $seconds}]
    set raw [read_raw $name]
    set times [pulse_meas::column $raw time]
    set t1 [pulse_meas::column $raw v(t1)]
    set t15 [pulse_meas::column $raw v(t15)]
    foreach {code from to} [dict get $windows $name] {
        set first_tap [rising_crossings $times $t1 $from $to]
        set last_tap [rising_crossings $times $t15 $from $to]
        if {[llength $first_tap] != 1 || [llength $last_tap] != 1} {
            fail "code $code: [llength $first_tap] rising crossings of T1 and [llength $last_tap] of T15 between [nanoseconds $from] and [nanoseconds $to], expected one each"
        }
        dict set td $code [expr {([lindex $last_tap 0] - [lindex $first_tap 0]) / 14 * 1e12}]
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
