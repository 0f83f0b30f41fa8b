# Shared by the command benches: deck templates and ngspice runs, one folder
# and one process a run. The caller defines fail, root and work.

package require Tcl 8.6

# A command bench runs under signoff, which sets these. Returns VDD and the corner.
proc signoff_environment {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set (run the bench through signoff sim)"
        }
    }
    return [list $env(SIGNOFF_VDD) $env(SIGNOFF_CORNER)]
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc deck_text {template values} {
    global root env
    set path [file join $root benches $template]
    if {![file readable $path]} {
        fail "missing deck template $path"
    }
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
                 @MACRO@ [file join $root spice hazel_pulse.spice]]
    foreach {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map [read_file $path]]
    if {[regexp {@[A-Z_]+@} $text left]} {
        fail "$template: $left is not filled in"
    }
    return $text
}

proc nanoseconds {seconds} {
    return [format %.4gn [expr {$seconds * 1e9}]]
}

# NGSPICE RUNS
# Every run has its own folder and start-up file. bash times each run, so
# the CPU time is that of ngspice alone.

proc start_run {name text} {
    global work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_file [file join $folder $name.cir] $text
    set script {cd "$1" && export SPICE_USERINIT_DIR="$1" && TIMEFORMAT='cpu %U %S' && time ngspice -b "$2.cir" > "$2.log" 2>&1}
    return [open |[list bash -c $script bash $folder $name 2>@1] r]
}

proc log_errors {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid|^\s*Undefined parameter|Unable to open|[Cc]annot open|Too (few|many) parameters|[Uu]nknown subckt|could not find}
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# A batch is one ngspice process that runs several transients of one
# circuit in turn, each writing its raw file to a folder of its own, so
# that the circuit is read once.
set batches [dict create]

proc batch_parts {name} {
    global batches
    if {[dict exists $batches $name]} {
        return [dict get $batches $name]
    }
    return [list $name]
}

# Control lines of a batch from each part's name and lines, %FOLDER%
# standing for the part's own folder.
proc batch_control {name parts} {
    global work batches
    set lines {}
    foreach {part commands} $parts {
        set folder [file join $work $part]
        file delete -force $folder
        file mkdir $folder
        lappend lines {*}[string map [list %FOLDER% $folder] $commands] "destroy all"
        dict lappend batches $name $part
    }
    return [join $lines "\n"]
}

proc finish_run {name pipe} {
    global work runs
    set timing [read $pipe]
    set status [catch {close $pipe} message]
    set folder [file join $work $name]
    set log [file join $folder $name.log]
    if {![file exists $log]} {
        fail "$name: ngspice wrote no log ($message)"
    }
    set text [read_file $log]
    set errors [log_errors $text]
    if {$errors ne {}} {
        fail "$name: ngspice error \"[lindex $errors 0]\", see $log"
    }
    if {$status} {
        fail "$name: ngspice failed ($message), see $log"
    }
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $timing -> user system]} {
        fail "$name: no CPU time in \"[string trim $timing]\""
    }
    foreach part [batch_parts $name] {
        if {![file exists [file join $work $part $part.raw]]} {
            fail "$part: ngspice wrote no raw file, see $log"
        }
    }
    # A failed operating point turns into a transient one, which can leave
    # the arm latch metastable, so it is reported.
    if {[string match "*Transient op finished*" $text]} {
        puts "$name: note, the operating point converged only as a transient"
    }
    set cpu [expr {$user + $system}]
    lappend runs $name $cpu
    return $cpu
}

proc run {name text} {
    return [finish_run $name [start_run $name $text]]
}

# Runs the decks of a list of {name text} pairs, at most limit at a time, and
# returns each run's CPU seconds by name. Every ngspice process holds about
# 1.2 GB with the extracted row, and signoff runs several benches at once,
# so a bench keeps its own share of the machine small.
proc run_batch {decks {limit 2}} {
    set cpu [dict create]
    set running {}
    foreach deck $decks {
        lassign $deck name text
        if {[llength $running] >= $limit} {
            lassign [lindex $running 0] first pipe
            dict set cpu $first [finish_run $first $pipe]
            set running [lrange $running 1 end]
        }
        lappend running [list $name [start_run $name $text]]
    }
    foreach started $running {
        lassign $started name pipe
        dict set cpu $name [finish_run $name $pipe]
    }
    return $cpu
}

proc read_raw {name} {
    global work
    if {[catch {pulse_meas::read_raw [file join $work $name $name.raw]} raw]} {
        fail "$name: $raw"
    }
    return $raw
}

# RUNS IN TWO PARTS
# A run that rests before its measured edge goes in two parts. The first
# runs at a coarse step to a quiet instant before the edge and writes every
# node. The second holds each node at that value through its operating
# point, so it starts in the state that the first part ended in, and takes
# the fixed step from there. Only the integration history is lost.
set handovers [dict create]

# The node voltages at the last point of a raw file of all vectors. Only
# the header is parsed, so a file of several thousand vectors reads at once.
proc final_state {path} {
    if {![file readable $path]} {
        fail "no state file $path"
    }
    set handle [open $path rb]
    set header ""
    while {[gets $handle line] >= 0} {
        if {$line eq "Binary:"} {
            break
        }
        append header $line "\n"
    }
    if {![regexp {No\. Variables:\s*(\d+)} $header -> count] || ![regexp {No\. Points:\s*(\d+)} $header -> points]
        || $line ne "Binary:"} {
        close $handle
        fail "$path: not a binary raw file"
    }
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s+\d+\s+(\S+)\s+\S+$} $header] {
        lappend names $name
    }
    if {[llength $names] != $count} {
        close $handle
        fail "$path: $count variables in the header, [llength $names] listed"
    }
    seek $handle [expr {8 * $count * ($points - 1)} ] current
    set bytes [read $handle [expr {8 * $count}]]
    close $handle
    if {[binary scan $bytes q$count values] != 1 || [llength $values] != $count} {
        fail "$path: truncated"
    }
    set state [dict create]
    foreach name $names value $values {
        # Body nodes inside the devices (names with #) and branch currents
        # follow from the node voltages.
        if {[regexp {^v\(([^#]*)\)$} $name -> node]} {
            dict set state $node $value
        }
    }
    return [list [lindex $values 0] $state]
}

# Writes the second part's initial conditions from the first part's state
# file and returns the include's path.
proc initial_conditions {first second offset} {
    global work
    lassign [final_state [file join $work $first ${first}_state.raw]] time state
    if {abs($time - $offset) > 1e-15} {
        fail "$first ended at [format %g $time] s, not at [format %g $offset] s"
    }
    set lines {}
    dict for {node value} $state {
        lappend lines [format ".ic v(%s)=%.10g" $node $value]
    }
    set path [file join $work $first $second.ic]
    write_file $path "[join $lines \n]\n"
    return $path
}

# Level lists of a source (a starting level, then the times at which it
# flips), seen from offset onwards.
proc levels_from {start flips offset} {
    set later {}
    foreach time $flips {
        if {$time < $offset} {
            set start [expr {1 - $start}]
        } else {
            lappend later [expr {$time - $offset}]
        }
    }
    return [list $start $later]
}

# The raw file of a run, joined to its first part where it has one.
proc read_run {name} {
    global handovers
    set raw [read_raw $name]
    if {![dict exists $handovers $name]} {
        return $raw
    }
    lassign [dict get $handovers $name] first offset
    set early [read_raw $first]
    if {[dict get $early names] ne [dict get $raw names]} {
        fail "$first and $name save different vectors"
    }
    set stride [llength [dict get $raw names]]
    set values [dict get $early values]
    set late [lrange [dict get $raw values] $stride end]
    for {set index 0} {$index < [llength $late]} {incr index $stride} {
        lset late $index [expr {[lindex $late $index] + $offset}]
    }
    lappend values {*}$late
    dict set raw values $values
    dict set raw points [expr {[llength $values] / $stride}]
    return $raw
}

# Runs {name text} decks, at most limit at a time, each started as soon as
# a slot is free. When a run ends, follow is called with its name and
# returns decks that go to the front of the queue. Returns each run's CPU
# seconds by name.
proc run_pool {decks limit {follow {}}} {
    global pool_finished
    set cpu [dict create]
    set active [dict create]
    while {$decks ne {} || [dict size $active] > 0} {
        while {$decks ne {} && [dict size $active] < $limit} {
            set decks [lassign $decks deck]
            lassign $deck name text
            set pipe [start_run $name $text]
            fileevent $pipe readable [list set pool_finished $name]
            dict set active $name $pipe
        }
        vwait pool_finished
        set name $pool_finished
        set pipe [dict get $active $name]
        fileevent $pipe readable {}
        dict unset active $name
        dict set cpu $name [finish_run $name $pipe]
        if {$follow ne {}} {
            set decks [concat [{*}$follow $name] $decks]
        }
    }
    return $cpu
}
