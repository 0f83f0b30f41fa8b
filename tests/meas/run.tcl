set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases meas]
set tool [file join $root meas pulse_meas.tcl]
source $tool

set passed 0
set failed 0

# HARNESS

proc report {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name: $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# The body returns a detail string on success and raises an error otherwise.
proc expect_pass {name body} {
    set code [catch {uplevel #0 $body} result]
    report [expr {$code == 0 || $code == 2}] $name $result
}

# The body must raise a measurement error whose message matches pattern.
proc expect_error {name pattern body} {
    if {[catch {uplevel #0 $body} result options] == 1} {
        set code [dict get $options -errorcode]
        if {$code eq "PULSE_MEAS" && [regexp -- $pattern $result]} {
            report 1 $name "rejected as expected: $result"
        } else {
            report 0 $name "wrong error ($code): $result"
        }
    } else {
        report 0 $name "no error, returned: [string range $result 0 200]"
    }
}

proc near {value expected tolerance label} {
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        error "$label = [format %.4f $value], expected [format %.4f $expected] within [format %g [expr {100 * $tolerance}]]%"
    }
    return "$label = [format %.4f $value] (expected [format %.4f $expected])"
}

proc within {value expected tolerance label} {
    if {abs($value - $expected) > $tolerance} {
        error "$label = [format %.4f $value], expected [format %.4f $expected] within [format %g $tolerance]"
    }
    return "$label = [format %.4f $value] (expected [format %.4f $expected])"
}

proc band_order {result} {
    if {!([dict get $result fl_ghz] < [dict get $result fm_ghz] && [dict get $result fm_ghz] < [dict get $result fh_ghz])} {
        error "band out of order: fl [dict get $result fl_ghz], fm [dict get $result fm_ghz], fh [dict get $result fh_ghz]"
    }
}

# Full -10 dB width of a rectangular-gated tone of length T is 2x/T, where
# sinc(x) = 1/sqrt(10).
proc rect_bw10_mhz {length} {
    set pi [expr {acos(-1.0)}]
    set low 0.5
    set high 0.9
    for {set step 0} {$step < 60} {incr step} {
        set x [expr {($low + $high) / 2.0}]
        if {sin($pi * $x) / ($pi * $x) > 1.0 / sqrt(10.0)} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {2.0 * $low / $length / 1e6}]
}

proc spectrum_case {raw node t0 t1 centre length} {
    set result [pulse_meas::spectrum $raw $node $t0 $t1]
    band_order $result
    set bandwidth [rect_bw10_mhz $length]
    set text [near [dict get $result fc_ghz] $centre 0.01 fc_ghz]
    append text ", " [near [dict get $result bw10_mhz] $bandwidth 0.10 bw10_mhz]
    return $text
}

proc run_cli {args} {
    global tool
    set code [catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set exit [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    } else {
        set exit 0
    }
    return [list $exit $output]
}

proc copy_bytes {source target {count -1}} {
    set channel [open $source rb]
    set bytes [read $channel]
    close $channel
    if {$count >= 0} {
        set bytes [string range $bytes 0 $count-1]
    }
    set channel [open $target wb]
    puts -nonewline $channel $bytes
    close $channel
    return $bytes
}

proc write_bytes {target bytes} {
    set channel [open $target wb]
    puts -nonewline $channel $bytes
    close $channel
}

# SIMULATION

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pulse_meas_test.[pid]]
file delete -force $scratch
file mkdir $scratch
set startCpu [clock microseconds]

foreach deck {tones.cir supply.cir load.cir lobes.cir} {
    expect_pass "ngspice $deck" {
        set here [pwd]
        cd $scratch
        set code [catch {exec ngspice -b [file join $cases $deck] > [file join $scratch [file rootname $deck].log] 2>@1} message]
        cd $here
        if {$code} {
            error "ngspice -b $deck failed: $message"
        }
        return "ngspice -b $deck, 1 ps fixed step"
    }
}

expect_pass "ngspice -r charge.cir" {
    set here [pwd]
    cd $scratch
    set code [catch {exec ngspice -b -r [file join $scratch charge.raw] [file join $cases charge.cir] > [file join $scratch charge.log] 2>@1} message]
    cd $here
    if {$code} {
        error "ngspice -b -r charge.raw charge.cir failed: $message"
    }
    return "ngspice -b -r charge.raw charge.cir"
}

set tones ""
set tonesAscii ""
set supply ""
expect_pass "read binary raw" {
    set tones [pulse_meas::read_raw [file join $scratch tones.raw]]
    set supply [pulse_meas::read_raw [file join $scratch supply.raw]]
    return "tones.raw [dict get $tones points] points x [llength [dict get $tones names]] variables, supply.raw [dict get $supply points] points"
}
expect_pass "read ascii raw" {
    set tonesAscii [pulse_meas::read_raw [file join $scratch tones_ascii.raw]]
    if {[dict get $tonesAscii format] ne "ascii"} {
        error "format read as [dict get $tonesAscii format]"
    }
    return "tones_ascii.raw [dict get $tonesAscii points] points, [join [dict get $tonesAscii names] { }]"
}

# SPECTRUM

expect_pass "spectrum 3.5 GHz 2 ns" {spectrum_case $tones v(t35) 0.5e-9 3.5e-9 3.5 2e-9}
expect_pass "spectrum 4.0 GHz 2 ns" {spectrum_case $tones v(t40) 0.5e-9 3.5e-9 4.0 2e-9}
expect_pass "spectrum ascii equals binary" {
    set binary [pulse_meas::spectrum $tones v(t40) 0.5e-9 3.5e-9]
    set ascii [pulse_meas::spectrum $tonesAscii v(t40) 0.5e-9 3.5e-9]
    foreach key {fc_ghz bw10_mhz fm_ghz fl_ghz fh_ghz} {
        if {abs([dict get $binary $key] - [dict get $ascii $key]) > 1e-6} {
            error "$key differs: binary [dict get $binary $key], ascii [dict get $ascii $key]"
        }
    }
    return "v(t40) gives the same five figures from both formats"
}
expect_pass "spectrum inverted polarity" {
    set upright [pulse_meas::spectrum $tones v(t35) 0.5e-9 3.5e-9]
    set inverted [pulse_meas::spectrum $tones v(t35n) 0.5e-9 3.5e-9]
    band_order $inverted
    if {abs([dict get $upright fc_ghz] - [dict get $inverted fc_ghz]) > 1e-4} {
        error "fc_ghz [dict get $inverted fc_ghz] inverted against [dict get $upright fc_ghz]"
    }
    return "fc_ghz = [format %.4f [dict get $inverted fc_ghz]] for both polarities"
}
expect_pass "spectrum on a 0.9 V rest level" {spectrum_case $tones v(t35o) 0.5e-9 3.5e-9 3.5 2e-9}
expect_pass "spectrum larger tone first" {
    set result [pulse_meas::spectrum $tones v(twoa) 0.5e-9 5.5e-9]
    band_order $result
    near [dict get $result fc_ghz] 3.5 0.01 fc_ghz
}
expect_pass "spectrum larger tone second" {
    set result [pulse_meas::spectrum $tones v(twob) 0.5e-9 5.5e-9]
    band_order $result
    near [dict get $result fc_ghz] 6.0 0.01 fc_ghz
}
expect_error "spectrum band above 12 GHz" {upper -10 dB point is above 12 GHz} {
    pulse_meas::spectrum $tones v(t118) 0.5e-9 3.5e-9
}
expect_error "spectrum tone at 1.2 GHz only" {no main lobe above 2 GHz} {
    pulse_meas::spectrum $tones v(t12) 0.5e-9 4.5e-9
}
expect_error "spectrum window ends inside the burst" {not at rest} {
    pulse_meas::spectrum $tones v(t35) 0.5e-9 2.5e-9
}
expect_error "spectrum window starts inside the burst" {not at rest} {
    pulse_meas::spectrum $tones v(t35) 1.5e-9 3.5e-9
}
expect_error "spectrum burst within the last 100 ps" {not at rest} {
    pulse_meas::spectrum $tones v(t35) 0.5e-9 3.05e-9
}
expect_error "spectrum burst settles to another level" {not at rest} {
    pulse_meas::spectrum $tones v(step) 0.5e-9 5.5e-9
}
expect_error "spectrum window with t1 < t0" {is not after its start} {
    pulse_meas::spectrum $tones v(t35) 3.5e-9 0.5e-9
}
expect_error "spectrum window past the simulation" {outside the simulated time} {
    pulse_meas::spectrum $tones v(t35) 0.5e-9 7e-9
}
expect_error "spectrum unknown node" {no variable} {
    pulse_meas::spectrum $tones v(nothere) 0.5e-9 3.5e-9
}

# SWING

expect_pass "swing small cycle early" {
    set result [pulse_meas::swing $tones v(swe) 0.5e-9 3.5e-9]
    near [dict get $result swing_mv] 400.0 0.01 swing_mv
}
expect_pass "swing small cycle late" {
    set result [pulse_meas::swing $tones v(swl) 0.5e-9 3.5e-9]
    near [dict get $result swing_mv] 400.0 0.01 swing_mv
}
expect_pass "swing ignores first and last cycles" {
    set result [pulse_meas::swing $tones v(swx) 0.5e-9 3.5e-9]
    if {[dict get $result cycles] != 8} {
        error "[dict get $result cycles] cycles found, 8 expected"
    }
    near [dict get $result swing_mv] 600.0 0.01 swing_mv
}
expect_error "swing two cycles only" {2 cycles in the window} {
    pulse_meas::swing $tones v(sws) 0.5e-9 3.5e-9
}

# EDGES

expect_pass "edges full pattern with glitches" {
    set result [pulse_meas::edges $supply v(dig) 0.5e-9 9e-9 1.8]
    if {[dict get $result edges] != 16 || [dict get $result rising] != 8} {
        error "edges = [dict get $result edges], rising = [dict get $result rising], expected 16 and 8"
    }
    return "edges = 16 (8 rising), glitch to 1.1 V and dip to 0.8 V not counted"
}
expect_pass "edges window from low" {
    set result [pulse_meas::edges $supply v(dig) 0.5e-9 2.55e-9 1.8]
    if {[dict get $result edges] != 7} {
        error "edges = [dict get $result edges], expected 7"
    }
    return "edges = 7 in 0.5 ns to 2.55 ns"
}
expect_pass "edges window from high" {
    set result [pulse_meas::edges $supply v(dig) 1.1e-9 1.6e-9 1.8]
    if {[dict get $result edges] != 2} {
        error "edges = [dict get $result edges], expected 2"
    }
    return "edges = 2 in 1.1 ns to 1.6 ns"
}

# EDGES AT THE LOAD

set load ""
expect_pass "read load.raw" {
    set load [pulse_meas::read_raw [file join $scratch load.raw]]
    return "load.raw [dict get $load points] points"
}
expect_pass "load edges full burst" {
    set result [pulse_meas::load_edges $load v(lfull) 0.5e-9 6e-9 250e-12 0.05]
    if {[dict get $result edges] != 16 || [dict get $result falling] != 8} {
        error "edges = [dict get $result edges], falling = [dict get $result falling], expected 16 and 8"
    }
    return "edges = 16 (8 falling) at the load"
}
expect_pass "load edges with a lost pulse" {
    set result [pulse_meas::load_edges $load v(lgap) 0.5e-9 6e-9 250e-12 0.05]
    if {[dict get $result edges] != 14} {
        error "edges = [dict get $result edges], expected 14"
    }
    return "edges = 14 with the fourth pulse missing"
}
expect_pass "load edges inside the hysteresis" {
    set result [pulse_meas::load_edges $load v(lsmall) 0.5e-9 6e-9 250e-12 0.05]
    if {[dict get $result edges] != 0} {
        error "edges = [dict get $result edges], expected 0"
    }
    return "edges = 0 for a 40 mV source swing"
}
expect_pass "load edges before the burst" {
    set result [pulse_meas::load_edges $load v(lfull) 0.1e-9 0.9e-9 250e-12 0.05]
    if {[dict get $result edges] != 0} {
        error "edges = [dict get $result edges], expected 0"
    }
    return "edges = 0 in 0.1 ns to 0.9 ns"
}
expect_error "load edges with no period" {must be positive} {
    pulse_meas::load_edges $load v(lfull) 0.5e-9 6e-9 0 0.05
}
expect_error "load edges of a missing node" {no variable} {
    pulse_meas::load_edges $load v(nothere) 0.5e-9 6e-9 250e-12 0.05
}

# ENVELOPE

set lobes ""
expect_pass "read lobes.raw" {
    set lobes [pulse_meas::read_raw [file join $scratch lobes.raw]]
    return "lobes.raw [dict get $lobes points] points"
}
foreach {node order} {v(enva) "deepest trough first" v(envb) "shallowest trough first"} {
    expect_pass "envelope, $order" [list apply {{node} {
        global lobes
        set result [pulse_meas::envelope $lobes $node 0.5e-9 6.5e-9 250e-12 0.05]
        if {[llength [dict get $result troughs_mv]] != 8 || [llength [dict get $result peaks_mv]] != 8} {
            error "[llength [dict get $result troughs_mv]] troughs and [llength [dict get $result peaks_mv]] peaks, expected 8 and 8"
        }
        set lines {}
        foreach {key expected} {trough_deep_mv -700 trough_shallow_mv -350 peak_large_mv 400 peak_small_mv -50} {
            lappend lines [within [dict get $result $key] $expected 2.0 $key]
        }
        return [join $lines ", "]
    }} $node]
}
expect_error "envelope of rest alone" {edges at the load} {
    pulse_meas::envelope $lobes v(enva) 0.1e-9 0.9e-9 250e-12 0.05
}
expect_error "envelope of a missing node" {no variable} {
    pulse_meas::envelope $lobes v(nothere) 0.5e-9 6.5e-9 250e-12 0.05
}

# LOBES

foreach {node side lower} {v(lobea) below 1 v(lobeb) above 0} {
    expect_pass "lobes, larger sidelobe $side the band" [list apply {{node lower} {
        global lobes
        set result [pulse_meas::lobes $lobes $node 0.5e-9 6.5e-9]
        set lines [list [within [dict get $result sidelobe_db] -6.02 0.3 sidelobe_db]]
        lappend lines [within [dict get $result sidelobe_ghz] [expr {$lower ? 3.2 : 4.8}] 0.02 sidelobe_ghz]
        lappend lines [within [dict get $result baseband_lobe_db] -7.96 0.3 baseband_lobe_db]
        lappend lines [within [dict get $result baseband_lobe_ghz] [expr {$lower ? 0.8 : 1.6}] 0.02 baseband_lobe_ghz]
        return [join $lines ", "]
    }} $node $lower]
}
expect_pass "lobes, baseband lobe under the floor left out" {
    global lobes
    set result [pulse_meas::lobes $lobes v(lobea) 0.5e-9 6.5e-9 -floor 1.0e9]
    set lines [list [within [dict get $result baseband_lobe_db] -13.98 0.3 baseband_lobe_db]]
    lappend lines [within [dict get $result baseband_lobe_ghz] 1.6 0.02 baseband_lobe_ghz]
    return [join $lines ", "]
}
expect_error "lobes with the floor above the baseband" {no baseband lobe} {
    pulse_meas::lobes $lobes v(lobea) 0.5e-9 6.5e-9 -floor 3.5e9
}
expect_error "lobes with no main lobe above 2 GHz" {no main lobe above 2 GHz} {
    pulse_meas::lobes $tones v(t12) 0.5e-9 4.5e-9
}
expect_error "lobes of a window that ends inside the burst" {not at rest} {
    pulse_meas::lobes $lobes v(lobea) 0.5e-9 4.0e-9
}
expect_error "lobes of a missing node" {no variable} {
    pulse_meas::lobes $lobes v(nothere) 0.5e-9 6.5e-9
}

# COARSER STEP

expect_pass "spectrum and swing resampled at 5 ps" {
    set fine [pulse_meas::spectrum $load v(lfull) 0.5e-9 6e-9]
    set coarse [pulse_meas::spectrum $load v(lfull) 0.5e-9 6e-9 -step 5e-12]
    near [dict get $coarse fc_ghz] [dict get $fine fc_ghz] 0.001 fc_ghz
    set fineSwing [pulse_meas::swing $load v(lfull) 0.5e-9 6e-9]
    set coarseSwing [pulse_meas::swing $load v(lfull) 0.5e-9 6e-9 -step 5e-12]
    near [dict get $coarseSwing swing_mv] [dict get $fineSwing swing_mv] 0.01 swing_mv
}
expect_error "spectrum step past 10 ps" {outside 0.5 ps to 10 ps} {
    pulse_meas::spectrum $load v(lfull) 0.5e-9 6e-9 -step 20e-12
}
expect_error "1 ps spectrum of a 5 ps transient" {a fixed 1e-12 s step is needed} {
    set times {}
    set values {}
    for {set n 0} {$n <= 1200} {incr n} {
        lappend values [expr {$n * 5e-12}] [expr {sin(2.2e10 * $n * 5e-12)}]
    }
    set coarseRaw [dict create file coarse names {time v(x)} values $values points 1201]
    pulse_meas::spectrum $coarseRaw v(x) 0.5e-9 5.5e-9
}

# ENERGY

expect_pass "energy of the supply" {
    set result [pulse_meas::energy $supply i(v1) 1e-9 9e-9 1.8 -1]
    near [dict get $result energy_pj] 29.52 0.001 energy_pj
}
expect_error "energy with the wrong sign" {negative energy} {
    pulse_meas::energy $supply i(v1) 1e-9 9e-9 1.8 1
}

expect_pass "energy from an ngspice -r raw file" {
    set charge [pulse_meas::read_raw [file join $scratch charge.raw]]
    set result [pulse_meas::energy $charge i(v1) 0 2.5e-9 1.8 -1]
    near [dict get $result energy_pj] 3.24 0.01 energy_pj
}
expect_pass "edges from an ngspice -r raw file" {
    set result [pulse_meas::edges $charge out 0 2.5e-9 1.8]
    if {[dict get $result edges] != 1 || [dict get $result rising] != 1} {
        error "edges = [dict get $result edges], expected one rising edge"
    }
    return "edges = 1 on node out (C V squared charge of 1 pF to 1.8 V)"
}

# DAMAGED RAW FILES

set goodBinary [file join $scratch tones.raw]
set goodAscii [file join $scratch tones_ascii.raw]
expect_error "missing raw file" {raw file not found} {
    pulse_meas::read_raw [file join $scratch absent.raw]
}
expect_error "truncated binary raw" {truncated} {
    set bytes [copy_bytes $goodBinary [file join $scratch cut.raw]]
    copy_bytes $goodBinary [file join $scratch cut.raw] [expr {[string length $bytes] - 8 * 13 * 40}]
    pulse_meas::read_raw [file join $scratch cut.raw]
}
expect_error "truncated ascii raw" {truncated} {
    set bytes [copy_bytes $goodAscii [file join $scratch cut_ascii.raw]]
    copy_bytes $goodAscii [file join $scratch cut_ascii.raw] [expr {[string length $bytes] * 2 / 3}]
    pulse_meas::read_raw [file join $scratch cut_ascii.raw]
}
expect_error "header cut before Binary:" {header ends} {
    set bytes [copy_bytes $goodBinary [file join $scratch headless.raw]]
    copy_bytes $goodBinary [file join $scratch headless.raw] [string first "Binary:" $bytes]
    pulse_meas::read_raw [file join $scratch headless.raw]
}
expect_error "garbled variable count" {garbled header line} {
    set bytes [copy_bytes $goodBinary [file join $scratch garbled.raw]]
    regsub {No. Variables: 14} $bytes {No. Variables: 1x4} bytes
    write_bytes [file join $scratch garbled.raw] $bytes
    pulse_meas::read_raw [file join $scratch garbled.raw]
}
expect_error "garbled variable list" {garbled variable line} {
    set bytes [copy_bytes $goodBinary [file join $scratch garbled_list.raw]]
    regsub {\t3\tv\(t35n\)} $bytes "\t7\tv(t35n)" bytes
    write_bytes [file join $scratch garbled_list.raw] $bytes
    pulse_meas::read_raw [file join $scratch garbled_list.raw]
}
expect_error "complex flags" {unsupported flag} {
    set bytes [copy_bytes $goodBinary [file join $scratch complex.raw]]
    regsub {Flags: real} $bytes {Flags: complex} bytes
    write_bytes [file join $scratch complex.raw] $bytes
    pulse_meas::read_raw [file join $scratch complex.raw]
}
expect_error "garbled ascii value" {garbled value} {
    set bytes [copy_bytes $goodAscii [file join $scratch garbled_ascii.raw]]
    set at [string first "e-14" $bytes [string first "Values:" $bytes]]
    if {$at < 0} {
        error "no value to garble in $goodAscii"
    }
    set bytes [string replace $bytes $at-3 $at-3 q]
    write_bytes [file join $scratch garbled_ascii.raw] $bytes
    pulse_meas::read_raw [file join $scratch garbled_ascii.raw]
}
expect_error "binary value that is not a number" {not a finite number} {
    set bytes [copy_bytes $goodBinary [file join $scratch nan.raw]]
    set at [expr {[string first "Binary:\n" $bytes] + 8 + 8 * 14 * 100 + 8}]
    set bytes [string replace $bytes $at $at+7 [binary format q NaN]]
    write_bytes [file join $scratch nan.raw] $bytes
    pulse_meas::read_raw [file join $scratch nan.raw]
}
expect_error "empty raw file" {empty} {
    write_bytes [file join $scratch empty.raw] ""
    pulse_meas::read_raw [file join $scratch empty.raw]
}
expect_error "not a raw file" {garbled header line} {
    write_bytes [file join $scratch text.raw] "this is not a raw file\n"
    pulse_meas::read_raw [file join $scratch text.raw]
}

# COMMAND LINE

expect_pass "cli spectrum" {
    lassign [run_cli spectrum $goodBinary v(t35) 0.5n 3.5n] exit output
    if {$exit != 0} {
        error "exit $exit: $output"
    }
    foreach key {fc_ghz bw10_mhz fm_ghz fl_ghz fh_ghz} {
        if {![regexp -line "^$key = \[0-9.\]+\$" $output]} {
            error "no $key line in: $output"
        }
    }
    return [join [split $output \n] ", "]
}
expect_pass "cli swing, edges, energy" {
    set lines {}
    foreach {command pattern} [list \
            [list swing $goodBinary v(swe) 0.5n 3.5n] {^swing_mv = 399\.9} \
            [list edges [file join $scratch supply.raw] dig 0.5n 9n 1.8] {^edges = 16$} \
            [list energy [file join $scratch supply.raw] i(v1) 1n 9n 1.8 -1] {^energy_pj = 29\.52}] {
        lassign [run_cli {*}$command] exit output
        if {$exit != 0 || ![regexp -line $pattern $output]} {
            error "[lindex $command 0] gave exit $exit: $output"
        }
        lappend lines [lindex [split $output \n] 0]
    }
    return [join $lines ", "]
}
expect_pass "cli load edges" {
    lassign [run_cli load-edges [file join $scratch load.raw] lgap 0.5n 6n 250p 50m] exit output
    if {$exit != 0 || ![regexp -line {^edges = 14$} $output]} {
        error "load-edges gave exit $exit: $output"
    }
    return [lindex [split $output \n] 0]
}
expect_pass "cli envelope and lobes" {
    lassign [run_cli envelope [file join $scratch lobes.raw] enva 0.5n 6.5n 250p 50m] exit output
    if {$exit != 0 || ![regexp -line {^trough_deep_mv = -700\.0$} $output]} {
        error "envelope gave exit $exit: $output"
    }
    set lines [list [lindex [split $output \n] 0]]
    lassign [run_cli lobes [file join $scratch lobes.raw] lobea 0.5n 6.5n -step 2p] exit output
    if {$exit != 0 || ![regexp -line {^sidelobe_db = -6\.0[0-9]$} $output]} {
        error "lobes gave exit $exit: $output"
    }
    lappend lines [lindex [split $output \n] 2]
    return [join $lines ", "]
}
expect_pass "cli failures exit non-zero" {
    lassign [run_cli spectrum [file join $scratch absent.raw] v(t35) 0.5n 3.5n] missingExit missingOutput
    lassign [run_cli spectrum $goodBinary v(t118) 0.5n 3.5n] gridExit gridOutput
    lassign [run_cli bogus] usageExit usageOutput
    if {$missingExit != 1 || $gridExit != 1 || $usageExit != 2} {
        error "exits $missingExit, $gridExit, $usageExit (expected 1, 1, 2)"
    }
    if {[regexp {fc_ghz} $gridOutput]} {
        error "a result was printed for an off-grid band: $gridOutput"
    }
    return "missing file exit 1, off-grid band exit 1, unknown command exit 2"
}

file delete -force $scratch
puts "elapsed: [format %.1f [expr {([clock microseconds] - $startCpu) / 1e6}]] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
