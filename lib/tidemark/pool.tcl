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
# Each option is a command prefix:
#
#   -line      called with a folder and each whole line of its output as it
#              arrives
#   -finished  called with a folder, its exit code and its output once that
#              run has ended
#   -length    called with each folder as it joins the queue, returns its
#              estimated length
#
# The folders that -line and -finished return join the queue, and the
# longest waiting folder starts first, in queue order among equals. An error
# inside the read handler would only reach bgerror and leave the loop
# waiting, so it is kept and raised here with its trace once the other runs
# are closed.
proc tidemark::pool::run {dirs args} {
    variable state
    array unset state
    foreach {name value} $args {
        if {$name ni {-line -finished -length}} {
            error "tidemark::pool::run: unknown option $name"
        }
    }
    set state(line) [expr {[dict exists $args -line] ? [dict get $args -line] : {}}]
    set state(finished) [expr {[dict exists $args -finished] ? [dict get $args -finished] : {}}]
    set state(length) [expr {[dict exists $args -length] ? [dict get $args -length] : {}}]
    set state(queue) {}
    set state(running) {}
    set state(results) {}
    set limit [size]
    try {
        enqueue $dirs
        while {([llength $state(queue)] > 0 || [llength $state(running)] > 0) && ![info exists state(error)]} {
            while {[llength $state(running)] < $limit && [llength $state(queue)] > 0} {
                start [next]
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

# QUEUE
proc tidemark::pool::enqueue {dirs} {
    variable state
    foreach dir $dirs {
        set length 0
        if {$state(length) ne {}} {
            set length [{*}$state(length) $dir]
        }
        lappend state(queue) [list $dir $length]
    }
}

proc tidemark::pool::next {} {
    variable state
    set best 0
    for {set k 1} {$k < [llength $state(queue)]} {incr k} {
        if {[lindex $state(queue) $k 1] > [lindex $state(queue) $best 1]} {
            set best $k
        }
    }
    set dir [lindex $state(queue) $best 0]
    set state(queue) [lreplace $state(queue) $best $best]
    return $dir
}

# RUNS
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
    set state(partial,$channel) {}
    lappend state(running) $channel
    fileevent $channel readable [list ::tidemark::pool::collect $channel $dir]
}

# A line is handed on only once its newline has arrived, and a last line
# without one at the end of the output.
proc tidemark::pool::collect {channel dir} {
    variable state
    try {
        set text [read $channel]
        append state(output,$channel) $text
        set ended [eof $channel]
        if {$state(line) ne {}} {
            set lines [split $state(partial,$channel)$text \n]
            set state(partial,$channel) [lindex $lines end]
            set lines [lrange $lines 0 end-1]
            if {$ended && $state(partial,$channel) ne {}} {
                lappend lines $state(partial,$channel)
            }
            foreach line $lines {
                enqueue [{*}$state(line) $dir $line]
            }
        }
        if {!$ended} {
            if {[llength $state(queue)] > 0} {
                set state(event) $dir
            }
            return
        }
        set code [finish $channel]
        set output $state(output,$channel)
        unset state(output,$channel) state(partial,$channel)
        tidemark::write_file [file join $dir output.txt] $output
        dict set state(results) $dir [list $code $output]
        if {$state(finished) ne {}} {
            enqueue [{*}$state(finished) $dir $code $output]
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
