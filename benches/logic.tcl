#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# WORK FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join $env(SIGNOFF_DIR) logic]
} else {
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set work [file join $base "logic.[pid]"]
}
file mkdir $work

set sources {rtl/trim_search.sv tb/trim_search_tb.sv}
foreach source $sources {
    if {![file readable $source]} {
        fail "missing $source (run from the project root)"
    }
}

# COMPILE
set image [file join $work trim_search_tb.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -s trim_search_tb -o $image {*}$sources 2>@1} output]} {
    puts stderr $output
    fail "iverilog failed"
}

# RUN
set log [file join $work trim_search_tb.log]
if {[catch {exec vvp -n $image > $log 2>@1}]} {
    catch {puts stderr [exec tail -n 20 $log]}
    fail "vvp failed, see $log"
}

set handle [open $log]
set text [read $handle]
close $handle

# FIGURES
array set figure {}
foreach line [split $text "\n"] {
    if {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> name value]} {
        set figure($name) $value
    } elseif {[regexp {^(PASS|FAIL|NOTE) } $line] || [string match "  *" $line]} {
        puts $line
    }
}

foreach name {failures unknown_outputs} {
    if {![info exists figure($name)]} {
        fail "no $name line in $log"
    }
}

puts "failures = $figure(failures)"
puts "unknown_outputs = $figure(unknown_outputs)"
