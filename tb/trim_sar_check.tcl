#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases logic]
set script [file join $root benches trim_sar.tcl]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ?
                [file join $env(SIGNOFF_DIR) trim_sar] : [file join $base "trim_sar.[pid]"]}]
file mkdir $work
set failures 0

proc run_sar {table target window fref workdir} {
    global script
    set status [catch {exec tclsh $script --table $table --target-count $target \
                           --window $window --fref $fref --workdir $workdir 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            set code -1
        }
    }
    array set result {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = ?(.*)$} $line -> name value]} {
            set result($name) $value
        }
    }
    return [list $code [array get result] $output]
}

proc read_table {path} {
    set handle [open $path]
    set table {}
    foreach line [split [read $handle] "\n"] {
        if {[llength $line] == 2} {
            dict set table [lindex $line 0] [lindex $line 1]
        }
    }
    close $handle
    return $table
}

proc report {ok name detail} {
    global failures
    if {!$ok} {
        incr failures
    }
    puts "[expr {$ok ? {PASS} : {FAIL}}] $name: $detail"
}

# NEAREST-CODE LOOP
# Each case starts from an empty table and feeds back one frequency per
# request, exactly as the trim bench does with ngspice.
set handle [open [file join $cases trim_sar_cases.txt]]
set lines [split [string trim [read $handle]] "\n"]
close $handle

set index 0
foreach line $lines {
    lassign $line table_name target window fref
    incr index
    set full [read_table [file join $cases $table_name]]
    set scale [expr {$window / (4.0 * $fref)}]
    set workdir [file join $work case$index]
    file mkdir $workdir
    set partial [file join $workdir partial.tbl]
    close [open $partial w]

    set calls 0
    set needed {}
    set errors {}
    set status -1
    while {$calls < 9} {
        incr calls
        lassign [run_sar $partial $target $window $fref $workdir] status result output
        if {$status != 3} {
            break
        }
        set code [dict get $result need]
        if {![dict exists $full $code] || $code in $needed} {
            lappend errors "bad request for code $code"
            break
        }
        lappend needed $code
        set handle [open $partial a]
        puts $handle "$code [dict get $full $code]"
        close $handle
    }

    if {$status != 0} {
        report 0 "$table_name target $target window $window" "exit $status after $calls calls: [string trim $output]"
        continue
    }

    set chosen [dict get $result code]
    set visited [dict get $result visited]
    set counts [dict get $result counts]

    # Rule on the counts that were measured.
    array unset measured
    foreach visit $visited count $counts {
        set measured($visit) $count
    }
    set base 0
    foreach visit [array names measured] {
        if {$measured($visit) <= $target && $visit > $base} {
            set base $visit
        }
    }
    set rule $base
    if {$base < 63 && [info exists measured([expr {$base + 1}])] && [info exists measured($base)]} {
        set low [expr {abs($measured($base) - $target)}]
        set high [expr {abs($measured([expr {$base + 1}]) - $target)}]
        if {$high < $low} {
            set rule [expr {$base + 1}]
        }
    }

    # Ideal counts from the table.
    set best 1e30
    dict for {code hz} $full {
        set best [expr {min($best, abs($hz * $scale - $target))}]
    }
    set extra [expr {abs([dict get $full $chosen] * $scale - $target) - $best}]
    set worst_count 0.0
    foreach visit $visited count $counts {
        set worst_count [expr {max($worst_count, abs($count - [dict get $full $visit] * $scale))}]
    }

    if {$chosen != $rule} {
        lappend errors "rule on measured counts gives $rule"
    }
    if {[llength $visited] > 7} {
        lappend errors "[llength $visited] codes visited"
    }
    if {[lsort -integer $needed] ne [lsort -integer -unique $visited]} {
        lappend errors "requests $needed differ from visits $visited"
    }
    if {$extra >= 1.0} {
        lappend errors [format "%.2f counts beyond the nearest ideal count" $extra]
    }
    if {$worst_count >= 1.0} {
        lappend errors [format "a count is %.2f from its ideal value" $worst_count]
    }
    report [expr {$errors eq {}}] "$table_name target $target window $window fref $fref" \
        [format "code %d after %d calls, visited %s, extra %.2f counts%s" $chosen $calls $visited $extra \
             [expr {$errors eq {} ? {} : " ([join $errors {, }])"}]]
}

# FULL TABLE
lassign [run_sar [file join $cases ring_tt.tbl] 1650 256 10e6 [file join $work full]] status result output
report [expr {$status == 0 && [dict exists $result code]}] "ring_tt.tbl full table, target 1650" \
    "exit $status, [string map {"\n" ", "} [string trim $output]]"

# REJECTED INPUTS
foreach {name args} {
    "bad table line"     {bad_line.tbl 1650 256 10e6}
    "duplicate code"     {duplicate_code.tbl 1650 256 10e6}
    "missing table"      {no_such.tbl 1650 256 10e6}
    "target out of range" {ring_tt.tbl 70000 256 10e6}
    "window not integer" {ring_tt.tbl 1650 25.6 10e6}
    "negative reference" {ring_tt.tbl 1650 256 -1}
} {
    lassign $args table_name target window fref
    lassign [run_sar [file join $cases $table_name] $target $window $fref [file join $work rejected]] status
    report [expr {$status == 1}] $name "exit $status, expected 1"
}

puts "failures = $failures"
exit [expr {$failures == 0 ? 0 : 1}]
