# ngspice runs on local workers, one folder and one thread each

namespace eval lucidgmc::runs {
    # a watchdog only; a run that needs it has failed
    variable watchdog_seconds 900
}

proc lucidgmc::runs::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Write DECK into FOLDER as run.sp. The .spiceinit keeps ngspice to one thread and sets the
# compatibility mode and the skipped model check of signoff's sky130 runs, so that our figures come
# from the same simulator settings. Without ng_nomodcheck the kit's pfet_01v8 bin at L = 20 um and
# W = 0.42 um stops every ss run on its negative PCLM.
proc lucidgmc::runs::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    close $channel
}

# Run ngspice on run.sp in FOLDER and wait for it, SECONDS at the most; its output goes to run.log
# there. Returns the exit status, or what went wrong where ngspice could not be started.
proc lucidgmc::runs::run_here {folder seconds} {
    set here [pwd]
    cd $folder
    try {
        set code [catch {exec timeout $seconds ngspice -b run.sp >& run.log} message options]
    } finally {
        cd $here
    }
    if {$code == 0} {
        return 0
    }
    if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        return [lindex [dict get $options -errorcode] 2]
    }
    return "ngspice did not finish: $message"
}

# Start ngspice in FOLDER; its output goes to run.log there.
proc lucidgmc::runs::start {key folder} {
    variable watchdog_seconds
    variable logs
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list timeout $watchdog_seconds ngspice -b run.sp 2>@1] r]
    } finally {
        cd $here
    }
    set logs($key) [open [file join $folder run.log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::output $key $channel]
}

proc lucidgmc::runs::output {key channel} {
    variable status
    variable logs
    puts -nonewline $logs($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $logs($key)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status($key) [lindex $code 2]
        } else {
            set status($key) "no exit status: $message"
        }
    } else {
        set status($key) 0
    }
}

# The text of a run's log, or an error where there is none.
proc lucidgmc::runs::log {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "no log in $folder"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The problem with a finished run, or "" for a clean one.
proc lucidgmc::runs::problem {folder exit_status} {
    if {[catch {log $folder} log]} {
        return "no log"
    }
    if {[regexp -line {could not find a valid modelname} $log]} {
        set which "a size in the deck"
        # hsa mode writes the length as "x2.l= x2.  1.0e+00"
        set number {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
        if {[regexp -line {^\s*m\.(\S+?)\.m(sky130_fd_pr__\S+)\s(.*)$} $log -> instance model rest]
                && [regexp "\\ml=\\s*(?:\\S*\\.\\s+)?$number" $rest -> length]
                && [regexp "\\mw=\\s*$number" $rest -> width]} {
            set which [format "%s %s (L %g um, W %g um)" $model $instance $length $width]
        }
        return "ngspice has no model bin for $which (could not find a valid modelname)"
    }
    if {![string is integer -strict $exit_status]} {
        return $exit_status
    }
    if {$exit_status == 124} {
        return "ngspice ran past the watchdog"
    }
    if {$exit_status != 0} {
        return "ngspice exited $exit_status"
    }
    # ngspice 45 prints "it's a US_SIMVAR!" when a simulator option is unset, and its later
    # analyses can no longer be trusted, so the text fails the run wherever it stands.
    foreach pattern {
        {^\s*(error|fatal)\M.*$}
        {^.*US_SIMVAR.*$}
        {^.*simulation\(s\) aborted.*$}
        {^.*interrupted due to error.*$}
        {^.*timestep too small.*$}
        {^.*no such command.*$}
    } {
        if {[regexp -line -nocase $pattern $log line]} {
            return "ngspice: [string trim $line]"
        }
    }
    return ""
}

# 1 for a finite number. `string is double` also takes nan and inf in any spelling, and ngspice
# prints both where an analysis went wrong, so every figure read from a run passes through here.
proc lucidgmc::runs::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

proc lucidgmc::runs::job_folder {job root slot} {
    if {[dict exists $job folder]} {
        return [dict get $job folder]
    }
    return [file join $root worker_$slot]
}

# Run JOBS, each a dict with name, deck and collect, WORKERS at a time. Worker k runs in
# ROOT/worker_k, and a job that names a folder (key folder) runs there instead. After a batch
# ends, each run's collect command is called with its folder, and the results come back in the
# order of JOBS. Any failed run fails the whole call.
proc lucidgmc::runs::batches {label jobs root workers} {
    variable status
    if {$workers < 1} {
        error "$label: workers must be at least 1"
    }
    set results {}
    set total [llength $jobs]
    set batch_count [expr {($total + $workers - 1) / $workers}]
    for {set first 0; set batch 1} {$first < $total} {incr first $workers; incr batch} {
        set chunk [lrange $jobs $first [expr {$first + $workers - 1}]]
        array unset status
        set started [clock milliseconds]
        set slot 0
        foreach job $chunk {
            set folder [job_folder $job $root $slot]
            prepare $folder [dict get $job deck]
            start $slot $folder
            incr slot
        }
        while {[array size status] < [llength $chunk]} {
            vwait [namespace current]::status
        }

        set names {}
        set slot 0
        foreach job $chunk {
            set folder [job_folder $job $root $slot]
            set trouble [problem $folder $status($slot)]
            if {$trouble ne ""} {
                error "$label: [dict get $job name]: $trouble (see [file join $folder run.log])"
            }
            lappend results [{*}[dict get $job collect] $folder]
            lappend names [dict get $job name]
            incr slot
        }
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        puts [format "%s: batch %d of %d done in %.1f s: %s" $label $batch $batch_count \
            $seconds [join $names " "]]
        flush stdout
    }
    return $results
}
