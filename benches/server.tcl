# ngspice in pipe mode, one deck loaded for a series of runs. The extracted
# row costs about 30 s to read, so a bench that simulates one circuit many
# times with other sources keeps it loaded. The caller defines fail and
# work, and sources runs.tcl first.

set servers [dict create]

proc server_open {name text} {
    global work servers
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset noaskquit\n"
    write_file [file join $folder $name.cir] $text
    set script {cd "$1" && export SPICE_USERINIT_DIR="$1" && TIMEFORMAT='cpu %U %S' && { time ngspice -p "$2.cir" 2>&1 ; } 2> "$2.time"}
    set pipe [open |[list bash -c $script bash $folder $name] r+]
    fconfigure $pipe -blocking 0 -buffering line
    dict set servers $name [dict create pipe $pipe folder $folder \
        log [open [file join $folder $name.log] w] sent 0 state idle output {}]
    fileevent $pipe readable [list server_read $name]
    return $folder
}

proc server_folder {name} {
    global servers
    return [dict get $servers $name folder]
}

# Every line goes to the server's log. A line that is exactly the mark of
# the last request ends it.
proc server_read {name} {
    global servers server_event
    set pipe [dict get $servers $name pipe]
    set log [dict get $servers $name log]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {$line eq "@@done [dict get $servers $name sent]@@"} {
            dict set servers $name state done
            set server_event $name
            return
        }
        set output [dict get $servers $name output]
        lappend output $line
        dict set servers $name output $output
    }
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        dict set servers $name state eof
        set server_event $name
    }
}

proc server_send {name commands} {
    global servers
    if {[dict get $servers $name state] ni {idle done}} {
        fail "$name: request sent while [dict get $servers $name state]"
    }
    set pipe [dict get $servers $name pipe]
    set sent [expr {[dict get $servers $name sent] + 1}]
    dict set servers $name sent $sent
    dict set servers $name state busy
    dict set servers $name output {}
    foreach command $commands {
        puts $pipe $command
    }
    puts $pipe "echo @@done $sent@@"
    flush $pipe
}

# Waits for the request on one server and returns its output, failing on
# any ngspice error in it.
proc server_wait {name} {
    global servers server_event
    while {[dict get $servers $name state] eq "busy"} {
        vwait server_event
    }
    set output [dict get $servers $name output]
    if {[dict get $servers $name state] eq "eof"} {
        fail "$name: ngspice ended during a request, see [file join [server_folder $name] $name.log]"
    }
    set errors [log_errors [join $output "\n"]]
    if {$errors ne {}} {
        fail "$name: ngspice error \"[lindex $errors 0]\", see [file join [server_folder $name] $name.log]"
    }
    dict set servers $name state idle
    return $output
}

# The first server to finish its request among the busy ones given.
proc server_any {names} {
    global servers server_event
    while 1 {
        foreach name $names {
            if {[dict get $servers $name state] ne "busy"} {
                return $name
            }
        }
        vwait server_event
    }
}

# Ends a server and returns its CPU seconds.
proc server_close {name} {
    global servers
    set pipe [dict get $servers $name pipe]
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    catch {puts $pipe quit; flush $pipe}
    set rest [read $pipe]
    puts -nonewline [dict get $servers $name log] $rest
    close [dict get $servers $name log]
    set status [catch {close $pipe} message]
    set folder [dict get $servers $name folder]
    dict unset servers $name
    if {$status} {
        fail "$name: ngspice failed at quit ($message), see [file join $folder $name.log]"
    }
    set timing [read_file [file join $folder $name.time]]
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} $timing -> user system]} {
        fail "$name: no CPU time in \"[string trim $timing]\""
    }
    return [expr {$user + $system}]
}
