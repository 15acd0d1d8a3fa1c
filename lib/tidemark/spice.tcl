namespace eval tidemark::spice {}

# DECK TEMPLATES
proc tidemark::spice::template {name} {
    return [tidemark::read_file [file join $::tidemark::home decks $name]]
}

proc tidemark::spice::fill {text fields} {
    dict for {key value} $fields {
        set text [string map [list @$key@ $value] $text]
    }
    if {[regexp {@[A-Z_]+@} $text field]} {
        tidemark::fail "deck field $field has no value"
    }
    return $text
}

# TRANSIENT TO A STOP TIME
# ngspice 45 can end a transient on a last step of a few 1e-24 s just short of
# its final time and then abort it with "Timestep too small". The run is
# therefore paused by a breakpoint once it passes the stop time, with the final
# time further on, and the breakpoint is cleared before the next run. Note
# that 'delete all' drops 'save' lines too, and our decks have none.
proc tidemark::spice::transient {step stop end} {
    return [list "delete all" "stop when time > $stop" "tran $step $end 0 $step"]
}

# RUN FOLDERS
# Each run gets its own folder with the kit's .spiceinit, because ngspice reads
# it from the current directory only.
proc tidemark::spice::prepare {dir deck} {
    libraries $dir $deck
    file delete -force $dir
    file mkdir $dir
    file copy -force [tidemark::kit_file spiceinit] [file join $dir .spiceinit]
    tidemark::write_file [file join $dir deck.sp] $deck
    return $dir
}

# MODEL SECTIONS
# ngspice stops on a missing .lib section with exit code 1 and its reason in the
# output only, so every section a deck names is looked up first. ngspice finds
# the file through the kit's sourcepath and matches section names without case.
proc tidemark::spice::libraries {dir deck} {
    set folder [file dirname [tidemark::kit_file models]]
    foreach {- name section} [regexp -all -inline -line -nocase {^[ \t]*\.lib[ \t]+(\S+)[ \t]+(\S+)[ \t]*$} $deck] {
        set path [file join $folder $name]
        if {![file exists $path]} {
            tidemark::fail "$dir: model file $path is missing"
        }
        if {[string tolower $section] ni [sections $path]} {
            tidemark::fail "$dir: model file $path has no section $section"
        }
    }
}

proc tidemark::spice::sections {path} {
    set result {}
    foreach {- name} [regexp -all -inline -line -nocase {^[ \t]*\.lib[ \t]+(\S+)[ \t]*$} [tidemark::read_file $path]] {
        lappend result [string tolower $name]
    }
    return $result
}

# TIDEMARK_NGSPICE names another simulator binary (the tests use a stand-in
# that prints canned output). ngspice writes warnings to stderr unbuffered and
# echo lines to stdout, so stdout is line-buffered to keep every warning after
# the marker of the point that gave it.
proc tidemark::spice::command {dir} {
    set binary ngspice
    if {[info exists ::env(TIDEMARK_NGSPICE)]} {
        set binary $::env(TIDEMARK_NGSPICE)
    }
    return [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 /usr/bin/time -f "TM cpu %U %S" stdbuf -oL $binary -b deck.sp]
}

# OUTPUT CHECKS
# Lines of ngspice 45 that mark a fault. The singular-matrix warning also comes
# from runs that recover through gmin stepping and exit 0, and a transient cut
# short by a too small timestep goes on to the next command.
namespace eval tidemark::spice {
    variable faults {
        {^\s*(error|fatal)}
        {failed!\s*$}
        {^\s*warning: singular matrix}
        {timestep too small}
        {simulation\(s\) aborted}
    }
    variable wrapper {^(Command terminated by signal|/usr/bin/time: |stdbuf: )}
}

proc tidemark::spice::fault {line} {
    variable faults
    foreach pattern $faults {
        if {[regexp -nocase $pattern $line]} {
            return 1
        }
    }
    return 0
}

# A deck echoes 'TM start WHERE' before each analysis and 'TM stop' after it,
# and a fault line is reported with the WHERE it came under. Indented lines
# that follow a fault line belong to it.
proc tidemark::spice::check {dir output code} {
    variable wrapper
    set where {}
    set found {}
    set lines [split $output \n]
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[regexp {^TM start (.+)$} $line -> where]} continue
        if {$line eq "TM stop"} {
            set where {}
            continue
        }
        if {[fault $line]} {
            set kind fault
        } elseif {[regexp $wrapper $line]} {
            set kind exit
        } else {
            continue
        }
        set text [string trim $line]
        while {[regexp {^\s+\S} [lindex $lines $k+1]] && ![fault [lindex $lines $k+1]]} {
            incr k
            append text " " [string trim [lindex $lines $k]]
        }
        lappend found [list $kind $where $text]
    }

    if {$code ne "0"} {
        set reasons {}
        set place {}
        foreach entry $found {
            lassign $entry kind at text
            if {[llength $reasons] == 0} {
                set place $at
            }
            if {$text ni $reasons} {
                lappend reasons $text
            }
        }
        set message "$dir: [place $place]ngspice [expr {[string is integer -strict $code] ? "exited with" : "was"}] $code"
        if {[llength $reasons] > 4} {
            set reasons [concat [lrange $reasons 0 3] [list "and [expr {[llength $reasons] - 4}] more"]]
        }
        if {[llength $reasons] > 0} {
            append message ": " [join $reasons "; "]
        }
        tidemark::fail $message
    }
    foreach entry $found {
        lassign $entry kind at text
        if {$kind eq "fault"} {
            tidemark::fail "$dir: [place $at]ngspice: $text"
        }
    }
    return $output
}

proc tidemark::spice::place {where} {
    return [expr {$where eq {} ? {} : "$where: "}]
}

proc tidemark::spice::run {dir} {
    lassign [dict get [tidemark::pool::run [list $dir]] $dir] code output
    return [check $dir $output $code]
}

# CPU seconds of one run, from the time wrapper's line
proc tidemark::spice::cpu {output {dir {}}} {
    foreach record [records $output] {
        if {[lindex $record 0] eq "cpu"} {
            return [expr {[number [lindex $record 1]] + [number [lindex $record 2]]}]
        }
    }
    tidemark::fail "[expr {$dir eq {} ? {} : "$dir: "}]run output has no CPU time line"
}

# CPU CLOCK OF A SESSION
# ngspice 45 gives its analysis times ('rusage trantime') in wall-clock
# seconds, which run on while another process holds the core, so the bench
# reads the session's own CPU clock instead. A clocked deck calls the clock
# script before and after every transient and twice before it ends, and
# each call prints 'TM clock NS', the CPU nanoseconds that the ngspice
# process has used so far (/proc/PID/schedstat).
proc tidemark::spice::clock_script {} {
    return {#!/bin/sh
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(cut -d' ' -f4 /proc/$pid/stat)
done
[ "$pid" -gt 1 ] || { echo "TM clock none"; exit 1; }
echo "TM clock $(cut -d' ' -f1 /proc/$pid/schedstat)"
}
}

proc tidemark::spice::clocked {deck script} {
    set call "shell sh $script"
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*tran\s} $line]} {
            lappend lines $call $line $call
            continue
        }
        if {[regexp -nocase {^\s*\.endc\M} $line]} {
            lappend lines $call $call
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Splits the CPU of a clocked session into its transients and the rest, in
# seconds, as {transients N inside S outside S call S}. A call of the clock
# costs the session some CPU before its reading. The last two calls follow
# each other, so their difference is the cost of one call, which is taken
# out of the window of each transient and out of the rest for the others.
# CPU after the last call (the exit) is not counted.
proc tidemark::spice::clock_split {output {dir {}}} {
    set where [expr {$dir eq {} ? {} : "$dir: "}]
    set values {}
    foreach record [records $output] {
        if {[lindex $record 0] ne "clock"} continue
        if {[llength $record] != 2 || ![regexp {^[0-9]+$} [lindex $record 1]]} {
            tidemark::fail "${where}clock line 'TM [join $record]' is not a count of nanoseconds"
        }
        set value [lindex $record 1]
        if {[llength $values] > 0 && $value < [lindex $values end]} {
            tidemark::fail "${where}the clock goes back from [lindex $values end] to $value ns"
        }
        lappend values $value
    }
    set count [llength $values]
    if {$count < 2 || $count % 2 != 0} {
        tidemark::fail "${where}$count clock lines, not a pair for each transient and two at the end"
    }
    set transients [expr {($count - 2) / 2}]
    set windows 0
    foreach {before after} [lrange $values 0 end-2] {
        incr windows [expr {$after - $before}]
    }
    set call [expr {[lindex $values end] - [lindex $values end-1]}]
    set inside [expr {$windows - $transients * $call}]
    set outside [expr {[lindex $values end] - $windows - ($transients + 2) * $call}]
    return [dict create transients $transients inside [expr {$inside / 1e9}] outside [expr {$outside / 1e9}] \
        call [expr {$call / 1e9}]]
}

# RESULT LINES
# Decks echo 'TM key value ...' lines, and everything else in the output is
# ngspice's. Words are split on white space, so a stray brace or quote cannot
# break the list.
proc tidemark::spice::records {output} {
    set records {}
    foreach line [split $output \n] {
        if {[string match "TM *" $line]} {
            lappend records [lrange [regexp -all -inline {\S+} $line] 1 end]
        }
    }
    return $records
}

# A plain decimal number only. Tcl would read nan, inf and hexadecimal too, and
# nan stops expr with an error of its own.
proc tidemark::spice::number {text {what "ngspice value"}} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
        || abs(double($text)) == Inf} {
        tidemark::fail "$what '$text' is not a number"
    }
    return [expr {double($text)}]
}
