package require Tcl 8.6

namespace eval ::pulse_meas {
    variable version 1.0

    # SPECTRUM LIMITS (Hz)
    variable grid_low 1.0e9
    variable grid_high 12.0e9
    variable grid_step 10.0e6
    variable fine_step 1.0e6
    variable main_floor 2.0e9

    # WINDOW RULES
    variable sample_step 1.0e-12
    variable max_step_ratio 1.5            ;# of sample_step
    variable rest_time 100.0e-12
    variable rest_fraction 0.02            ;# of the burst peak-to-peak
    variable swing_hysteresis 0.10         ;# of the burst peak-to-peak
    variable edge_low 0.30                 ;# of VDD
    variable edge_high 0.70                ;# of VDD
    variable lobe_span 1.0e9               ;# sidelobes within this of fc
    variable baseband_floor 0.4e9          ;# lowest baseband lobe

    namespace export read_raw variables column spectrum swing edges load_edges envelope lobes energy parse_value
}

# RAW FILE READER

proc ::pulse_meas::fail {message} {
    return -code error -errorcode {PULSE_MEAS} $message
}

proc ::pulse_meas::read_raw {path} {
    if {![file exists $path]} {
        fail "raw file not found: $path"
    }
    if {![file isfile $path]} {
        fail "not a regular file: $path"
    }
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    if {[string length $bytes] == 0} {
        fail "raw file is empty: $path"
    }

    set plots {}
    set position 0
    set total [string length $bytes]
    while {$position < $total} {
        if {[string trim [string range $bytes $position end]] eq ""} {
            break
        }
        set plot [read_plot $path $bytes $position]
        lappend plots $plot
        set position [dict get $plot next]
    }

    foreach plot $plots {
        if {[string tolower [lindex [dict get $plot names] 0]] eq "time"} {
            dict unset plot next
            return $plot
        }
    }
    fail "$path: no transient plot (first variable is not time)"
}

proc ::pulse_meas::read_plot {path bytes position} {
    set header [dict create]
    set names {}
    set format ""

    # HEADER
    while 1 {
        set end [string first "\n" $bytes $position]
        if {$end < 0} {
            fail "$path: header ends without a Binary: or Values: line"
        }
        set line [string trimright [string range $bytes $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]
        if {$line eq "Binary:" || $line eq "Values:"} {
            set format [expr {$line eq "Binary:" ? "binary" : "ascii"}]
            break
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            fail "$path: garbled header line \"[printable $line]\""
        }
        set value [string trim $value]
        if {$key eq "Variables"} {
            if {![dict exists $header count]} {
                fail "$path: Variables: comes before No. Variables:"
            }
            set count [dict get $header count]
            for {set index 0} {$index < $count} {incr index} {
                set end [string first "\n" $bytes $position]
                if {$end < 0} {
                    fail "$path: header ends inside the variable list"
                }
                set line [string range $bytes $position [expr {$end - 1}]]
                set position [expr {$end + 1}]
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
                    fail "$path: garbled variable line [expr {$index + 1}] of $count: \"[printable $line]\""
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        switch -- $key {
            "No. Variables" - "No. Points" {
                if {![string is digit -strict $value] || $value == 0} {
                    fail "$path: garbled header line \"[printable $line]\""
                }
                dict set header [expr {$key eq "No. Points" ? "points" : "count"}] [scan $value %d]
            }
            "Flags" {
                foreach flag $value {
                    if {$flag ni {real padded}} {
                        fail "$path: unsupported flag \"$flag\" (only real data is read)"
                    }
                }
                dict set header flags $value
            }
            "Dimensions" {
                fail "$path: multi-dimensional plots are not supported"
            }
            default {
                dict set header [string tolower $key] $value
            }
        }
    }

    foreach {key label} {flags Flags: count "No. Variables:" points "No. Points:"} {
        if {![dict exists $header $key]} {
            fail "$path: header has no $label line"
        }
    }
    if {[llength $names] != [dict get $header count]} {
        fail "$path: header has no Variables: list"
    }
    if {"real" ni [dict get $header flags]} {
        fail "$path: flags do not say real"
    }

    # VALUES
    set count [dict get $header count]
    set points [dict get $header points]
    set needed [expr {$count * $points}]
    if {$format eq "binary"} {
        set have [expr {[string length $bytes] - $position}]
        if {$have < 8 * $needed} {
            fail "$path: truncated, $points points of $count variables need [expr {8 * $needed}] bytes but $have remain"
        }
        binary scan $bytes @${position}q$needed values
        set next [expr {$position + 8 * $needed}]
        if {[regexp -nocase {nan|inf} $values]} {
            fail "$path: value that is not a finite number"
        }
    } else {
        set stop [string first "\nTitle:" $bytes $position]
        set next [expr {$stop < 0 ? [string length $bytes] : $stop + 1}]
        set tokens [regexp -all -inline {\S+} [string range $bytes $position [expr {$next - 1}]]]
        set have [llength $tokens]
        set expected [expr {($count + 1) * $points}]
        if {$have < $expected} {
            fail "$path: truncated, $points points of $count variables need $expected fields but $have remain"
        }
        if {$have > $expected} {
            fail "$path: [expr {$have - $expected}] fields beyond the $points points of the header"
        }
        set values {}
        set field 0
        for {set point 0} {$point < $points} {incr point} {
            if {[lindex $tokens $field] ne $point} {
                fail "$path: garbled point index \"[printable [lindex $tokens $field]]\" where $point was expected"
            }
            incr field
            foreach token [lrange $tokens $field [expr {$field + $count - 1}]] {
                if {![string is double -strict $token] || [regexp -nocase {nan|inf} $token]} {
                    fail "$path: garbled value \"[printable $token]\" at point $point"
                }
                lappend values [expr {double($token)}]
            }
            incr field $count
        }
    }

    return [dict create file $path title [dict_get $header title ""] \
        plotname [dict_get $header plotname ""] flags [dict get $header flags] \
        points $points names $names values $values format $format next $next]
}

proc ::pulse_meas::dict_get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc ::pulse_meas::printable {text} {
    set text [regsub -all {[^\x20-\x7e]} $text ?]
    if {[string length $text] > 60} {
        set text "[string range $text 0 56]..."
    }
    return $text
}

proc ::pulse_meas::variables {raw} {
    return [dict get $raw names]
}

# A node can be named as in the file, or as ngspice -r names it (out, v1#branch).
proc ::pulse_meas::column {raw name} {
    set names [string tolower [dict get $raw names]]
    set wanted [string tolower $name]
    set candidates [list $wanted]
    if {[regexp {^v\((.*)\)$} $wanted -> inner]} {
        lappend candidates $inner
    } elseif {[regexp {^i\((.*)\)$} $wanted -> inner]} {
        lappend candidates "$inner#branch"
    } else {
        lappend candidates "v($wanted)"
    }
    foreach candidate $candidates {
        set index [lsearch -exact $names $candidate]
        if {$index >= 0} {
            break
        }
    }
    if {$index < 0} {
        fail "[dict get $raw file]: no variable \"$name\" (have: [join [dict get $raw names] {, }])"
    }

    set stride [llength $names]
    set values [dict get $raw values]
    set total [llength $values]
    set result {}
    for {set i $index} {$i < $total} {incr i $stride} {
        lappend result [lindex $values $i]
    }
    return $result
}

# WINDOW HELPERS

proc ::pulse_meas::check_window {raw times t0 t1} {
    if {!($t1 > $t0)} {
        fail "window end [format %g $t1] is not after its start [format %g $t0]"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t0 < $first || $t1 > $last} {
        fail "window \[[format %g $t0], [format %g $t1]\] is outside the simulated time \[[format %g $first], [format %g $last]\] of [dict get $raw file]"
    }
    set previous $first
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            fail "[dict get $raw file]: time goes backwards at [format %g $time]"
        }
        set previous $time
    }
}

proc ::pulse_meas::interpolate {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $times $index]
    set tb [lindex $times $index+1]
    set va [lindex $values $index]
    if {$tb <= $ta} {
        return $va
    }
    set vb [lindex $values $index+1]
    return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
}

# The samples inside [t0, t1] with both window ends interpolated in.
proc ::pulse_meas::window_points {times values t0 t1} {
    set outTimes [list $t0]
    set outValues [list [interpolate $times $values $t0]]
    foreach time $times value $values {
        if {$time > $t0 && $time < $t1} {
            lappend outTimes $time
            lappend outValues $value
        }
    }
    lappend outTimes $t1
    lappend outValues [interpolate $times $values $t1]
    return [list $outTimes $outValues]
}

# Linear resampling onto a uniform grid. Simulator steps near breakpoints are
# not uniform even with a fixed TMAX, so a plain DTFT of the raw points is wrong.
proc ::pulse_meas::resample {raw times values t0 t1} {
    variable sample_step
    variable max_step_ratio

    lassign [window_points $times $values $t0 $t1] windowTimes windowValues
    set largest 0.0
    set previous [lindex $windowTimes 0]
    foreach time [lrange $windowTimes 1 end] {
        set largest [expr {max($largest, $time - $previous)}]
        set previous $time
    }
    if {$largest > $max_step_ratio * $sample_step} {
        fail "[dict get $raw file]: time step of [format %g $largest] s in the window, a fixed [format %g $sample_step] s step is needed"
    }

    set count [expr {int(floor(($t1 - $t0) / $sample_step + 1e-6)) + 1}]
    set samples {}
    set index 0
    set last [expr {[llength $windowTimes] - 1}]
    set ta [lindex $windowTimes 0]
    set tb [lindex $windowTimes 1]
    set va [lindex $windowValues 0]
    set vb [lindex $windowValues 1]
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$t0 + $n * $sample_step}]
        while {$time > $tb && $index < $last - 1} {
            incr index
            set ta $tb
            set va $vb
            set tb [lindex $windowTimes $index+1]
            set vb [lindex $windowValues $index+1]
        }
        if {$tb > $ta} {
            lappend samples [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
        } else {
            lappend samples $vb
        }
    }
    return $samples
}

# A coarser fixed step than 1 ps is allowed where a bench has shown that
# it agrees with 1 ps. The window is then resampled at that step.
proc ::pulse_meas::with_step {step command args} {
    variable sample_step
    if {!($step >= 0.5e-12 && $step <= 10e-12)} {
        fail "sample step [format %g $step] s is outside 0.5 ps to 10 ps"
    }
    set saved $sample_step
    set sample_step $step
    try {
        return [$command {*}$args]
    } finally {
        set sample_step $saved
    }
}

proc ::pulse_meas::burst {raw node t0 t1} {
    set times [column $raw time]
    set values [column $raw $node]
    check_window $raw $times $t0 $t1
    return [resample $raw $times $values $t0 $t1]
}

# SPECTRUM

# Goertzel recurrence, one multiply per sample. Returns |X(f)| scaled to V*s.
proc ::pulse_meas::magnitude {samples frequency} {
    variable sample_step
    set k [expr {2.0 * cos(2.0 * acos(-1.0) * $frequency * $sample_step)}]
    set s1 0.0
    set s2 0.0
    foreach x $samples {
        set s0 [expr {$x + $k * $s1 - $s2}]
        set s2 $s1
        set s1 $s0
    }
    return [expr {sqrt(abs($s1 * $s1 + $s2 * $s2 - $k * $s1 * $s2)) * $sample_step}]
}

proc ::pulse_meas::decibel {value} {
    return [expr {$value > 0.0 ? 20.0 * log10($value) : -400.0}]
}

# Walks from a grid point known above the threshold to the first 1 MHz point
# below it and interpolates the crossing in dB.
proc ::pulse_meas::crossing {samples above below threshold} {
    variable fine_step
    set direction [expr {$below > $above ? 1 : -1}]
    set steps [expr {int(round(abs($below - $above) / $fine_step))}]
    set previousFrequency $above
    set previousLevel [decibel [magnitude $samples $above]]
    for {set n 1} {$n <= $steps} {incr n} {
        set frequency [expr {$above + $direction * $n * $fine_step}]
        set level [decibel [magnitude $samples $frequency]]
        if {$level < $threshold} {
            set fraction [expr {($previousLevel - $threshold) / ($previousLevel - $level)}]
            return [expr {$previousFrequency + $fraction * ($frequency - $previousFrequency)}]
        }
        set previousFrequency $frequency
        set previousLevel $level
    }
    return $below
}

proc ::pulse_meas::spectrum {raw node t0 t1 args} {
    variable sample_step
    variable rest_fraction

    set restFraction $rest_fraction
    set step $sample_step
    foreach {option value} $args {
        switch -- $option {
            -rest { set restFraction $value }
            -step { set step $value }
            default { fail "unknown spectrum option \"$option\"" }
        }
    }
    return [with_step $step spectrum_of $raw $node $t0 $t1 $restFraction]
}

proc ::pulse_meas::spectrum_of {raw node t0 t1 restFraction} {
    variable grid_low
    variable grid_high
    variable grid_step
    variable fine_step
    variable main_floor
    variable sample_step
    variable rest_time

    set samples [burst $raw $node $t0 $t1]

    # REST CHECK
    set edgeCount [expr {int(round($rest_time / $sample_step))}]
    if {[llength $samples] < 4 * $edgeCount} {
        fail "window of [format %g [expr {$t1 - $t0}]] s is too short for two [format %g $rest_time] s rest ends"
    }
    set ends [concat [lrange $samples 0 $edgeCount-1] [lrange $samples end-[expr {$edgeCount - 1}] end]]
    set baseline [expr {[tcl::mathop::+ {*}$ends] / double([llength $ends])}]
    set peakToPeak [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
    if {$peakToPeak <= 0.0} {
        fail "$node is flat in the window"
    }
    set deviations {}
    foreach segment [list [lrange $ends 0 $edgeCount-1] [lrange $ends $edgeCount end]] {
        set deviation 0.0
        foreach value $segment {
            set deviation [expr {max($deviation, abs($value - $baseline))}]
        }
        lappend deviations $deviation
    }
    set limit [expr {$restFraction * $peakToPeak}]
    if {[tcl::mathfunc::max {*}$deviations] > $limit} {
        lassign [lmap deviation $deviations {format %.4g [expr {1e3 * $deviation}]}] startMv endMv
        fail "$node is not at rest at the window ends: $startMv mV at the start and $endMv mV at the end from the baseline, limit [format %.4g [expr {1e3 * $limit}]] mV ([format %g $restFraction] of [format %.4g [expr {1e3 * $peakToPeak}]] mV peak-to-peak)"
    }
    set samples [lmap value $samples {expr {$value - $baseline}}]

    # COARSE GRID
    set count [expr {int(round(($grid_high - $grid_low) / $grid_step)) + 1}]
    set frequencies {}
    set levels {}
    for {set n 0} {$n < $count} {incr n} {
        set frequency [expr {$grid_low + $n * $grid_step}]
        lappend frequencies $frequency
        lappend levels [decibel [magnitude $samples $frequency]]
    }

    # MAIN LOBE
    set peakIndex -1
    for {set n 0} {$n < $count} {incr n} {
        if {[lindex $frequencies $n] >= $main_floor - 1.0 &&
                ($peakIndex < 0 || [lindex $levels $n] > [lindex $levels $peakIndex])} {
            set peakIndex $n
        }
    }
    set peakFrequency [lindex $frequencies $peakIndex]
    set peakLevel [lindex $levels $peakIndex]
    for {set offset [expr {-$grid_step + $fine_step}]} {$offset < $grid_step - 1.0} {set offset [expr {$offset + $fine_step}]} {
        set frequency [expr {[lindex $frequencies $peakIndex] + $offset}]
        if {$frequency < $main_floor - 1.0 || $frequency > $grid_high + 1.0} {
            continue
        }
        set level [decibel [magnitude $samples $frequency]]
        if {$level > $peakLevel} {
            set peakLevel $level
            set peakFrequency $frequency
        }
    }
    set threshold [expr {$peakLevel - 10.0}]

    # -10 DB POINTS
    set low -1
    for {set n $peakIndex} {$n >= 0} {incr n -1} {
        if {[lindex $levels $n] < $threshold} {
            set low $n
            break
        }
    }
    if {$low < 0} {
        fail "$node: lower -10 dB point is below [format %g [expr {$grid_low / 1e9}]] GHz (peak at [format %.4f [expr {$peakFrequency / 1e9}]] GHz)"
    }
    set high -1
    for {set n $peakIndex} {$n < $count} {incr n} {
        if {[lindex $levels $n] < $threshold} {
            set high $n
            break
        }
    }
    if {$high < 0} {
        fail "$node: upper -10 dB point is above [format %g [expr {$grid_high / 1e9}]] GHz (peak at [format %.4f [expr {$peakFrequency / 1e9}]] GHz)"
    }
    set lowFrequency [crossing $samples [lindex $frequencies $low+1] [lindex $frequencies $low] $threshold]
    set highFrequency [crossing $samples [lindex $frequencies $high-1] [lindex $frequencies $high] $threshold]

    # A stronger lobe below the band means the main lobe sits below 2 GHz and
    # the peak found above 2 GHz is only a sidelobe.
    for {set n 0} {$n < $low} {incr n} {
        if {[lindex $levels $n] >= $peakLevel} {
            fail "$node: no main lobe above [format %g [expr {$main_floor / 1e9}]] GHz, the spectrum at [format %.2f [expr {[lindex $frequencies $n] / 1e9}]] GHz is [format %.1f [expr {[lindex $levels $n] - $peakLevel}]] dB above the peak at [format %.3f [expr {$peakFrequency / 1e9}]] GHz"
        }
    }

    return [dict create \
        fc_ghz [expr {($highFrequency + $lowFrequency) / 2e9}] \
        bw10_mhz [expr {($highFrequency - $lowFrequency) / 1e6}] \
        fm_ghz [expr {$peakFrequency / 1e9}] \
        fl_ghz [expr {$lowFrequency / 1e9}] \
        fh_ghz [expr {$highFrequency / 1e9}] \
        peak_db [expr {$peakLevel}] \
        baseline_v $baseline \
        pp_v $peakToPeak]
}

# SWING

proc ::pulse_meas::swing {raw node t0 t1 args} {
    variable sample_step
    set step $sample_step
    foreach {option value} $args {
        switch -- $option {
            -step { set step $value }
            default { fail "unknown swing option \"$option\"" }
        }
    }
    return [with_step $step swing_of $raw $node $t0 $t1]
}

proc ::pulse_meas::swing_of {raw node t0 t1} {
    variable swing_hysteresis

    set samples [burst $raw $node $t0 $t1]
    set top [tcl::mathfunc::max {*}$samples]
    set bottom [tcl::mathfunc::min {*}$samples]
    set mid [expr {($top + $bottom) / 2.0}]
    set band [expr {$swing_hysteresis * ($top - $bottom)}]
    if {$band <= 0.0} {
        fail "$node is flat in the window"
    }

    # MID-LEVEL CROSSINGS
    # A crossing is placed at the first sample past the mid level, and only
    # counts once the signal has gone on through the hysteresis band.
    set boundaries [list 0]
    set state unknown
    set candidate -1
    set index 0
    foreach value $samples {
        switch -- $state {
            high {
                if {$value >= $mid} {
                    set candidate -1
                } elseif {$candidate < 0} {
                    set candidate $index
                }
                if {$value < $mid - $band} {
                    lappend boundaries $candidate
                    set state low
                    set candidate -1
                }
            }
            low {
                if {$value < $mid} {
                    set candidate -1
                } elseif {$candidate < 0} {
                    set candidate $index
                }
                if {$value > $mid + $band} {
                    lappend boundaries $candidate
                    set state high
                    set candidate -1
                }
            }
            default {
                if {$value > $mid + $band} {
                    set state high
                } elseif {$value < $mid - $band} {
                    set state low
                }
            }
        }
        incr index
    }
    lappend boundaries [expr {[llength $samples] - 1}]

    # CYCLES
    # Two half-cycles make a cycle, the first one reaching back to the window start.
    set cycles {}
    for {set n 0} {$n + 2 < [llength $boundaries]} {incr n 2} {
        set segment [lrange $samples [lindex $boundaries $n] [lindex $boundaries $n+2]]
        lappend cycles [expr {[tcl::mathfunc::max {*}$segment] - [tcl::mathfunc::min {*}$segment]}]
    }
    if {[llength $cycles] < 3} {
        fail "$node: [llength $cycles] cycles in the window, at least 3 are needed"
    }
    set inner [lrange $cycles 1 end-1]
    return [dict create swing_mv [expr {1e3 * [tcl::mathfunc::min {*}$inner]}] \
        cycles [llength $cycles] mid_v $mid]
}

# EDGES

proc ::pulse_meas::edges {raw node t0 t1 vdd} {
    variable edge_low
    variable edge_high

    if {!($vdd > 0.0)} {
        fail "VDD must be positive, got $vdd"
    }
    set times [column $raw time]
    set values [column $raw $node]
    check_window $raw $times $t0 $t1
    lassign [window_points $times $values $t0 $t1] times values

    set low [expr {$edge_low * $vdd}]
    set high [expr {$edge_high * $vdd}]
    set state unknown
    set rising 0
    set falling 0
    foreach value $values {
        if {$value >= $high} {
            if {$state eq "low"} {
                incr rising
            }
            set state high
        } elseif {$value <= $low} {
            if {$state eq "high"} {
                incr falling
            }
            set state low
        }
    }
    return [dict create edges [expr {$rising + $falling}] rising $rising falling $falling]
}

# EDGES AT THE LOAD
# The AC-coupled burst rides on a baseband lobe, so each sample is compared
# with the mean of one RF period (2 Td) centred on it. The first excursion
# past the hysteresis band only sets the state, because the centred mean
# already moves half a period ahead of the first edge.

proc ::pulse_meas::load_edges {raw node t0 t1 period hysteresis} {
    if {!($period > 0.0) || !($hysteresis > 0.0)} {
        fail "period and hysteresis must be positive, got $period and $hysteresis"
    }
    set times [column $raw time]
    set values [column $raw $node]
    check_window $raw $times $t0 $t1
    lassign [window_points $times $values $t0 $t1] times values

    set step [expr {$period / 200.0}]
    set count [expr {int(floor(($t1 - $t0) / $step)) + 1}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [interpolate $times $values [expr {$t0 + $n * $step}]]
    }

    set sums [list 0.0]
    set total 0.0
    foreach value $samples {
        set total [expr {$total + $value}]
        lappend sums $total
    }
    set half 100
    set band [expr {$hysteresis / 2.0}]
    set state unknown
    set rising 0
    set falling 0
    set edgeTimes {}
    for {set n 0} {$n < $count} {incr n} {
        set first [expr {max(0, $n - $half)}]
        set last [expr {min($count - 1, $n + $half)}]
        set mean [expr {([lindex $sums $last+1] - [lindex $sums $first]) / ($last - $first + 1)}]
        set deviation [expr {[lindex $samples $n] - $mean}]
        if {$deviation > $band} {
            if {$state eq "low"} {
                incr rising
                lappend edgeTimes [expr {$t0 + $n * $step}]
            }
            set state high
        } elseif {$deviation < -$band} {
            if {$state eq "high"} {
                incr falling
                lappend edgeTimes [expr {$t0 + $n * $step}]
            }
            set state low
        }
    }
    return [dict create edges [expr {$rising + $falling}] rising $rising falling $falling times $edgeTimes]
}

# ENVELOPE
# Each half-cycle of the burst runs from one counted load edge to the next,
# the last one to the window end, so rest before the burst and the first
# excursion give no trough or peak. Levels are taken against the mean of
# the window's first 100 ps.

proc ::pulse_meas::envelope {raw node t0 t1 period hysteresis} {
    variable rest_time

    set marks [dict get [load_edges $raw $node $t0 $t1 $period $hysteresis] times]
    if {[llength $marks] < 2} {
        fail "$node: [llength $marks] edges at the load in the window, a trough and a peak need at least 2"
    }
    set times [column $raw time]
    set values [column $raw $node]
    lassign [window_points $times $values $t0 $t1] times values

    # REST LEVEL
    set rest {}
    foreach time $times value $values {
        if {$time > $t0 + $rest_time} {
            break
        }
        lappend rest $value
    }
    set level [expr {[tcl::mathop::+ {*}$rest] / double([llength $rest])}]

    # HALF-CYCLES
    # A half-cycle that starts on a falling edge holds a trough, and the
    # sense of each edge is the load's slope across it. Troughs and peaks
    # must alternate.
    set delta [expr {$period / 20.0}]
    lappend marks $t1
    set troughs {}
    set peaks {}
    set previous ""
    for {set n 0} {$n + 1 < [llength $marks]} {incr n} {
        set start [lindex $marks $n]
        set stop [lindex $marks $n+1]
        set segment [list [interpolate $times $values $start] [interpolate $times $values $stop]]
        foreach time $times value $values {
            if {$time > $start && $time < $stop} {
                lappend segment $value
            }
        }
        set low [tcl::mathfunc::min {*}$segment]
        set high [tcl::mathfunc::max {*}$segment]
        set slope [expr {[interpolate $times $values [expr {$start + $delta}]] - [interpolate $times $values [expr {$start - $delta}]]}]
        set kind [expr {$slope < 0.0 ? "trough" : "peak"}]
        if {$kind eq $previous} {
            fail "$node: two ${kind}s in a row at [format %.4g [expr {$start * 1e9}]] ns, the burst does not alternate"
        }
        set previous $kind
        if {$kind eq "trough"} {
            lappend troughs [expr {1e3 * ($low - $level)}]
        } else {
            lappend peaks [expr {1e3 * ($high - $level)}]
        }
    }
    if {$troughs eq {} || $peaks eq {}} {
        fail "$node: [llength $troughs] troughs and [llength $peaks] peaks in the window"
    }
    return [dict create troughs_mv $troughs peaks_mv $peaks rest_v $level \
        trough_deep_mv [tcl::mathfunc::min {*}$troughs] \
        trough_shallow_mv [tcl::mathfunc::max {*}$troughs] \
        peak_large_mv [tcl::mathfunc::max {*}$peaks] \
        peak_small_mv [tcl::mathfunc::min {*}$peaks]]
}

# LOBES
# Both lobes are local maxima of the spectrum on the 10 MHz grid, refined to
# 1 MHz, in dB against the main lobe's peak. The baseband lobe is the highest
# from the floor to fc - span, and the sidelobe the highest within span of fc
# outside the -10 dB band, so the two never share a lobe. Below the floor
# lies the coupling capacitor's high-pass corner (0.32 GHz for 10 pF into
# 50 ohms), where the pulse bench found a lobe near 0.17 GHz standing above
# the main lobe; the floor keeps the figure on the burst's own baseband lobe.

proc ::pulse_meas::lobes {raw node t0 t1 args} {
    variable sample_step
    variable rest_fraction
    variable lobe_span
    variable baseband_floor

    set step $sample_step
    set restFraction $rest_fraction
    set span $lobe_span
    set floor $baseband_floor
    foreach {option value} $args {
        switch -- $option {
            -step { set step $value }
            -rest { set restFraction $value }
            -span { set span $value }
            -floor { set floor $value }
            default { fail "unknown lobes option \"$option\"" }
        }
    }
    if {!($span > 0.0)} {
        fail "span must be positive, got $span"
    }
    if {!($floor >= 0.0)} {
        fail "floor must not be negative, got $floor"
    }
    return [with_step $step lobes_of $raw $node $t0 $t1 $restFraction $span $floor]
}

proc ::pulse_meas::lobes_of {raw node t0 t1 restFraction span floor} {
    variable grid_step
    variable fine_step

    set main [spectrum_of $raw $node $t0 $t1 $restFraction]
    set baseline [dict get $main baseline_v]
    set samples [lmap value [burst $raw $node $t0 $t1] {expr {$value - $baseline}}]
    set peak [dict get $main peak_db]
    set centre [expr {1e9 * [dict get $main fc_ghz]}]
    set low [expr {1e9 * [dict get $main fl_ghz]}]
    set high [expr {1e9 * [dict get $main fh_ghz]}]

    # GRID
    set count [expr {int(ceil(($centre + $span) / $grid_step)) + 2}]
    set levels {}
    for {set n 0} {$n < $count} {incr n} {
        lappend levels [decibel [magnitude $samples [expr {$n * $grid_step}]]]
    }

    # LOCAL MAXIMA
    set baseband -1
    set side -1
    for {set n 1} {$n + 1 < $count} {incr n} {
        set level [lindex $levels $n]
        if {!($level > [lindex $levels $n-1] && $level >= [lindex $levels $n+1])} {
            continue
        }
        set frequency [expr {$n * $grid_step}]
        if {$frequency < $centre - $span} {
            if {$frequency < $floor} {
                continue
            }
            if {$baseband < 0 || $level > [lindex $levels $baseband]} {
                set baseband $n
            }
        } elseif {$frequency <= $centre + $span && ($frequency < $low || $frequency > $high)} {
            if {$side < 0 || $level > [lindex $levels $side]} {
                set side $n
            }
        }
    }
    if {$baseband < 0} {
        fail "$node: no baseband lobe from [format %.3f [expr {$floor / 1e9}]] to [format %.3f [expr {($centre - $span) / 1e9}]] GHz"
    }
    if {$side < 0} {
        fail "$node: no sidelobe within [format %g [expr {$span / 1e9}]] GHz of fc outside [format %.3f [expr {$low / 1e9}]] to [format %.3f [expr {$high / 1e9}]] GHz"
    }

    # REFINEMENT
    set result [dict create fc_ghz [dict get $main fc_ghz] peak_db $peak]
    foreach name {baseband_lobe sidelobe} index [list $baseband $side] {
        set best [lindex $levels $index]
        set where [expr {$index * $grid_step}]
        for {set offset [expr {-$grid_step + $fine_step}]} {$offset < $grid_step - 1.0} {set offset [expr {$offset + $fine_step}]} {
            set frequency [expr {$index * $grid_step + $offset}]
            set level [decibel [magnitude $samples $frequency]]
            if {$level > $best} {
                set best $level
                set where $frequency
            }
        }
        dict set result ${name}_db [expr {$best - $peak}]
        dict set result ${name}_ghz [expr {$where / 1e9}]
    }
    return $result
}

# ENERGY

proc ::pulse_meas::energy {raw node t0 t1 vdd sign} {
    if {$sign ni {1 -1}} {
        fail "current sign must be +1 or -1, got $sign"
    }
    set times [column $raw time]
    set values [column $raw $node]
    check_window $raw $times $t0 $t1
    lassign [window_points $times $values $t0 $t1] times values

    set charge 0.0
    set magnitude 0.0
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set step [expr {0.5 * ($value + $previousValue) * ($time - $previousTime)}]
        set charge [expr {$charge + $step}]
        set magnitude [expr {$magnitude + abs($step)}]
        set previousTime $time
        set previousValue $value
    }

    # A quiet window can integrate to a tiny negative value, so only a
    # negative result that is more than solver noise is treated as a sign error.
    set joules [expr {$sign * $vdd * $charge}]
    if {$joules < -1e-6 * abs($vdd) * $magnitude} {
        fail "$node delivers negative energy ([format %.4g [expr {$joules * 1e12}]] pJ), check the current sign"
    }
    set joules [expr {max($joules, 0.0)}]
    return [dict create energy_pj [expr {$joules * 1e12}] charge_pc [expr {$sign * $charge * 1e12}]]
}

# COMMAND LINE

# SPICE-style numbers: 2n, 100p, 1.5ns, 3.5meg, 1.8v.
proc ::pulse_meas::parse_value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        fail "not a number: \"$text\""
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } else {
        set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
        set letter [string index $suffix 0]
        if {[dict exists $scales $letter]} {
            set scale [dict get $scales $letter]
        }
    }
    return [expr {double($number) * $scale}]
}

proc ::pulse_meas::usage {} {
    return "usage: tclsh pulse_meas.tcl COMMAND ARGUMENTS
  spectrum RAW NODE T0 T1 ?-rest FRACTION? ?-step STEP?
  swing    RAW NODE T0 T1 ?-step STEP?
  edges    RAW NODE T0 T1 VDD
  load-edges RAW NODE T0 T1 PERIOD HYSTERESIS
  envelope RAW NODE T0 T1 PERIOD HYSTERESIS
  lobes    RAW NODE T0 T1 ?-rest FRACTION? ?-step STEP? ?-span SPAN? ?-floor HZ?
  energy   RAW NODE T0 T1 VDD SIGN
  header   RAW"
}

# Option pairs of a command line, each value parsed.
proc ::pulse_meas::cli_options {command options} {
    if {[llength $options] % 2} {
        fail "$command options come in pairs"
    }
    return [concat {*}[lmap {key value} $options {list $key [parse_value $value]}]]
}

proc ::pulse_meas::main {arguments} {
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    set counts {spectrum 4 swing 4 edges 5 load-edges 6 envelope 6 lobes 4 energy 6 header 1}
    if {![dict exists $counts $command]} {
        puts stderr [usage]
        return 2
    }
    set needed [dict get $counts $command]
    if {[llength $rest] < $needed || ($command ni {spectrum swing lobes} && [llength $rest] != $needed)} {
        puts stderr [usage]
        return 2
    }

    set code [catch {
        lassign $rest path node start stop
        set raw [read_raw $path]
        if {$command eq "header"} {
            puts "plotname = [dict get $raw plotname]"
            puts "format = [dict get $raw format]"
            puts "points = [dict get $raw points]"
            puts "variables = [join [dict get $raw names] { }]"
            return
        }
        set t0 [parse_value $start]
        set t1 [parse_value $stop]
        switch -- $command {
            spectrum {
                set result [spectrum $raw $node $t0 $t1 {*}[cli_options spectrum [lrange $rest 4 end]]]
                foreach key {fc_ghz bw10_mhz fm_ghz fl_ghz fh_ghz} digits {4 1 4 4 4} {
                    puts "$key = [format %.${digits}f [dict get $result $key]]"
                }
            }
            swing {
                set result [swing $raw $node $t0 $t1 {*}[cli_options swing [lrange $rest 4 end]]]
                puts "swing_mv = [format %.2f [dict get $result swing_mv]]"
                puts "cycles = [dict get $result cycles]"
            }
            edges {
                set result [edges $raw $node $t0 $t1 [parse_value [lindex $rest 4]]]
                foreach key {edges rising falling} {
                    puts "$key = [dict get $result $key]"
                }
            }
            load-edges {
                set result [load_edges $raw $node $t0 $t1 [parse_value [lindex $rest 4]] [parse_value [lindex $rest 5]]]
                foreach key {edges rising falling} {
                    puts "$key = [dict get $result $key]"
                }
            }
            envelope {
                set result [envelope $raw $node $t0 $t1 [parse_value [lindex $rest 4]] [parse_value [lindex $rest 5]]]
                foreach key {trough_deep_mv trough_shallow_mv peak_large_mv peak_small_mv} {
                    puts "$key = [format %.1f [dict get $result $key]]"
                }
            }
            lobes {
                set result [lobes $raw $node $t0 $t1 {*}[cli_options lobes [lrange $rest 4 end]]]
                foreach key {baseband_lobe_db baseband_lobe_ghz sidelobe_db sidelobe_ghz} digits {2 3 2 3} {
                    puts "$key = [format %.${digits}f [dict get $result $key]]"
                }
            }
            energy {
                switch -- [lindex $rest 5] {
                    1 - +1 - + { set sign 1 }
                    -1 - - { set sign -1 }
                    default { fail "current sign must be +1 or -1, got \"[lindex $rest 5]\"" }
                }
                set result [energy $raw $node $t0 $t1 [parse_value [lindex $rest 4]] $sign]
                puts "energy_pj = [format %.4f [dict get $result energy_pj]]"
            }
        }
    } message]
    if {$code == 1} {
        puts stderr "pulse_meas: $message"
        return 1
    }
    return 0
}

package provide pulse_meas $::pulse_meas::version

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pulse_meas::main $::argv]
}
