package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

# A table of q = x*y + 3x + y on an uneven grid. Every corner differs, the
# function is bilinear within each cell, so interpolation must return it
# exactly, and a swapped axis or corner gives another number.
set index1 {1 2 4}
set index2 {10 20 40}
set matrix [lmap x $index1 {lmap y $index2 {expr {$x * $y + 3 * $x + $y}}}]

# INTERPOLATION
test tables-bilinear-1 {off the grid in both axes, first interval} -body {
    tidemark::tables::bilinear $index1 $index2 $matrix 1.5 15
} -result 42.0

test tables-bilinear-2 {off the grid in both axes, last interval of both} -body {
    tidemark::tables::bilinear $index1 $index2 $matrix 3 30
} -result 129.0

test tables-bilinear-3 {off the grid in one axis, on it in the other} -body {
    list [tidemark::tables::bilinear $index1 $index2 $matrix 2 25] [tidemark::tables::bilinear $index1 $index2 $matrix 1.25 40]
} -result {81.0 93.75}

test tables-bilinear-4 {on the last grid point} -body {
    tidemark::tables::bilinear $index1 $index2 $matrix 4 40
} -result 212.0

test tables-bilinear-5 {a point past the index fails} -body {
    tidemark::tables::bilinear $index1 $index2 $matrix 4.01 20
} -returnCodes error -result {4.01 lies outside the index 1 to 4}

test tables-bilinear-6 {a point below the index fails} -body {
    tidemark::tables::bilinear $index1 $index2 $matrix 2 9
} -returnCodes error -result {9 lies outside the index 10 to 40}

# REFINEMENT THRESHOLD
# One state whose centre table differs from the interpolated value by a chosen
# error. The grid 0..1 ns by 0..1 pF has one cell with centre (0.5, 0.5).
proc one_cell {corner centre} {
    set grid {index_1 {0 1} index_2 {0 1}}
    set tables [dict create cell_rise [list [list $corner $corner] [list $corner $corner]]]
    set states [dict create key [dict create tables $tables]]
    set centres [dict create key [dict create tables [dict create cell_rise [list [list $centre]]]]]
    return [llength [tidemark::tables::misses $grid $states $centres]]
}

test tables-misses-1 {2.5% just inside and just past, on a 100 ps value} -body {
    list [one_cell 0.1 0.1024] [one_cell 0.1 0.1026]
} -result {0 1}

test tables-misses-2 {1 ps just inside and just past, on a 10 ps value} -body {
    list [one_cell 0.010 0.0109] [one_cell 0.010 0.0111]
} -result {0 1}

test tables-misses-3 {the error is taken against the simulated centre on either side} -body {
    list [one_cell 0.1026 0.1] [one_cell 0.1 0.0974]
} -result {1 1}

# Two cells that miss by unequal amounts; the worse one's midpoints come first
# whatever the order of the list, and the axis cap stops at six added points.
test tables-refine-1 {worst miss first, given first or last} -body {
    set kit {index_1 {0 1 2} index_2 {0 1 2}}
    set small {0 0 1.5 2.0 cell_rise key}
    set large {1 1 9.0 6.0 cell_rise key}
    set first [tidemark::tables::refine $kit $kit [list $large $small] 1]
    set last [tidemark::tables::refine $kit $kit [list $small $large] 1]
    list [dict get $first index_1] [dict get $last index_1] [dict get $last index_2]
} -result {{0 1 1.5 2} {0 1 1.5 2} {0 1 1.5 2}}

test tables-refine-2 {no axis gains more than six points over the kit grid} -body {
    set kit {index_1 {0 1} index_2 {0 1}}
    set grid {index_1 {0 0.125 0.25 0.375 0.5 0.75 1} index_2 {0 1}}
    set refined [tidemark::tables::refine $grid $kit {{0 0 2.0 3.0 cell_rise key} {5 0 2.0 3.0 cell_rise key}}]
    list [llength [dict get $refined index_1]] [dict get $refined index_2]
} -result {8 {0 0.5 1}}

# GRID FILES
test tables-grid-1 {a garbled committed grid fails} -setup {
    set path [file join $::tidemark::home config grids tidemark_test_cell.tcl]
    tidemark::write_file $path "set index_1 {0.1 0.05}\nset index_2 {0.001 0.01}\n"
} -body {
    tidemark::tables::grid tidemark_test_cell {}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*index_1 is not a rising list of numbers}

# RESULT LINES
test tables-results-1 {a point line with a missing value fails} -body {
    tidemark::tables::results "TM point 0 0 rise ok 1e-10 2e-11" run
} -returnCodes error -result {run: point 0 0 rise has 2 values, not 3}

test tables-results-2 {an unparsed status fails} -body {
    tidemark::tables::results "TM point 0 1 fall maybe" run
} -returnCodes error -result {run: point 0 1 fall: unparsed status 'maybe'}

test tables-results-3 {an unparsed edge fails} -body {
    tidemark::tables::results "TM point 0 1 up ok 1 2 3" run
} -returnCodes error -result {run: point 0 1: unparsed edge 'up'}

test tables-results-4 {unsettled edges come back with their wait} -body {
    set unsettled [lindex [tidemark::tables::results "TM point 0 0 rise ok 1 2 3\nTM point 2 3 fall unsettled 4E-09" run] 1]
    list [dict keys $unsettled] [expr {[dict get $unsettled {2 3 fall}] == 4e-9}]
} -result {{{2 3 fall}} 1}

# EDGES AND RAMPS
test tables-assemble-1 {a negative-unate state puts the rising input edge in the fall tables} -body {
    set levels [tidemark::tables::levels {input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1} 1.2]
    set state [tidemark::tables::assemble {{0 0} {rise {1e-10 2e-11 -1.2e-15} fall {3e-10 4e-11 2.4e-15}}} \
        negative_unate {1e-11} {1e-15} $levels 1.2]
    list [dict get $state tables cell_fall] [dict get $state tables cell_rise] \
        [dict get $state tables fall_transition] [dict get $state rise_capacitance] [dict get $state fall_capacitance]
} -result {0.1 0.3 0.02 0.001 0.002}

test tables-assemble-2 {a point without its falling edge fails} -body {
    tidemark::tables::assemble {{0 0} {rise {1e-10 2e-11 -1.2e-15}}} positive_unate {1e-11} {1e-15} {derate 1} 1.2
} -returnCodes error -result {point 0 0 has no fall edge}

test tables-ramp-1 {a 60 ps slew between 20% and 80% is a 100 ps rail-to-rail ramp} -body {
    set levels {derate 1 span_rise 0.6 span_fall 0.6}
    format %.4g [tidemark::tables::ramp $levels 60e-12 rise]
} -result 1e-10

# RUN CHECKS
# The fault lines are copied from ngspice 45 output: the two decks
# tests/cases/runs_singular.sp and runs_timestep.sp, and a deck that names a
# section missing from cornerMOSlv.lib.
proc check_message {output code} {
    try {
        tidemark::spice::check run $output $code
    } trap TIDEMARK {message} {
        return $message
    }
    return ok
}

proc run_message {name deck} {
    set dir [file join [scratch check] $name]
    try {
        tidemark::spice::prepare $dir $deck
        tidemark::spice::run $dir
    } trap TIDEMARK {message} {
        return [string map [list $dir DIR] $message]
    } finally {
        file delete -force [scratch check]
    }
    return ok
}

test tables-check-1 {an error line, a failed measure and a non-zero exit each fail a run, and a clean run passes} -body {
    list [check_message "x\nError: measure d1 out of interval\n" 0] \
        [check_message " meas tran d1 trig v(in) failed!\n" 0] \
        [check_message "fine\n" 3] [check_message "fine\n" 0]
} -result {{run: ngspice: Error: measure d1 out of interval} {run: ngspice: meas tran d1 trig v(in) failed!} {run: ngspice exited with 3} ok}

test tables-check-2 {singular-matrix and timestep lines fail the point they came under} -body {
    lmap text {
        {Warning: singular matrix:  check node v1#branch}
        {doAnalyses: TRAN:  Timestep too small; time = 1.87113e-09, timestep = 1.25e-24: trouble with node "a"}
        {Error: Transient op failed, timestep too small}
        {tran simulation(s) aborted}
    } {
        check_message "TM start point 0 0 rise\nNote: x\nTM stop\nTM start point 1 0 fall\n$text\n\nTM stop\n" 0
    }
} -result {{run: point 1 0 fall: ngspice: Warning: singular matrix:  check node v1#branch} {run: point 1 0 fall: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.87113e-09, timestep = 1.25e-24: trouble with node "a"} {run: point 1 0 fall: ngspice: Error: Transient op failed, timestep too small} {run: point 1 0 fall: ngspice: tran simulation(s) aborted}}

test tables-check-3 {fault lines match in any case, and notes of a good run pass} -body {
    list [check_message "WARNING: SINGULAR MATRIX:  check node out\n" 0] \
        [check_message "error: no such vector\n" 0] \
        [check_message "Note: Starting dynamic gmin stepping\n Reference value :  1.18190e-09\nNote: Transient op finished successfully\nNote: Simulation executed from .control section \n" 0]
} -result {{run: ngspice: WARNING: SINGULAR MATRIX:  check node out} {run: ngspice: error: no such vector} ok}

test tables-check-4 {a fault outside every point is reported without one, and the first fault wins} -body {
    list [check_message "Error: before\nTM start point 0 0 rise\nError: during\nTM stop\n" 0] \
        [check_message "TM start point 0 0 rise\nTM stop\nError: after\n" 0]
} -result {{run: ngspice: Error: before} {run: ngspice: Error: after}}

test tables-check-5 {a non-zero exit carries ngspice's own error lines, each once, four at most} -body {
    list [check_message "ERROR, library file cornerMOSlv.lib, section definition mos_xx not found\n\nERROR: fatal error in ngspice, exit(1)\nCommand exited with non-zero status 1\nTM cpu 0.12 0.01\n" 1] \
        [check_message "Error: Could not find include file /x.sp\n    While reading deck.sp\n\nERROR: fatal error in ngspice, exit(1)\n" 1] \
        [check_message "TM start point 0 1 rise\nhi\nCommand terminated by signal 11\nTM cpu 0.00 0.00\n" 139] \
        [check_message "TM start point 0 1 rise\nError: a\nError: b\nError: a\nError: c\nError: d\n" 1] \
        [check_message "Error: a\nError: b\nError: c\nError: d\nError: e\n" 1] \
        [check_message "" "killed by SIGKILL"]
} -result {{run: ngspice exited with 1: ERROR, library file cornerMOSlv.lib, section definition mos_xx not found; ERROR: fatal error in ngspice, exit(1)} {run: ngspice exited with 1: Error: Could not find include file /x.sp While reading deck.sp; ERROR: fatal error in ngspice, exit(1)} {run: point 0 1 rise: ngspice exited with 139: Command terminated by signal 11} {run: point 0 1 rise: ngspice exited with 1: Error: a; Error: b; Error: c; Error: d} {run: ngspice exited with 1: Error: a; Error: b; Error: c; Error: d; and 1 more} {run: ngspice was killed by SIGKILL}}

test tables-check-6 {ngspice 45 warns of a singular matrix under the point that ran the operating point} -body {
    run_message singular [tidemark::read_file [file join $here cases runs_singular.sp]]
} -result {DIR: point 0 1 rise: ngspice: Warning: singular matrix:  check node b}

test tables-check-7 {ngspice 45 stops a runaway transient on a too small timestep and goes on} -body {
    run_message timestep [tidemark::read_file [file join $here cases runs_timestep.sp]]
} -result {DIR: point 0 0 fall: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.87113e-09, timestep = 1.25e-24: trouble with node "a"}

test tables-check-8 {ngspice 45 on a missing model section exits 1 and its reason reaches the message} -setup {
    set dir [file join [scratch check] section]
    file mkdir $dir
    file copy [tidemark::kit_file spiceinit] [file join $dir .spiceinit]
    tidemark::write_file [file join $dir deck.sp] "* missing section\n.lib cornerMOSlv.lib mos_xx\nV1 in 0 1\nR1 in 0 1k\n.control\nop\n.endc\n.end\n"
} -body {
    try {
        tidemark::spice::run $dir
    } trap TIDEMARK {message} {
        string map [list $dir DIR] $message
    }
} -cleanup {
    file delete -force [scratch check]
} -result {DIR: ngspice exited with 1: ERROR, library file cornerMOSlv.lib, section definition mos_xx not found; ERROR: fatal error in ngspice, exit(1)}

test tables-check-9 {a deck is refused before it runs when its model section or file is missing} -body {
    set body "V1 in 0 1\nR1 in 0 1k\n.control\nop\n.endc\n.end\n"
    list [run_message missing "* x\n.lib cornerMOSlv.lib mos_xx\n$body"] \
        [run_message file "* x\n.lib cornerMOSxx.lib mos_tt\n$body"] \
        [run_message upper "* x\n.lib cornerMOSlv.lib MOS_TT\n$body"] \
        [run_message mismatch "* x\n.lib cornerMOSlv.lib mos_tt_mismatch\n$body"] \
        [run_message none "* x\n$body"]
} -match glob -result {{DIR: model file */ngspice/models/cornerMOSlv.lib has no section mos_xx} {DIR: model file */ngspice/models/cornerMOSxx.lib is missing} ok ok ok}

test tables-check-10 {a refused deck leaves no run folder} -body {
    set dir [file join [scratch check] refused]
    try {
        tidemark::spice::prepare $dir "* x\n.lib cornerMOSlv.lib mos_xx\n.end\n"
    } trap TIDEMARK {message} {
        list [string match "*has no section mos_xx" $message] [file exists $dir]
    }
} -result {1 0}

test tables-check-11 {only plain finite decimal numbers are read as values} -body {
    lmap text {1.5e-11 -4.5E-15 .5 7 nan inf 0x10 1e400 failed {}} {
        try {
            tidemark::spice::number $text "delay"
        } trap TIDEMARK {message} {
            set message
        }
    }
} -result {1.5e-11 -4.5e-15 0.5 7.0 {delay 'nan' is not a number} {delay 'inf' is not a number} {delay '0x10' is not a number} {delay '1e400' is not a number} {delay 'failed' is not a number} {delay '' is not a number}}

test tables-check-12 {the CPU line is required and its absence names the run folder} -body {
    list [tidemark::spice::cpu "x\nTM cpu 0.50 0.25\n" run] \
        [catch {tidemark::spice::cpu "x\n" run} message] $message
} -result {0.75 1 {run: run output has no CPU time line}}

# INPUT CAPACITANCE AGAINST A SECOND DECK
# inv_1 at the fastest slew and lightest load, from a one-point table run and
# from a deck written apart (tests/cases/capacitance_inv_1.sp) that ramps A up
# and down with literal times and integrates the source current. The two
# must agree within 1%, which catches a lost factor of 2 in the swing or the
# charge. Over a settled edge the charge is the difference of two DC states,
# so rise and fall agree here and a swapped edge cannot be told apart.
test tables-capacitance-1 {inv_1 input capacitance against a separately written deck} -setup {
    set scratch [scratch capacitance]
    set ::env(TIDEMARK_BUILD) $scratch
    set netlist [tidemark::cdl::load sg13g2_inv_1]
    set path [tidemark::build_dir netlists typ_1p20V_25C sg13g2_inv_1.sp]
    tidemark::cdl::write_netlist $netlist $path
} -body {
    set corner [tidemark::corner typ_1p20V_25C]
    set header [tidemark::liberty::header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]]
    set arcs [tidemark::arcs::discover $netlist [tidemark::switch::truth $netlist]]
    set job [dict create tag inv netlist $netlist path $path arcs $arcs grid {index_1 {0.0186} index_2 {0.001}}]
    set result [dict get [tidemark::tables::simulate [list $job] $corner $header] inv states {Y A {}}]

    set dir [file join $scratch second]
    set deck [string map [list @NETLIST@ $path] [tidemark::read_file [file join $::here cases capacitance_inv_1.sp]]]
    tidemark::spice::prepare $dir $deck
    set record [lindex [tidemark::spice::records [tidemark::spice::run $dir]] 0]
    set rise [expr {abs([lindex $record 1]) / 1.2 * 1e12}]
    set fall [expr {abs([lindex $record 2]) / 1.2 * 1e12}]
    list [expr {abs([dict get $result rise_capacitance] / $rise - 1) < 0.01}] \
        [expr {abs([dict get $result fall_capacitance] / $fall - 1) < 0.01}] \
        [expr {$rise > 0.003 && $rise < 0.006}]
} -cleanup {
    file delete -force $scratch
    unset ::env(TIDEMARK_BUILD)
} -result {1 1 1}

# LIBRARY HEADER
test tables-header-1 {typ_1p20V_125C borrows the 25 C header but states its own conditions} -body {
    set kit [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_125C]]
    set header [tidemark::tables::library_header $kit [tidemark::corner typ_1p20V_125C]]
    list [dict get $header nom_temperature] [dict get $header nom_voltage] \
        [dict get $header operating_conditions name] [dict get $header operating_conditions temperature] \
        [dict get $header default_operating_conditions] [dict get $header input_threshold_pct_rise]
} -result {125 1.20 typ_1p20V_125C 125 typ_1p20V_125C 50}

test tables-grid-2 {a grid that refinement left out says so} -setup {
    set path [file join $::tidemark::home config grids tidemark_test_cell.tcl]
    tidemark::write_file $path [tidemark::tables::grid_text tidemark_test_cell \
        {index_1 {0.1 0.2} index_2 {0.001 0.01} left_out {a centre is 3 ps off}} typ_1p20V_25C]
} -body {
    dict get [tidemark::tables::grid tidemark_test_cell {}] left_out
} -cleanup {
    file delete $path
} -result {a centre is 3 ps off}

# SESSION CONTROL
test tables-session-1 {every reference variable is set before any point reads it} -body {
    set levels {derate 1 span_rise 0.6 span_fall 0.6 input_rise 0.6 input_fall 0.6 output_rise 0.6
        output_fall 0.6 lower_rise 0.24 lower_fall 0.24 upper_rise 0.96 upper_fall 0.96}
    set text [tidemark::tables::session {1e-11 1e-10} {1e-15 1e-14} $levels positive_unate 1.2]
    set defined {}
    set unset {}
    foreach line [split $text \n] {
        if {[regexp {^set (tm_(settle|slew)_\w+) =} $line -> name]} {
            lappend defined $name
        }
        foreach {- name} [regexp -all -inline {\$(tm_(?:settle|slew)_\w+)} $line] {
            if {$name ni $defined} {
                lappend unset $name
            }
        }
    }
    list [llength $unset] [regexp -all -line {^tran } $text]
} -result {0 8}

test tables-session-2 {a rerun edge keeps its doubled wait and a step of 1 ps at most} -body {
    set levels {derate 1 span_rise 0.6 span_fall 0.6 input_rise 0.6 input_fall 0.6 output_rise 0.6
        output_fall 0.6 lower_rise 0.24 lower_fall 0.24 upper_rise 0.96 upper_fall 0.96}
    set text [tidemark::tables::session {1e-9 2e-9} {1e-15 1e-14} $levels positive_unate 1.2 {{1 1 fall} 8e-09}]
    list [regexp -all -line {^tran } $text] [regexp {let tm_wait = 8e-09} $text] [regexp {let tm_step = 1e-12} $text]
} -result {1 1 1}

# The settle test at 1.5 V, so that a tolerance taken from a fixed 1.2 V shows.
# Every point block must measure the ending level, test it against the rail of
# its own output edge, and run the other measures only when it passes.
set levels15 [tidemark::tables::levels {input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20
    slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
    slew_derate_from_library 1} 1.5]

proc blocks {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^echo TM start (.+)$} $line -> where]} {
            set steps {}
        } elseif {$line eq "echo TM stop"} {
            dict set result $where $steps
        } elseif {[regexp {^(meas tran \w+|if .*|else|end|echo TM point \S+ \S+ \S+ \w+)} $line -> step]} {
            lappend steps $step
        }
    }
    return $result
}

test tables-session-3 {each point tests the 1% settle at its output rail before it measures} -body {
    set positive [blocks [tidemark::tables::session {1e-11 1e-10} {1e-15 1e-14} $levels15 positive_unate 1.5]]
    set negative [blocks [tidemark::tables::session {1e-11 1e-10} {1e-15 1e-14} $levels15 negative_unate 1.5]]
    list [dict keys $positive] [dict get $positive {point 1 1 rise}] [dict get $negative {point 0 1 rise}] \
        [lsort -unique [lmap {where steps} $positive {lindex $steps 1}]] \
        [lsort -unique [lmap {where steps} $negative {lindex $steps 1}]]
} -result {{{point 0 0 rise} {point 0 0 fall} {point 0 1 rise} {point 0 1 fall} {point 1 0 rise} {point 1 0 fall} {point 1 1 rise} {point 1 1 fall}} {{meas tran ending} {if abs(ending - 1.5) < 0.015} {meas tran delay} {meas tran transition} {meas tran charge} {echo TM point 1 1 rise ok} else {echo TM point 1 1 rise unsettled} end} {{meas tran ending} {if abs(ending - 0.0) < 0.015} {meas tran delay} {meas tran transition} {meas tran charge} {echo TM point 0 1 rise ok} else {echo TM point 0 1 rise unsettled} end} {{if abs(ending - 0.0) < 0.015} {if abs(ending - 1.5) < 0.015}} {{if abs(ending - 0.0) < 0.015} {if abs(ending - 1.5) < 0.015}}}

test tables-session-4 {the settle test in ngspice, 0.1 mV inside and past 1% of 1.5 V at both rails} -setup {
    set dir [file join [scratch session] settle]
} -body {
    set positive [blocks [tidemark::tables::session {1e-11} {1e-15} $levels15 positive_unate 1.5]]
    set steps {}
    foreach {edge ending} {rise 1.4851 rise 1.4849 fall 0.0149 fall 0.0151} {
        lappend steps "let ending = $ending" [lindex [dict get $positive "point 0 0 $edge"] 1] \
            "echo TM settle $edge $ending in" else "echo TM settle $edge $ending out" end
    }
    tidemark::spice::prepare $dir "* settle test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n[join $steps \n]\n.endc\n.end\n"
    lmap record [tidemark::spice::records [tidemark::spice::run $dir]] {
        if {[lindex $record 0] ne "settle"} continue
        lrange $record 1 end
    }
} -cleanup {
    file delete -force [scratch session]
} -result {{rise 1.4851 in} {rise 1.4849 out} {fall 0.0149 in} {fall 0.0151 out}}

cleanupTests
