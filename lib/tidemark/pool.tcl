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
# returns a dict folder -> {code output}. Checking is left to the caller.
proc tidemark::pool::run {dirs} {
    variable state
    set state(queue) $dirs
    set state(running) 0
    set state(results) {}
    set limit [size]
    while {[llength $state(queue)] > 0 || $state(running) > 0} {
        while {$state(running) < $limit && [llength $state(queue)] > 0} {
            set dir [lindex $state(queue) 0]
            set state(queue) [lrange $state(queue) 1 end]
            start $dir
        }
        vwait ::tidemark::pool::state(event)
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
    incr state(running)
    fileevent $channel readable [list ::tidemark::pool::collect $channel $dir]
}

proc tidemark::pool::collect {channel dir} {
    variable state
    append state(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        }
    }
    set output $state(output,$channel)
    unset state(output,$channel)
    tidemark::write_file [file join $dir output.txt] $output
    dict set state(results) $dir [list $code $output]
    incr state(running) -1
    set state(event) $dir
}
