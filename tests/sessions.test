package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

# SET-UP
# One scratch build with the netlist of sg13g2_inv_1 at typ_1p20V_25C.
set scratch [scratch sessions]
file delete -force $scratch
set env(TIDEMARK_BUILD) $scratch
set netlist [tidemark::cdl::load sg13g2_inv_1]
set path [tidemark::store::write spice sg13g2_inv_1 typ_1p20V_25C fresh [tidemark::cdl::spice_text $netlist]]
set corner [tidemark::corner typ_1p20V_25C]
set header [tidemark::liberty::header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]]
set arcs [tidemark::arcs::discover $netlist [tidemark::switch::truth $netlist]]
set levels [tidemark::tables::levels $header 1.2]
set combinational {sense negative_unate type combinational}

proc inv_job {tag grid} {
    return [dict create tag $tag netlist $::netlist path $::path arcs $::arcs grid $grid]
}

# The worker count the suite was started with, which every test leaves as
# it found it
set jobs [expr {[info exists env(TIDEMARK_JOBS)] ? $env(TIDEMARK_JOBS) : {}}]

proc restore_jobs {} {
    if {$::jobs eq {}} {
        unset -nocomplain ::env(TIDEMARK_JOBS)
    } else {
        set ::env(TIDEMARK_JOBS) $::jobs
    }
}

proc simulate_fake {jobs settings} {
    set ::env(TIDEMARK_NGSPICE) [file join $::here cases runs_fake_ngspice.sh]
    dict for {name value} $settings {
        set ::env($name) $value
    }
    try {
        return [tidemark::tables::simulate $jobs $::corner $::header]
    } finally {
        foreach name [concat TIDEMARK_NGSPICE [dict keys $settings]] {
            unset -nocomplain ::env($name)
        }
        restore_jobs
    }
}

# SPLIT OF THE GRID
proc part_points {slews loads state part} {
    dict keys [tidemark::tables::points $slews $loads {} $state $part]
}

test sessions-split-1 {the first session and the three column sessions cover a 3 x 3 grid once each} -body {
    set slews {1e-11 2e-11 3e-11}
    set loads {1e-15 2e-15 4e-15}
    set parts {}
    foreach part {first 0 1 2} {
        lappend parts [part_points $slews $loads $::combinational $part]
    }
    set whole [part_points $slews $loads $::combinational {}]
    list [lindex $parts 0] [lindex $parts 2] \
        [expr {[lsort [concat {*}$parts]] eq [lsort $whole]}] [llength [concat {*}$parts]] [llength $whole]
} -result {{{0 0 rise} {0 0 fall} {0 1 rise} {0 1 fall} {0 2 rise} {0 2 fall}} {{1 1 rise} {1 1 fall} {2 1 rise} {2 1 fall}} 1 18 18}

test sessions-split-2 {a disable runs its one load in one column session, a grid of one slew has no column sessions, an enable runs its one edge} -body {
    set disable {sense positive_unate type three_state_disable output fall}
    set enable {sense negative_unate type three_state_enable output rise}
    list [part_points {1e-11 2e-11} {1e-15 2e-15} $disable first] [part_points {1e-11 2e-11} {1e-15 2e-15} $disable 0] \
        [part_points {1e-11 2e-11} {1e-15 2e-15} $disable 1] [part_points {1e-11} {1e-15 2e-15} $::combinational 1] \
        [part_points {1e-11 2e-11} {1e-15 2e-15} $enable 1]
} -result {{{0 0 rise}} {{1 0 rise}} {} {} {{1 1 fall}}}

# SESSION TEXT
# Lines of one point's block, from its start marker to its stop marker
proc block {text where} {
    set result {}
    set inside 0
    foreach line [split $text \n] {
        if {$line eq "echo TM start $where"} {
            set inside 1
        } elseif {$inside && $line eq "echo TM stop"} {
            break
        } elseif {$inside} {
            lappend result $line
        }
    }
    return $result
}

proc waits {text where} {
    lsearch -all -inline -regexp [block $text $where] {^let tm_(wait|step) =}
}

test sessions-text-1 {only the first point of the first session falls back, loads scale the first session, and a column reads the numbers it was handed} -body {
    set first [tidemark::tables::session {1e-11 1e-10} {1e-15 1e-14} $levels $combinational 1.2 first]
    set column [tidemark::tables::session {1e-11 1e-10} {1e-15 1e-14} $levels $combinational 1.2 1 \
        {rise {2.5e-11 1e-11} fall {3e-11 2e-11}}]
    list [waits $first {point 0 0 rise}] [waits $first {point 0 1 fall}] \
        [lsearch -all -inline -regexp [split $column \n] {^set tm_(settle|slew)_}] [waits $column {point 1 1 rise}]
} -result {{{let tm_wait = 1.0333333333333335e-9} {let tm_step = 0.2e-12}} {{let tm_wait = 3.3333333333333335e-11 + 3 * $tm_settle_fall * 10.0 + 1e-10} {let tm_step = max(0.2e-12, min(8.333333333333334e-13, $tm_slew_fall / 15))}} {{set tm_settle_rise = 2.5e-11} {set tm_slew_rise = 1e-11} {set tm_settle_fall = 3e-11} {set tm_slew_fall = 2e-11} {set tm_settle_rise = "$&tm_x"} {set tm_slew_rise = "$&transition"} {set tm_settle_fall = "$&tm_x"} {set tm_slew_fall = "$&transition"}} {{let tm_wait = 3.3333333333333337e-10 + 3 * $tm_settle_rise * 1.0 + 1e-10} {let tm_step = max(0.2e-12, min(8.333333333333334e-12, $tm_slew_rise / 15))}}}

test sessions-text-2 {each point alters the ramp and the load before its transient, with no alterparam or reset} -body {
    set text [tidemark::tables::session {1e-11 1e-10} {1e-15 1e-14} $levels $combinational 1.2 first]
    list [lsearch -all -inline -regexp [block $text {point 0 1 rise}] {^alter }] \
        [lsearch -all -inline -regexp [block $text {point 0 1 fall}] {^alter }] \
        [regexp -all -line {^(alterparam|reset)\M} $text]
} -result {{{alter @vin[pwl] = [ 0 0.0 100e-12 0.0 1.1666666666666668e-10 1.2 ]} {alter @cload[capacitance] = 1e-14}} {{alter @vin[pwl] = [ 0 1.2 100e-12 1.2 1.1666666666666668e-10 0.0 ]} {alter @cload[capacitance] = 1e-14}} 0}

test sessions-text-3 {the deck holds no parameter and starts at the first slew and load} -body {
    set deck [tidemark::tables::deck $netlist $corner $path {Y A {} combinational} $combinational $levels {1e-11 1e-10} {2e-15 1e-14}]
    list [regexp -all -line -nocase {^\.param} $deck] [regexp -all -inline -line {^(?:VIN|CLOAD) .*$} $deck]
} -result {0 {{VIN in 0 pwl(0 0 100e-12 0 1.1666666666666668e-10 1.20)} {CLOAD out 0 2e-15}}}

# AGAINST THE FORMER SESSION
# tests/cases/arc_reset.sp is the arc deck as it was before the split, with
# the ramp and load as parameters, and reset_session writes its control lines
# as they were: one session over the whole grid, each point referred to the
# lighter load in the first row and to the same load in the row before, and
# set by 'alterparam' and 'reset'. Combinational states only.
proc reset_session {slews loads levels state vdd} {
    foreach name {start settle guess finest coarsest} {
        set $name [set ::tidemark::tables::$name]
    }
    set tolerance [expr {$settle * $vdd}]
    set lines {}
    for {set j 0} {$j < [llength $loads]} {incr j} {
        foreach inputEdge {rise fall} {
            lappend lines "set tm_settle_${inputEdge}_$j = $guess" \
                "set tm_slew_${inputEdge}_$j = [expr {15.0 * $finest}]"
        }
    }
    foreach id [dict keys [tidemark::tables::points $slews $loads {} $state]] {
        lassign $id i j inputEdge
        set load [lindex $loads $j]
        set ramp [tidemark::tables::ramp $levels [lindex $slews $i] $inputEdge]
        set resolution [expr {max($finest, min($coarsest, $ramp / 20.0))}]
        set outputEdge [tidemark::tables::output_edge $state $inputEdge]
        set final [expr {$outputEdge eq "rise" ? $vdd : 0.0}]
        set from [expr {$inputEdge eq "rise" ? 0.0 : $vdd}]
        lappend lines "echo TM start point $i $j $inputEdge"
        if {$i == 0 && $j == 0} {
            lappend lines "let tm_wait = [expr {2.0 * $ramp + $guess}]" "let tm_step = $finest"
        } else {
            if {$i == 0} {
                set reference [expr {$j - 1}]
                set scale [expr {max(1.0, $load / [lindex $loads $reference])}]
            } else {
                set reference $j
                set scale 1.0
            }
            lappend lines \
                "let tm_wait = [expr {2.0 * $ramp}] + 3 * \$tm_settle_${inputEdge}_$reference * $scale + 1e-10" \
                "let tm_step = max($finest, min($resolution, \$tm_slew_${inputEdge}_$reference / 15))"
        }
        set low [dict get $levels lower_$outputEdge]
        set high [dict get $levels upper_$outputEdge]
        if {$outputEdge eq "rise"} {
            set transition "trig v(out) val=$low rise=1 targ v(out) val=$high rise=1"
        } else {
            set transition "trig v(out) val=$high fall=1 targ v(out) val=$low fall=1"
        }
        lappend lines \
            "let tm_stop = $start + $ramp + tm_wait" \
            "let tm_check = tm_stop - tm_step" \
            "set tm_stop = \"\$&tm_stop\"" "set tm_check = \"\$&tm_check\"" \
            "set tm_step = \"\$&tm_step\"" "set tm_wait = \"\$&tm_wait\"" \
            "alterparam from = $from" "alterparam to = [expr {$vdd - $from}]" "alterparam ramp = $ramp" \
            "alterparam cload = $load" reset \
            "let tm_end = 2 * tm_stop" "set tm_end = \"\$&tm_end\"" \
            {*}[tidemark::spice::transient \$tm_step \$tm_stop \$tm_end] \
            "meas tran ending find v(out) at=\$tm_check" \
            "if abs(ending - $final) < $tolerance" \
            "meas tran delay trig v(in) val=[dict get $levels input_$inputEdge] $inputEdge=1\
                targ v(out) val=[dict get $levels output_$outputEdge] $outputEdge=1" \
            "meas tran transition $transition" \
            "meas tran charge integ i(vin) from=0 to=\$tm_check" \
            "let tm_x = abs(delay) + transition" "set tm_settle_${inputEdge}_$j = \"\$&tm_x\"" \
            "set tm_slew_${inputEdge}_$j = \"\$&transition\"" \
            "echo TM point $i $j $inputEdge ok \$&delay \$&transition \$&charge" \
            else "echo TM point $i $j $inputEdge unsettled \$tm_wait" end "echo TM stop"
    }
    return [join $lines \n]
}

proc reset_tables {key state slews loads} {
    lassign $key pin related side
    lassign [tidemark::tables::connections $::netlist $pin $related $side 1.2 "side state"] nodes sides
    set deck [tidemark::spice::fill [tidemark::read_file [file join $::here cases arc_reset.sp]] [dict create \
        CELL sg13g2_inv_1 RELATED $related SIDE "no side inputs" CORNER typ_1p20V_25C \
        SECTION [dict get $::corner section] NETLIST $::path TEMP [dict get $::corner temp] VDD 1.2 \
        SIDES [join $sides \n] INPUT in OUTPUT out START $::tidemark::tables::start \
        RAMP [tidemark::tables::ramp $::levels [lindex $slews 0] rise] CLOAD [lindex $loads 0] \
        PORTS [join $nodes] HOLD "* no hold on the output" \
        POINTS [reset_session $slews $loads $::levels $state 1.2]]]
    set dir [file join $::scratch reset]
    tidemark::spice::prepare $dir $deck
    lassign [tidemark::tables::results [tidemark::spice::run $dir] $dir] done unsettled
    if {[dict size $unsettled] > 0} {
        error "the former session left [dict keys $unsettled] unsettled"
    }
    return [dict get [tidemark::tables::assemble $done $state $slews $loads $::levels 1.2] tables]
}

# Within 0.5% of the former value or 0.1 ps, whichever is larger (values in ns)
proc agrees {value former} {
    expr {abs($value - $former) <= max(0.005 * abs($former), 1e-4)}
}

# Values of every table that fall outside the bound, as {table i j}
proc disagreements {tables formers} {
    set result {}
    dict for {name rows} $formers {
        foreach row $rows other [dict get $tables $name] i [lsearch -all $rows *] {
            foreach former $row value $other j [lsearch -all $row *] {
                if {![agrees $value $former]} {
                    lappend result [list $name $i $j]
                }
            }
        }
    }
    return $result
}

# inv_1 on a 4 x 4 grid taken from its committed grid, both edges, delay and
# slew. The bound is about three times the largest difference we measured
# when choosing it (1.49 ps, 0.16%, at 0.6408 ns and 0.3 pF). The lightest
# load ran the same steps in both flows and agreed exactly. (Measured with
# rows split off the lightest load; every point now refers to the same
# neighbour in both flows.) The same
# comparison must reject a grid in which every load reads its lightest
# load's value, as 'alterparam' without a 'reset' gives (44.37 ps against
# 84.27 ps for sg13g2_buf_8 at 0.1 pF), and one with every value doubled.
test sessions-compare-1 {inv_1 tables of the split sessions against the former whole-grid session} -body {
    set slews {1.86e-11 1.353e-10 6.408e-10 2.5074e-9}
    set loads {1e-15 1.22e-14 6.48e-14 3e-13}
    set grid [list index_1 {0.0186 0.1353 0.6408 2.5074} index_2 {0.001 0.0122 0.0648 0.3}]
    set key {Y A {} combinational}
    set tables [dict get [tidemark::tables::simulate [list [inv_job inv $grid]] $corner $header] inv states $key tables]
    set formers [reset_tables $key $combinational $slews $loads]
    set lightest [dict map {name rows} $tables {lmap row $rows {lrepeat [llength $row] [lindex $row 0]}}]
    set doubled [dict map {name rows} $tables {lmap row $rows {lmap value $row {expr {2.0 * $value}}}}]
    list [llength [concat {*}[dict values $formers]]] [llength [concat {*}[concat {*}[dict values $formers]]]] \
        [disagreements $tables $formers] [llength [disagreements $lightest $formers]] [llength [disagreements $doubled $formers]]
} -result {16 64 {} 48 64}

# RESULTS AT ANY WORKER COUNT AND START
# The former start, in which a column session waits for the end of the whole
# first session: each line of a session reaches the tables only once the
# session has ended, just before its end is reported.
proc at_session_end {script} {
    rename ::tidemark::pool::run ::tidemark::pool::streamed_run
    proc ::tidemark::pool::run {dirs args} {
        set line [dict get $args -line]
        set finished [dict get $args -finished]
        dict unset args -line
        ::tidemark::pool::streamed_run $dirs {*}$args -finished [list ::replay $line $finished]
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::tidemark::pool::run {}
        rename ::tidemark::pool::streamed_run ::tidemark::pool::run
    }
}

proc replay {line finished dir code output} {
    set more {}
    foreach text [split [string trimright $output \n] \n] {
        lappend more {*}[{*}$line $dir $text]
    }
    lappend more {*}[{*}$finished $dir $code $output]
    return $more
}

# Every deck of the inv A_Y state, by its folder under the state's folder
proc inv_decks {} {
    set runs [tidemark::store::run_dir tables $::corner inv A_Y]
    set texts {}
    foreach deck [lsort [glob -directory $runs */*/deck.sp]] {
        lappend texts [string range $deck [string length $runs] end] [tidemark::read_file $deck]
    }
    return $texts
}

# Each outcome of the list with its decks against the first
proc same_as_first {outcomes} {
    lassign [lindex $outcomes 0] tables decks
    lmap outcome [lrange $outcomes 1 end] {
        list [expr {[lindex $outcome 0] eq $tables}] [expr {[lindex $outcome 1] eq $decks}]
    }
}

# Launches of sessions and ends of runs (the pool writing a run's output),
# in the order they happened
proc events {script} {
    set ::events {}
    set launch {apply {{command op} {lappend ::events "launch [lindex $command 3] [lindex $command 4]"}}}
    set end {apply {{command op} {
        set path [lindex $command 1]
        if {[file tail $path] eq "output.txt"} {
            set dir [file dirname $path]
            lappend ::events "end [file tail [file dirname $dir]] [string range [file tail $dir] 5 end]"
        }
    }}}
    trace add execution tidemark::tables::launch enter $launch
    trace add execution tidemark::write_file enter $end
    try {
        uplevel 1 $script
    } finally {
        trace remove execution tidemark::tables::launch enter $launch
        trace remove execution tidemark::write_file enter $end
    }
    return $::events
}

# Whether column 0 was launched before the run of the first session's last
# round ended
proc column_before_end {order} {
    set round [lindex [lsearch -all -inline $order "launch first *"] end end]
    expr {[lsearch $order "launch 0 0"] < [lsearch $order "end first $round"]}
}

test sessions-jobs-1 {inv_1 in ngspice: one worker and three, and three with each column started at the end of the first session, give the same decks and tables} -body {
    set grid {index_1 {0.0186 0.1 0.5} index_2 {0.001 0.01 0.05}}
    set outcomes {}
    foreach {count start} {1 streamed 3 streamed 3 end} {
        set ::env(TIDEMARK_JOBS) $count
        set script {tidemark::tables::simulate [list [inv_job inv $grid]] $corner $header}
        if {$start eq "end"} {
            set outcome [at_session_end $script]
        } else {
            set outcome [eval $script]
        }
        lappend outcomes [list [dict get $outcome inv states] [inv_decks]]
    }
    list [same_as_first $outcomes] [lmap {name text} [lindex $outcomes 0 1] {set name}]
} -cleanup {
    restore_jobs
} -result {{{1 1} {1 1}} {/column0/round0/deck.sp /column1/round0/deck.sp /column2/round0/deck.sp /first/round0/deck.sp}}

# On one worker the streamed start queues column 0 while the run of the
# first session's last round goes on, and the former start only once that
# run has ended. The stand-in settles every edge in round 0, or in round 3
# under FAKE_SETTLE 8e-9.
test sessions-stream-1 {the stand-in: streamed and at the end of the first session, on one worker and three, with and without reruns, the same decks and tables} -body {
    set grid {index_1 {0.0186 0.1 0.5} index_2 {0.001 0.01 0.1}}
    set results {}
    foreach settle {0 8e-9} {
        set outcomes {}
        set orders {}
        foreach {count start} {1 streamed 1 end 3 streamed 3 end} {
            set script [list simulate_fake [list [inv_job inv $grid]] [list FAKE_SETTLE $settle TIDEMARK_JOBS $count]]
            if {$start eq "end"} {
                set script [list at_session_end $script]
            }
            set order [events {set outcome [eval $script]}]
            lappend outcomes [list [dict get $outcome inv states] [inv_decks]]
            if {$count == 1} {
                lappend orders [column_before_end $order]
            }
        }
        lappend results [same_as_first $outcomes] $orders [llength [lindex $outcomes 0 1]]
    }
    set results
} -cleanup {
    restore_jobs
} -result {{{1 1} {1 1} {1 1}} {1 0} 8 {{1 1} {1 1} {1 1}} {1 0} 32}

# The stand-in's delay is 15 ps, plus 1 ps per fF, plus a tenth of the ramp
# (31 ps at 0.0186 ns), plus 2 ps for a falling input, and its transition
# 10 ps plus 2 ps per fF. Each column is handed the delay plus the transition
# as settling time and the transition as slew.
test sessions-handed-1 {each column session is handed its own load's settling time and slew at the fastest slew} -body {
    simulate_fake [list [inv_job inv {index_1 {0.0186 0.1} index_2 {0.001 0.01 0.1}}]] {FAKE_SETTLE 0}
    lmap column {0 1 2} {
        set deck [tidemark::read_file [tidemark::store::run_dir tables $::corner inv A_Y column$column round0 deck.sp]]
        regexp -all -inline -line {^set tm_\w+ = [0-9.e+-]+$} $deck
    }
} -result {{{set tm_settle_rise = 3.11e-11} {set tm_slew_rise = 1.2e-11} {set tm_settle_fall = 3.31e-11} {set tm_slew_fall = 1.2e-11}} {{set tm_settle_rise = 5.81e-11} {set tm_slew_rise = 3e-11} {set tm_settle_fall = 6.01e-11} {set tm_slew_fall = 3e-11}} {{set tm_settle_rise = 3.281e-10} {set tm_slew_rise = 2.1e-10} {set tm_settle_fall = 3.301e-10} {set tm_slew_fall = 2.1e-10}}}

# STREAMED START
# inv_1 on a 2 x 3 grid set up as simulate sets it up, with the first
# session's deck written and not run. heard hands the lines to the tables as
# the pool would and returns, for each line, the columns it started.
proc stream_run {} {
    set queue [tidemark::tables::begin [list [inv_job inv {index_1 {0.0186 0.1} index_2 {0.001 0.01 0.1}}]] $::corner $::header]
    return [lindex $queue 0]
}

proc heard {dir lines} {
    lmap line $lines {
        lmap column [tidemark::tables::arrived $dir $line] {file tail [file dirname $column]}
    }
}

test sessions-bound-1 {a column session starts on the second edge of its load at the fastest slew and not on the first, in either order} -body {
    set first [stream_run]
    list [heard $first {{TM point 0 1 rise ok 2.81e-11 3e-11 -4.5e-15} {TM point 0 1 fall ok 3.01e-11 3e-11 -4.5e-15}}] \
        [heard $first {{TM point 0 2 fall ok 1.201e-10 2.1e-10 -4.5e-15} {TM point 0 2 rise ok 1.181e-10 2.1e-10 -4.5e-15}}]
} -cleanup {
    set ::tidemark::tables::run {}
} -result {{{} column1} {{} column2}}

test sessions-stream-2 {an unsettled or garbled edge, another row, a load past the grid and a repeated edge start nothing, and the handed values are the ones heard} -body {
    set first [stream_run]
    set started [heard $first {
        {TM point 0 0 rise ok 1.91e-11 1.2e-11 -4.5e-15}
        {TM point 0 0 fall unsettled 1.062e-09}
        {TM point 0 0 fall ok nan 1.2e-11 -4.5e-15}
        {TM point 0 0 fall ok 2.11e-11 1.2e-11}
        {TM point 1 0 fall ok 2.11e-11 1.2e-11 -4.5e-15}
        {TM point 0 3 rise ok 2.11e-11 1.2e-11 -4.5e-15}
        {TM point 0 3 fall ok 2.11e-11 1.2e-11 -4.5e-15}
        {TM point 0 0 fall ok 2.11e-11 1.2e-11 -4.5e-15}
        {TM point 0 0 fall ok 2.11e-11 1.2e-11 -4.5e-15}
    }]
    set deck [tidemark::read_file [file join [file dirname [file dirname $first]] column0 round0 deck.sp]]
    list $started [regexp -all -inline -line {^set tm_\w+ = [0-9.e+-]+$} $deck]
} -cleanup {
    set ::tidemark::tables::run {}
} -result {{{} {} {} {} {} {} {} column0 {}} {{set tm_settle_rise = 3.11e-11} {set tm_slew_rise = 1.2e-11} {set tm_settle_fall = 3.31e-11} {set tm_slew_fall = 1.2e-11}}}

test sessions-stream-3 {a first session that printed a fault line, or that failed, starts no column, and a column session's lines start nothing} -body {
    set first [stream_run]
    set faulted [heard $first {
        {Warning: singular matrix:  check node out}
        {TM point 0 0 rise ok 1.91e-11 1.2e-11 -4.5e-15}
        {TM point 0 0 fall ok 2.11e-11 1.2e-11 -4.5e-15}
    }]
    set first [stream_run]
    dict set ::tidemark::tables::run failed {inv {Y A {} combinational}} first "failed"
    set failed [heard $first {{TM point 0 0 rise ok 1.91e-11 1.2e-11 -4.5e-15} {TM point 0 0 fall ok 2.11e-11 1.2e-11 -4.5e-15}}]
    set first [stream_run]
    set column [tidemark::tables::launch inv {Y A {} combinational} 1 0 {rise {3e-11 1e-11} fall {3e-11 1e-11}} {}]
    set other [heard $column {{TM point 0 0 rise ok 1.91e-11 1.2e-11 -4.5e-15} {TM point 0 0 fall ok 2.11e-11 1.2e-11 -4.5e-15}}]
    list $faulted $failed $other
} -cleanup {
    set ::tidemark::tables::run {}
} -result {{{} {} {}} {{} {}} {{} {}}}

# QUEUE ORDER
# The ramp at 0.1 ns is 166.7 ps, so a column handed a slew of 12 ps and a
# settling time of 30 ps steps at most 0.8 ps up to 790 ps (987.5 steps an
# edge), and one handed 210 ps and 330 ps at most 8.33 ps up to 1690 ps
# (202.8). A rerun with a fixed wait of 2 ns steps at most 1 ps.
test sessions-order-1 {a column's length follows its handed slew and settling time, a rerun's its fixed wait, and a first session comes before all} -body {
    set slews {1.86e-11 1e-10}
    set asked [tidemark::tables::points $slews {1e-15 1e-13} {} $combinational 0]
    set light [tidemark::tables::estimate $levels $slews $asked {rise {3e-11 1.2e-11} fall {3e-11 1.2e-11}}]
    set heavy [tidemark::tables::estimate $levels $slews $asked {rise {3.3e-10 2.1e-10} fall {3.3e-10 2.1e-10}}]
    set rerun [tidemark::tables::estimate $levels $slews {{1 0 rise} 2e-9} {}]
    set first [stream_run]
    list [format %.1f $light] [format %.1f $heavy] [format %.1f $rerun] [tidemark::tables::length $first]
} -cleanup {
    set ::tidemark::tables::run {}
} -result {1975.0 405.6 2266.7 Inf}

# FAILURES
# The choice made at the end of a run, from failures recorded as runs ended
proc failure_of {failures} {
    set ::tidemark::tables::run [dict create info {job {states {A {} B {}}}} failed {}]
    foreach {key part message} $failures {
        dict set ::tidemark::tables::run failed [list job $key] $part $message
    }
    return [tidemark::tables::first_failure job]
}

test sessions-failure-1 {the first failure in state and session order wins, in either order of ending} -body {
    list [failure_of {B first b-first A 10 a-row10 A 2 a-row2}] [failure_of {A 2 a-row2 A 10 a-row10 B first b-first}] \
        [failure_of {A 1 a-row1 A first a-first}] [failure_of {B 0 b-row0}] [failure_of {}]
} -cleanup {
    set ::tidemark::tables::run {}
} -result {a-row2 a-row2 a-first b-row0 {}}

# PROGRESS
test sessions-progress-1 {one line when the arc state ends} -body {
    simulate_fake [list [inv_job inv {index_1 {0.0186 0.1} index_2 {0.001 0.01}}]] {FAKE_SETTLE 0}
    return
} -errorOutput "tables: inv A_Y done, 8 of 8 transients, 0 left\n"

test sessions-progress-2 {reruns add to the count, and a failed state says so and drops the columns it never ran} -body {
    simulate_fake [list [inv_job inv {index_1 {0.0186 0.1} index_2 {0.001 0.01}}]] {FAKE_SETTLE 8e-9}
    simulate_fake [list [inv_job inv {index_1 {0.0186 0.1} index_2 {0.001 0.01}}]] {FAKE_SETTLE 1}
    return
} -errorOutput "tables: inv A_Y done, 32 of 32 transients, 0 left\ntables: inv A_Y failed, 16 of 16 transients, 0 left\n"

# On one worker the first sessions run in job order, and then the columns,
# longest first. Column 0 of either job (1 fF) is handed the faster slew and
# runs before both columns 1 (10 fF), inv's first at the tie.
test sessions-progress-3 {two jobs on one worker, counted over the whole run} -body {
    set grid {index_1 {0.0186 0.1} index_2 {0.001 0.01}}
    simulate_fake [list [inv_job inv $grid] [inv_job other $grid]] {FAKE_SETTLE 0 TIDEMARK_JOBS 1}
    return
} -cleanup {
    restore_jobs
} -errorOutput "tables: inv A_Y done, 14 of 16 transients, 2 left\ntables: other A_Y done, 16 of 16 transients, 0 left\n"

# POOL
# Folders whose deck the stand-in answers with one point line each
proc pool_folders {names} {
    set result {}
    foreach name $names {
        set dir [file join $::scratch pool $name]
        file mkdir $dir
        tidemark::write_file [file join $dir deck.sp] "echo TM start point 0 0 rise\necho TM point 0 0 rise ok 1 2 3\necho TM stop\n"
        lappend result $dir
    }
    return $result
}

proc pool_run {dirs args} {
    if {![info exists ::env(TIDEMARK_NGSPICE)]} {
        set ::env(TIDEMARK_NGSPICE) [file join $::here cases runs_fake_ngspice.sh]
    }
    try {
        set outcomes [tidemark::pool::run $dirs {*}$args]
    } finally {
        unset ::env(TIDEMARK_NGSPICE)
    }
    return [dict map {dir outcome} $outcomes {
        lassign $outcome code output
        list $code [lsearch -all -inline -not [split $output \n] {TM cpu *}]
    }]
}

proc pool_seen {dir code output} {
    lappend ::seen [file tail $dir]
    if {[file tail $dir] eq "a"} {
        return [pool_folders c]
    }
    return {}
}

proc pool_ended {dir code output} {
    lappend ::seen [file tail $dir]
    return {}
}

test sessions-pool-1 {each folder is reported once as it ends, and the folders returned run too} -body {
    set ::seen {}
    set outcomes [pool_run [pool_folders {a b}] -finished ::pool_seen]
    list [lsort $::seen] [lsort [lmap dir [dict keys $outcomes] {file tail $dir}]] [lsort -unique [dict values $outcomes]]
} -cleanup {
    file delete -force [file join $scratch pool]
} -result {{a b c} {a b c} {{0 {{TM start point 0 0 rise} {TM point 0 0 rise ok 1.5e-11 1e-11 -4.5e-15} {TM stop} {}}}}}

test sessions-pool-2 {the results of the given folders are the same with and without a callback} -body {
    set plain [pool_run [pool_folders {a b}]]
    set ::seen {}
    set called [pool_run [pool_folders {a b}] -finished ::pool_seen]
    set called [dict remove $called [file join $scratch pool c]]
    list [expr {[lsort -stride 2 $plain] eq [lsort -stride 2 $called]}] [dict size $plain]
} -cleanup {
    file delete -force [file join $scratch pool]
} -result {1 2}

test sessions-pool-3 {an error in either callback stops the run with its trace} -body {
    set outcomes {}
    foreach option {-finished -line} {
        try {
            pool_run [pool_folders {a b}] $option [list apply {args {error "injected fault"}}]
            lappend outcomes "no error"
        } on error {message options} {
            lappend outcomes [list $message [string match "*tidemark::pool::run*" [dict get $options -errorinfo]]]
        }
    }
    list $outcomes [dict size [pool_run [pool_folders {d}]]]
} -cleanup {
    file delete -force [file join $scratch pool]
} -result {{{{injected fault} 1} {{injected fault} 1}} 1}

# On one worker the folders end in the order they start.
proc pool_order {lengths} {
    set ::seen {}
    set ::env(TIDEMARK_JOBS) 1
    pool_run [pool_folders [dict keys $lengths]] -length [list apply {{lengths dir} {
        dict get $lengths [file tail $dir]
    }} $lengths] -finished ::pool_ended
    return $::seen
}

test sessions-pool-4 {the longest waiting folder starts first, in either order given, and equals in queue order} -body {
    list [pool_order {a 1 b 3 d 2}] [pool_order {a 3 b 1 d 2}] [pool_order {a 2 b 2 d Inf}] [pool_order {a 1 b 1 d 1}]
} -cleanup {
    restore_jobs
    file delete -force [file join $scratch pool]
} -result {{b d a} {a d b} {d a b} {a b d}}

# A stand-in that breaks its second line between two writes
proc split_ngspice {} {
    set path [file join $::scratch pool split.sh]
    file mkdir [file dirname $path]
    tidemark::write_file $path "#!/bin/sh\nprintf 'TM one\\nTM two'\nsleep 0.1\nprintf ' halves\\nTM three\\n'\n"
    file attributes $path -permissions 0755
    return $path
}

test sessions-pool-5 {each whole line reaches -line once and in order before the end of its run, and the folders it returns run} -body {
    set ::seen {}
    set ::lines {}
    set ::env(TIDEMARK_NGSPICE) [split_ngspice]
    set outcomes [pool_run [pool_folders a] -finished ::pool_ended -line [list apply {{dir line} {
        lappend ::lines "[file tail $dir]: $line"
        if {[file tail $dir] eq "a" && $line eq "TM three"} {
            return [pool_folders b]
        }
    }}]]
    list [lsearch -all -inline -not $::lines {* TM cpu *}] $::seen [dict size $outcomes]
} -cleanup {
    file delete -force [file join $scratch pool]
} -result {{{a: TM one} {a: TM two halves} {a: TM three} {b: TM one} {b: TM two halves} {b: TM three}} {a b} 2}

# CPU CLOCK
test sessions-clock-1 {a clock call goes before and after every transient and twice before the control block ends} -body {
    tidemark::spice::clocked "* deck\n.control\nset num_threads=1\ntran 1p 2n 0 1p\nmeas tran x find v(a) at=1n\ntran 1p 3n 0 1p\n.endc\n.end" /b/clock.sh
} -result "* deck\n.control\nset num_threads=1\nshell sh /b/clock.sh\ntran 1p 2n 0 1p\nshell sh /b/clock.sh\nmeas tran x find v(a) at=1n\nshell sh /b/clock.sh\ntran 1p 3n 0 1p\nshell sh /b/clock.sh\nshell sh /b/clock.sh\nshell sh /b/clock.sh\n.endc\n.end"

# Two transients of 200 ns and 190 ns of window, calls of 10 ns, and a
# session of none
test sessions-clock-2 {the windows less one call each are inside, the rest less the other calls is outside} -body {
    list [tidemark::spice::clock_split "TM clock 100\nnoise\nTM clock 300\nTM clock 310\nTM clock 500\nTM clock 520\nTM clock 530"] \
        [tidemark::spice::clock_split "TM clock 100\nTM clock 130"]
} -result {{transients 2 inside 3.7e-7 outside 1e-7 call 1e-8} {transients 0 inside 0.0 outside 7e-8 call 3e-8}}

test sessions-clock-3 {no clock line, an odd count, a garbled or missing reading and a clock that goes back each fail} -body {
    lmap output {
        "TM point 0 0 rise ok 1 2 3"
        "TM clock 100"
        "TM clock 100\nTM clock 300\nTM clock 310"
        "TM clock 100\nTM clock 300\nTM clock 3.1e2\nTM clock 320"
        "TM clock 100\nTM clock 300\nTM clock none\nTM clock 320"
        "TM clock 100\nTM clock 300\nTM clock 310 320\nTM clock 330"
        "TM clock 100\nTM clock 300\nTM clock 290\nTM clock 320"
    } {
        try {
            tidemark::spice::clock_split $output run
        } trap TIDEMARK {message} {
            set message
        }
    }
} -result {{run: 0 clock lines, not a pair for each transient and two at the end} {run: 1 clock lines, not a pair for each transient and two at the end} {run: 3 clock lines, not a pair for each transient and two at the end} {run: clock line 'TM clock 3.1e2' is not a count of nanoseconds} {run: clock line 'TM clock none' is not a count of nanoseconds} {run: clock line 'TM clock 310 320' is not a count of nanoseconds} {run: the clock goes back from 300 to 290 ns}}

unset env(TIDEMARK_BUILD)
file delete -force $scratch
cleanupTests
