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
    if {![file exists [file join $folder $name.raw]]} {
        fail "$name: ngspice wrote no raw file, see $log"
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

