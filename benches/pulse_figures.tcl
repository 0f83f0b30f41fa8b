# Figures of one run of benches/pulse.cir, shared by the pulse, trim and
# wake benches. Each figure is taken on its own, so one that cannot be
# taken leaves the others standing.

# PRF falls at 0.2 ns and rises at 9.3 ns in benches/pulse.cir.
set pulse_timing {fall 0.2e-9 rise 9.3e-9 stop 16.3e-9}
set load_hysteresis 0.05

# The first time after t0 at which a node passes level in the given sense.
proc first_crossing {raw node t0 level sense} {
    set times [pulse_meas::column $raw time]
    set values [pulse_meas::column $raw $node]
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $t0 && $previous_time ne ""} {
            if {($sense eq "rise" && $previous_value < $level && $value >= $level)
                || ($sense eq "fall" && $previous_value > $level && $value <= $level)} {
                return [expr {$previous_time + ($level - $previous_value) / ($value - $previous_value) * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "$node does not [expr {$sense eq "rise" ? "rise through" : "fall through"}] [format %.3f $level] V after [format %.3g $t0] s"
}

# EN's lead: from EN reaching 90% of VDD to the first tap buffer's NAND
# input passing half VDD on the rising sweep.
proc enable_lead {raw vdd start enable_input} {
    set enable_high [first_crossing $raw v(xdut.en) $start [expr {0.9 * $vdd}] rise]
    set tap_edge [first_crossing $raw v(xdut.$enable_input) $start [expr {0.5 * $vdd}] rise]
    return [expr {$tap_edge - $enable_high}]
}

proc pulse_figures {raw vdd target_hz step enable_input} {
    global pulse_timing load_hysteresis
    set fall [dict get $pulse_timing fall]
    set rise [dict get $pulse_timing rise]
    set stop [dict get $pulse_timing stop]
    set figures [dict create]

    if {[catch {pulse_meas::spectrum $raw v(load) $rise $stop -step $step} spectrum]} {
        dict set figures errors spectrum $spectrum
    } else {
        dict set figures fc [expr {1e9 * [dict get $spectrum fc_ghz]}]
        dict set figures bw10 [dict get $spectrum bw10_mhz]
    }
    if {[catch {pulse_meas::swing $raw v(load) $rise $stop -step $step} swing]} {
        dict set figures errors swing $swing
    } else {
        dict set figures swing [dict get $swing swing_mv]
    }

    # Edges at the load, about a mean over 2 Td, taken from the measured fc
    # where there is one.
    set period [expr {[dict exists $figures fc] ? 1.0 / [dict get $figures fc] : 1.0 / $target_hz}]
    if {[catch {
        set rising [pulse_meas::load_edges $raw v(load) $rise $stop $period $load_hysteresis]
        set falling [pulse_meas::load_edges $raw v(load) $fall $rise $period $load_hysteresis]
    } message]} {
        dict set figures errors edges $message
    } else {
        dict set figures edges_rise [dict get $rising edges]
        dict set figures edges_fall [dict get $falling edges]
    }

    if {[catch {
        set energy {}
        foreach {block source} {line i(vline) comb i(vcomb) drv i(vdrv) rest i(vdd)} {
            dict set energy $block [dict get [pulse_meas::energy $raw $source $fall $stop $vdd -1] energy_pj]
        }
    } message]} {
        dict set figures errors energy $message
    } else {
        dict set figures energy $energy
    }

    if {[catch {enable_lead $raw $vdd $rise $enable_input} lead]} {
        dict set figures errors lead $lead
    } else {
        dict set figures lead $lead
    }
    return $figures
}
