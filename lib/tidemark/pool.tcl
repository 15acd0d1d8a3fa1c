namespace eval tidemark::pool {
    variable state
}

proc tidemark::pool::size {} {
    if {[info exists ::env(TIDEMARK_JOBS)] && [string is integer -strict $::env(TIDEMARK_JOBS)]
        && $::env(TIDEMARK_JOBS) > 0} {
        return $::env(TIDEMARK_JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 2
    }
    return $count
}

# Runs ngspice in every folder of the list, at most [size] at a time, and
# returns a dict folder -> {code output}. Checking is left to the caller. The
# command prefix finished, when given, is called with each folder, its exit
# code and its output as soon as that run ends, and the folders it returns
# join the end of the queue. An error inside the read handler would only
# reach bgerror and leave the loop waiting, so it is kept and raised here
# with its trace once the other runs are closed.
proc tidemark::pool::run {dirs {finished {}}} {
    variable state
    array unset state
    set state(queue) $dirs
    set state(finished) $finished
    set state(running) {}
    set state(results) {}
    set limit [size]
    try {
        while {([llength $state(queue)] > 0 || [llength $state(running)] > 0) && ![info exists state(error)]} {
            while {[llength $state(running)] < $limit && [llength $state(queue)] > 0} {
                set dir [lindex $state(queue) 0]
                set state(queue) [lrange $state(queue) 1 end]
                start $dir
            }
            vwait ::tidemark::pool::state(event)
        }
    } on error {message options} {
        set state(error) [list $message $options]
    }

    if {[info exists state(error)]} {
        lassign $state(error) message options
        foreach channel $state(running) {
            finish $channel
        }
        array unset state
        return -options $options $message
    }
    return $state(results)
}

proc tidemark::pool::start {dir} {
    variable state
    set old [pwd]
    cd $dir
    try {
        set channel [open |[concat [tidemark::spice::command $dir] [list 2>@1]] r]
    } finally {
        cd $old
    }
    fconfigure $channel -blocking 0 -translation auto
    set state(output,$channel) {}
    lappend state(running) $channel
    fileevent $channel readable [list ::tidemark::pool::collect $channel $dir]
}

proc tidemark::pool::collect {channel dir} {
    variable state
    try {
        append state(output,$channel) [read $channel]
        if {![eof $channel]} {
            return
        }
        set code [finish $channel]
        set output $state(output,$channel)
        unset state(output,$channel)
        tidemark::write_file [file join $dir output.txt] $output
        dict set state(results) $dir [list $code $output]
        if {$state(finished) ne {}} {
            lappend state(queue) {*}[{*}$state(finished) $dir $code $output]
        }
    } on error {message options} {
        set state(error) [list $message $options]
    }
    set state(event) $dir
}

# Closes a run's channel and returns the exit code of the time wrapper, or
# 'killed by SIGNAL' when the wrapper itself was killed.
proc tidemark::pool::finish {channel} {
    variable state
    set state(running) [lsearch -all -inline -exact -not $state(running) $channel]
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        return [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {message options} {
        return "killed by [lindex [dict get $options -errorcode] 2]"
    }
    return 0
}
