#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "trim_sar: $message"
    exit 1
}

# ARGUMENTS
set usage "usage: trim_sar.tcl --table FILE --target-count N --window W --fref HZ --workdir DIR"
array set option {}
if {[llength $argv] % 2 != 0} {
    fail $usage
}
foreach {key value} $argv {
    switch -- $key {
        --table - --target-count - --window - --fref - --workdir {
            set option($key) $value
        }
        default {
            fail "unknown option $key\n$usage"
        }
    }
}
foreach key {--table --target-count --window --fref --workdir} {
    if {![info exists option($key)]} {
        fail "missing $key\n$usage"
    }
}

set target $option(--target-count)
set window $option(--window)
set fref $option(--fref)
if {![string is digit -strict $target] || $target > 65535} {
    fail "target count must be an integer from 0 to 65535"
}
if {![string is digit -strict $window] || $window < 8 || $window > 65535} {
    fail "window must be an integer from 8 to 65535 reference cycles"
}
if {![string is double -strict $fref] || $fref <= 0} {
    fail "reference frequency must be a positive number"
}

# The handshake timeout keeps its default up to a 100 MHz reference and
# scales with faster ones, so that a 60 MHz ring never trips it.
set timeout [expr {max(64, int(ceil($fref * 640e-9)))}]

# RING TABLE
if {[catch {open $option(--table)} handle]} {
    fail "cannot read $option(--table)"
}
set lines [split [read $handle] "\n"]
close $handle

array set ring_hz {}
set number 0
foreach line $lines {
    incr number
    set text [string trim [regsub {#.*$} $line ""]]
    if {$text eq ""} {
        continue
    }
    if {[llength $text] != 2} {
        fail "$option(--table):$number: expected 'code freq_hz'"
    }
    lassign $text code hz
    if {![string is digit -strict $code] || [scan $code %d] > 63} {
        fail "$option(--table):$number: code must be 0 to 63"
    }
    set code [scan $code %d]
    if {![string is double -strict $hz] || $hz <= 0} {
        fail "$option(--table):$number: frequency must be a positive number"
    }
    if {[info exists ring_hz($code)]} {
        fail "$option(--table):$number: code $code given twice"
    }
    set ring_hz($code) $hz
}

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $option(--workdir)
set work [file normalize $option(--workdir)]

set table [file join $work trim_sar_table.txt]
set handle [open $table w]
foreach code [lsort -integer [array names ring_hz]] {
    puts $handle [format "%d %.12e" $code $ring_hz($code)]
}
close $handle

# COMPILE AND RUN
# The driver calls once per needed code, so an image that is newer than
# its sources is reused.
set image [file join $work "trim_harness_${window}_${timeout}.vvp"]
set sources [list [file join $root rtl trim_search.sv] [file join $root tb trim_harness.sv]]
set stale [expr {![file exists $image]}]
foreach source $sources {
    if {!$stale && [file mtime $source] >= [file mtime $image]} {
        set stale 1
    }
}
if {$stale} {
    file delete -force $image
    if {[catch {exec iverilog -g2012 -s trim_harness -P trim_harness.WINDOW=$window \
                    -P trim_harness.TIMEOUT=$timeout -o $image {*}$sources 2>@1} output]} {
        file delete -force $image
        puts stderr $output
        fail "iverilog failed"
    }
}
if {[catch {exec vvp -n $image +table=$table +target=$target +fref=$fref 2>@1} output]} {
    puts stderr $output
    fail "vvp failed"
}

# RESULT
array set result {}
foreach line [split $output "\n"] {
    if {[regexp {^(need|code|count|error) = (.*)$} $line -> name value]} {
        set result($name) $value
    } elseif {[regexp {^(visited|counts) =(.*)$} $line -> name value]} {
        set result($name) [string trim $value]
    }
}

if {[info exists result(error)]} {
    puts stderr $output
    fail $result(error)
}
if {[info exists result(need)]} {
    puts "need = $result(need)"
    exit 3
}
foreach name {code visited counts count} {
    if {![info exists result($name)]} {
        puts stderr $output
        fail "harness gave no $name"
    }
}
puts "code = $result(code)"
puts "visited = $result(visited)"
puts "counts = $result(counts)"
puts "count = $result(count)"
exit 0
