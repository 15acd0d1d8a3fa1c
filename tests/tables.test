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
proc one_cell_tables {corner centre} {
    set grid {index_1 {0 1} index_2 {0 1}}
    set tables [dict create cell_rise [list [list $corner $corner] [list $corner $corner]]]
    set states [dict create {X A {}} [dict create tables $tables]]
    set centres [dict create {X A {}} [dict create tables [dict create cell_rise [list [list $centre]]]]]
    return [list $grid $states $centres]
}

proc one_cell {corner centre {percent 2.5} {floor 0.001}} {
    return [llength [tidemark::refine::misses {*}[one_cell_tables $corner $centre] $percent $floor]]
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

# Against an interpolated 100 ps, a centre of 102.53 ps is within 2.5% of
# itself but past 2.5% of 100 ps, and 97.55 ps is past 2.5% of itself but
# within 2.5% of 100 ps. The same holds at 5% for 105.25 ps and 95.2 ps.
test tables-misses-4 {2.5% is of the simulated centre, not of the interpolated value} -body {
    list [one_cell 0.1 0.10253] [one_cell 0.1 0.09755]
} -result {0 1}

test tables-misses-5 {5% is of the simulated centre, not of the interpolated value} -body {
    list [one_cell 0.1 0.10525 5.0 0.002] [one_cell 0.1 0.0952 5.0 0.002]
} -result {0 1}

# Two tables of one grid cell: cell_rise 4% off a 100 ps centre (4 ps, 1.6
# times its bound) and rise_transition 8% off a 40 ps centre (3.2 ps, 3.2
# times its bound). The worst is rise_transition, although its error in ps
# is the smaller.
proc two_tables {order} {
    set grid {index_1 {0 1} index_2 {0 1}}
    set corners {cell_rise 0.104 rise_transition 0.0432}
    set middles {cell_rise 0.1 rise_transition 0.04}
    set tables {}
    set centres {}
    foreach name $order {
        set value [dict get $corners $name]
        dict set tables $name [list [list $value $value] [list $value $value]]
        dict set centres $name [list [list [dict get $middles $name]]]
    }
    set misses [tidemark::refine::misses $grid [dict create {X A {}} [dict create tables $tables]] \
        [dict create {X A {}} [dict create tables $centres]]]
    return [lmap miss $misses {lindex $miss 4}]
}

test tables-misses-6 {the worst table of a grid cell is the one furthest over its bound, in either order} -body {
    list [two_tables {cell_rise rise_transition}] [two_tables {rise_transition cell_rise}]
} -result {rise_transition rise_transition}

# RANKING OF MISSES
# Three misses whose order by error over bound (c, b, a) differs from their
# order by ps (a, c, b) and by percent (b, c, a). Each over value follows from
# its ps and percent with a bound of 2.5% or 1 ps.
set missA {0 0 10.0 3.0 cell_rise {X A {B 1}} 1.2}
set missB {1 1 1.5 20.0 cell_fall {X A {B 1}} 1.5}
set missC {2 2 3.0 5.0 rise_transition {X A {B 1}} 2.0}

test tables-rank-1 {worst first by error over bound, whatever the order given} -body {
    lmap order [list [list $missA $missB $missC] [list $missC $missB $missA] [list $missB $missA $missC]] {
        lmap miss [tidemark::refine::rank $order] {lindex $miss 4}
    }
} -result {{rise_transition cell_fall cell_rise} {rise_transition cell_fall cell_rise} {rise_transition cell_fall cell_rise}}

# Two cells that miss by unequal amounts; the worse one's midpoints come first
# whatever the order of the list, and the axis cap stops at six added points.
test tables-refine-1 {worst miss first, given first or last} -body {
    set kit {index_1 {0 1 2} index_2 {0 1 2}}
    set small {0 0 1.5 2.0 cell_rise {X A {}} 1.5}
    set large {1 1 9.0 6.0 cell_rise {X A {}} 2.4}
    set first [tidemark::refine::refine $kit $kit [list $large $small] 1]
    set last [tidemark::refine::refine $kit $kit [list $small $large] 1]
    list [dict get $first index_1] [dict get $last index_1] [dict get $last index_2]
} -result {{0 1 1.5 2} {0 1 1.5 2} {0 1 1.5 2}}

test tables-refine-2 {no axis gains more than six points over the kit grid} -body {
    set kit {index_1 {0 1} index_2 {0 1}}
    set grid {index_1 {0 0.125 0.25 0.375 0.5 0.75 1} index_2 {0 1}}
    set refined [tidemark::refine::refine $grid $kit {{0 0 2.0 3.0 cell_rise {X A {}} 2.0} {5 0 2.0 3.0 cell_rise {X A {}} 2.0}}]
    list [llength [dict get $refined index_1]] [dict get $refined index_2]
} -result {8 {0 0.5 1}}

test tables-refine-3 {with one point to add, the miss furthest over its bound wins over the largest in ps or percent} -body {
    set kit {index_1 {0 1 2 3} index_2 {0 1 2 3}}
    set forward [tidemark::refine::refine $kit $kit [list $missA $missB $missC] 1]
    set backward [tidemark::refine::refine $kit $kit [list $missC $missB $missA] 1]
    list [dict get $forward index_1] [dict get $forward index_2] [dict get $backward index_1] [dict get $backward index_2]
} -result {{0 1 2 2.5 3} {0 1 2 2.5 3} {0 1 2 2.5 3} {0 1 2 2.5 3}}

test tables-report-1 {the grid report names the miss furthest over its bound, in either order} -body {
    set grid {index_1 {0 1 2 3} index_2 {0 1 2 3}}
    list [tidemark::refine::pass_line sg13g2_xor2_1 1 $grid [list $missA $missB $missC]] \
        [tidemark::refine::pass_line sg13g2_xor2_1 1 $grid [list $missC $missB $missA]]
} -result {{sg13g2_xor2_1: pass 1, grid 4 x 4, 3 grid cells miss, worst 3.00 ps (5.00%) in rise_transition of A_X_B1} {sg13g2_xor2_1: pass 1, grid 4 x 4, 3 grid cells miss, worst 3.00 ps (5.00%) in rise_transition of A_X_B1}}

test tables-report-2 {a pass without misses says so} -body {
    tidemark::refine::pass_line sg13g2_buf_8 2 {index_1 {0 1 2} index_2 {0 1}} {}
} -result {sg13g2_buf_8: pass 2, grid 3 x 2, every centre within 2.5% or 1 ps}

# LEAVE-OUT RULE
proc left_out {corner centre} {
    return [tidemark::refine::leave_out {*}[one_cell_tables $corner $centre]]
}

test tables-leave-1 {5% just past and just inside, on a 100 ps value} -body {
    list [expr {[left_out 0.1 0.0952] ne {}}] [left_out 0.1 0.0953]
} -result {1 {}}

test tables-leave-2 {2 ps just past and just inside, on a 10 ps value} -body {
    list [expr {[left_out 0.010 0.0121] ne {}}] [left_out 0.010 0.0119]
} -result {1 {}}

test tables-leave-3 {the reason names the centre, the error, the table and the state} -body {
    left_out 0.1 0.0952
} -result {the centre at 0.5 ns and 0.5 pF is 4.80 ps (5.04%) off bilinear interpolation in cell_rise of A_X, past 5% or 2 ps}

# GRID FILES
# Each test writes one grid file into a scratch copy of config/ and points
# TIDEMARK_CONFIG at the copy.
proc grid_config {name text} {
    set folder [config_copy [scratch $name]]
    tidemark::write_file [file join $folder grids tidemark_test_cell.tcl] $text
    set ::env(TIDEMARK_CONFIG) $folder
    return $folder
}

proc grid_cleanup {folder} {
    file delete -force $folder
    unset ::env(TIDEMARK_CONFIG)
}

test tables-grid-1 {a garbled committed grid fails} -setup {
    set folder [grid_config grid-falling "set index_1 {0.1 0.05}\nset index_2 {0.001 0.01}\n"]
} -body {
    tidemark::tables::grid tidemark_test_cell {}
} -cleanup {
    grid_cleanup $folder
} -returnCodes error -match glob -result {*/grids/tidemark_test_cell.tcl: index_1 is not rising at 0.05}

test tables-grid-3 {a negative load fails and names the file} -setup {
    set folder [grid_config grid-negative [tidemark::read_file [file join $here cases grid_negative_load.tcl]]]
} -body {
    tidemark::tables::grid tidemark_test_cell {}
} -cleanup {
    grid_cleanup $folder
} -returnCodes error -match glob -result {*/grids/tidemark_test_cell.tcl: index_2 holds -0.001, which is not a positive load}

test tables-grid-4 {a slew of zero fails} -setup {
    set folder [grid_config grid-zero "set index_1 {0 0.1}\nset index_2 {0.001 0.01}\n"]
} -body {
    tidemark::tables::grid tidemark_test_cell {}
} -cleanup {
    grid_cleanup $folder
} -returnCodes error -match glob -result {*/grids/tidemark_test_cell.tcl: index_1 holds 0, which is not a positive slew}

test tables-grid-5 {the least positive slew and load pass} -setup {
    set folder [grid_config grid-least "set index_1 {1e-6 0.1}\nset index_2 {1e-6 0.01}\n"]
} -body {
    set grid [tidemark::tables::grid tidemark_test_cell {}]
    list [dict get $grid index_1] [dict get $grid index_2]
} -cleanup {
    grid_cleanup $folder
} -result {{1e-6 0.1} {1e-6 0.01}}

test tables-grid-6 {a load that is not a number fails} -setup {
    set folder [grid_config grid-word "set index_1 {0.1 0.2}\nset index_2 {0.001 heavy}\n"]
} -body {
    tidemark::tables::grid tidemark_test_cell {}
} -cleanup {
    grid_cleanup $folder
} -returnCodes error -match glob -result {*/grids/tidemark_test_cell.tcl: index_2 holds 'heavy', which is not a number}

test tables-grid-7 {a grid with one load fails} -setup {
    set folder [grid_config grid-single "set index_1 {0.1 0.2}\nset index_2 {0.001}\n"]
} -body {
    tidemark::tables::grid tidemark_test_cell {}
} -cleanup {
    grid_cleanup $folder
} -returnCodes error -match glob -result {*/grids/tidemark_test_cell.tcl: index_2 has fewer than two values}

# The tables step stops on the negative load before any run, exits 1 and
# writes no library.
test tables-grid-8 {bin/tidemark tables on a negative load exits 1 and writes no library} -setup {
    set folder [grid_config grid-command [tidemark::read_file [file join $here cases grid_negative_load.tcl]]]
    set build [scratch grid-command-build]
    file delete -force $build
    set ::env(TIDEMARK_BUILD) $build
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : {}}]
    set ::env(PDK) ihp-sg13g2
} -body {
    set program [file join $::tidemark::home bin tidemark]
    try {
        exec [info nameofexecutable] $program tables --corner typ_1p20V_25C tidemark_test_cell
        set outcome "exit 0"
    } trap CHILDSTATUS {message options} {
        set outcome "exit [lindex [dict get $options -errorcode] 2]"
    }
    list $outcome [string match "tidemark tables: $folder/grids/tidemark_test_cell.tcl: index_2 holds -0.001, which is not a positive load*" $message] \
        [file exists [file join $build lib typ_1p20V_25C.lib]]
} -cleanup {
    grid_cleanup $folder
    file delete -force $build
    unset ::env(TIDEMARK_BUILD)
    if {$kit eq {}} {
        unset ::env(PDK)
    } else {
        set ::env(PDK) $kit
    }
} -result {{exit 1} 1 0}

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
        {sense negative_unate type combinational} {1e-11} {1e-15} $levels 1.2]
    list [dict get $state tables cell_fall] [dict get $state tables cell_rise] \
        [dict get $state tables fall_transition] [dict get $state rise_capacitance] [dict get $state fall_capacitance]
} -result {0.1 0.3 0.02 0.001 0.002}

test tables-assemble-2 {a point without its falling edge fails} -body {
    tidemark::tables::assemble {{0 0} {rise {1e-10 2e-11 -1.2e-15}}} {sense positive_unate type combinational} {1e-11} {1e-15} {derate 1} 1.2
} -returnCodes error -result {point 0 0 has no fall edge}

# On 2 slews by 3 loads every delay is 10 ps per slew step and 1 ps per load
# step, and every slew twice the delay, so a swapped axis or a row that runs
# along the wrong index gives other numbers.
test tables-assemble-3 {a 2 x 3 grid gives a row of three values per slew} -body {
    set measured {}
    foreach i {0 1} {
        foreach j {0 1 2} {
            set delay [expr {(10 * $i + $j + 1) * 1e-12}]
            dict set measured [list $i $j] rise [list $delay [expr {2 * $delay}] 1e-15]
            dict set measured [list $i $j] fall [list [expr {$delay + 50e-12}] [expr {2 * $delay}] 1e-15]
        }
    }
    set state [tidemark::tables::assemble $measured {sense positive_unate type combinational} {1e-11 2e-11} {1e-15 2e-15 3e-15} {derate 1} 1.0]
    lmap name {cell_rise rise_transition cell_fall} {
        lmap row [dict get $state tables $name] {lmap value $row {format %.4g $value}}
    }
} -result {{{0.001 0.002 0.003} {0.011 0.012 0.013}} {{0.002 0.004 0.006} {0.022 0.024 0.026}} {{0.051 0.052 0.053} {0.061 0.062 0.063}}}

test tables-ramp-1 {a 60 ps slew between 20% and 80% is a 100 ps rail-to-rail ramp} -body {
    set levels {derate 1 span_rise 0.6 span_fall 0.6}
    format %.4g [tidemark::tables::ramp $levels 60e-12 rise]
} -result 1e-10

# LIBRARY CELL
# A two-input cell whose side states give each input unequal rise and fall
# capacitance, the greatest of each from a different state, and whose four
# input states leak 10, 30, 20 and 60 pW at VDD = 1 V.
proc entry_cell {order} {
    set netlist {cell tidemark_test_cell inputs {A B} outputs X}
    set leaks {{0 0} 10e-12 {0 1} 30e-12 {1 0} 20e-12 {1 1} 60e-12}
    set keys [dict keys $leaks]
    if {$order eq "backward"} {
        set keys [lreverse $keys]
    }
    set states {}
    foreach values $keys {
        lassign $values a b
        dict set states $values [dict create inputs [list A $a B $b] \
            untied [dict create idd [dict get $leaks $values] iin {a 0 b 0}]]
    }
    set states [dict create vdd 1.0 states $states logic {X {function {A^B}}}]
    set capacitances {
        {X A {B 0}} {0.002 0.004} {X A {B 1}} {0.003 0.001}
        {X B {A 0}} {0.005 0.006} {X B {A 1}} {0.007 0.002}
    }
    set simulated {}
    set arcs {}
    foreach related {A B} side {B A} {
        set arcStates {}
        foreach level {0 1} {
            set key [list X $related [list $side $level] combinational]
            lassign [dict get $capacitances [lrange $key 0 2]] rise fall
            dict set simulated $key [dict create tables {cell_rise {{0.1}}} rise_capacitance $rise fall_capacitance $fall]
            lappend arcStates [dict create side [list $side $level]]
        }
        lappend arcs [dict create pin X related_pin $related timing_type combinational timing_sense non_unate \
            when {} sdf_cond {} states $arcStates]
    }
    if {$order eq "backward"} {
        set reversed {}
        foreach key [lreverse [dict keys $simulated]] {
            dict set reversed $key [dict get $simulated $key]
        }
        set simulated $reversed
    }
    return [list $netlist $states [dict create arcs $arcs] $simulated]
}

test tables-entry-1 {input capacitance is the greatest over side states, in either order} -body {
    lmap order {forward backward} {
        set entry [tidemark::tables::cell_entry {*}[entry_cell $order] {index_1 {0.1} index_2 {0.01}} 1.0]
        lmap pin {A B} {
            lmap name {rise_capacitance fall_capacitance capacitance} {
                format %.4g [dict get $entry pins $pin $name]
            }
        }
    }
} -result {{{0.003 0.004 0.0035} {0.007 0.006 0.0065}} {{0.003 0.004 0.0035} {0.007 0.006 0.0065}}}

test tables-entry-2 {leakage is the mean over input states, in either order} -body {
    lmap order {forward backward} {
        set entry [tidemark::tables::cell_entry {*}[entry_cell $order] {index_1 {0.1} index_2 {0.01}} 1.0]
        set values [lmap item [dict get $entry leakage] {
            list [dict get $item when] [format %.4g [dict get $item value]]
        }]
        list [format %.4g [dict get $entry cell_leakage_power]] [lsort -index 0 $values]
    }
} -result {{30 {{!A&!B 10} {!A&B 30} {A&!B 20} {A&B 60}}} {30 {{!A&!B 10} {!A&B 30} {A&!B 20} {A&B 60}}}}

test tables-entry-3 {an input without a measured capacitance fails} -body {
    lassign [entry_cell forward] netlist states arcs simulated
    dict unset simulated {X B {A 0} combinational}
    dict unset simulated {X B {A 1} combinational}
    dict set arcs arcs [lrange [dict get $arcs arcs] 0 0]
    tidemark::tables::cell_entry $netlist $states $arcs $simulated {index_1 {0.1} index_2 {0.01}} 1.0
} -returnCodes error -result {tidemark_test_cell: input B has no measured capacitance}

test tables-grid-text-1 {two slews equal to six digits fail, six digits apart pass} -body {
    list [catch {tidemark::tables::grid_text c {index_1 {0.1 0.10000001} index_2 {0.001 0.01}} typ_1p20V_25C} message] $message \
        [lindex [split [tidemark::tables::grid_text c {index_1 {0.1 0.100001} index_2 {0.001 0.01}} typ_1p20V_25C] \n] 1]
} -result {1 {c: index_1 values 0.1 and 0.1 do not rise when written to six digits} {set index_1 {0.1 0.100001}}}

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
    set path [tidemark::store::write spice sg13g2_inv_1 typ_1p20V_25C fresh [tidemark::cdl::spice_text $netlist]]
} -body {
    set corner [tidemark::corner typ_1p20V_25C]
    set header [tidemark::liberty::header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]]
    set arcs [tidemark::arcs::discover $netlist [tidemark::switch::truth $netlist]]
    set job [dict create tag inv netlist $netlist path $path arcs $arcs grid {index_1 {0.0186} index_2 {0.001}}]
    set result [dict get [tidemark::tables::simulate [list $job] $corner $header] inv states {Y A {} combinational}]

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
    set folder [grid_config grid-left-out [tidemark::tables::grid_text tidemark_test_cell \
        {index_1 {0.1 0.2} index_2 {0.001 0.01} left_out {a centre is 3 ps off}} typ_1p20V_25C]]
} -body {
    dict get [tidemark::tables::grid tidemark_test_cell {}] left_out
} -cleanup {
    grid_cleanup $folder
} -result {a centre is 3 ps off}

# SESSION CONTROL
# A 2 x 2 grid runs in three sessions: the first (lightest load of both rows)
# and one per row for the heavier load.
test tables-session-1 {every reference variable is set before any point reads it} -body {
    set levels {derate 1 span_rise 0.6 span_fall 0.6 input_rise 0.6 input_fall 0.6 output_rise 0.6
        output_fall 0.6 lower_rise 0.24 lower_fall 0.24 upper_rise 0.96 upper_fall 0.96}
    lmap part {first 0 1} {
        set text [tidemark::tables::session {1e-11 1e-10} {1e-15 1e-14} $levels {sense positive_unate type combinational} 1.2 $part]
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
    }
} -result {{0 4} {0 2} {0 2}}

test tables-session-2 {a rerun edge keeps its doubled wait and a step of 1 ps at most} -body {
    set levels {derate 1 span_rise 0.6 span_fall 0.6 input_rise 0.6 input_fall 0.6 output_rise 0.6
        output_fall 0.6 lower_rise 0.24 lower_fall 0.24 upper_rise 0.96 upper_fall 0.96}
    set text [tidemark::tables::session {1e-9 2e-9} {1e-15 1e-14} $levels {sense positive_unate type combinational} 1.2 \
        1 {} {{1 1 fall} 8e-09}]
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

proc grid_blocks {sense} {
    set result {}
    foreach part {first 0 1} {
        set result [dict merge $result [blocks [tidemark::tables::session {1e-11 1e-10} {1e-15 1e-14} $::levels15 \
            [list sense $sense type combinational] 1.5 $part]]]
    }
    return $result
}

test tables-session-3 {each point tests the 1% settle at its output rail before it measures} -body {
    set positive [grid_blocks positive_unate]
    set negative [grid_blocks negative_unate]
    list [dict keys $positive] [dict get $positive {point 1 1 rise}] [dict get $negative {point 0 1 rise}] \
        [lsort -unique [lmap {where steps} $positive {lindex $steps 1}]] \
        [lsort -unique [lmap {where steps} $negative {lindex $steps 1}]]
} -result {{{point 0 0 rise} {point 0 0 fall} {point 0 1 rise} {point 0 1 fall} {point 1 0 rise} {point 1 0 fall} {point 1 1 rise} {point 1 1 fall}} {{meas tran ending} {if abs(ending - 1.5) < 0.015} {meas tran delay} {meas tran transition} {meas tran charge} {echo TM point 1 1 rise ok} else {echo TM point 1 1 rise unsettled} end} {{meas tran ending} {if abs(ending - 0.0) < 0.015} {meas tran delay} {meas tran transition} {meas tran charge} {echo TM point 0 1 rise ok} else {echo TM point 0 1 rise unsettled} end} {{if abs(ending - 0.0) < 0.015} {if abs(ending - 1.5) < 0.015}} {{if abs(ending - 0.0) < 0.015} {if abs(ending - 1.5) < 0.015}}}

test tables-session-4 {the settle test in ngspice, 0.1 mV inside and past 1% of 1.5 V at both rails} -setup {
    set dir [file join [scratch session] settle]
} -body {
    set positive [blocks [tidemark::tables::session {1e-11} {1e-15} $levels15 {sense positive_unate type combinational} 1.5 first]]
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

# DEFAULT ARCS OF THE WHEN CELLS
# Every state of every arc of a221oi_1 and mux2_2 gets its own 2 x 2 tables.
# The delay grows with the state's place in its arc and the slew falls with
# it, so a different state is slowest in each, and one point of each table
# is raised in another state. Each default arc must equal the greatest over
# its states at every point, whether its slowest state is listed first or
# last, and each when arc keeps its own state's tables.
proc default_case {cell order} {
    set netlist [tidemark::cdl::load $cell]
    set arcs [tidemark::arcs::discover $netlist [tidemark::switch::truth $netlist]]
    set simulated {}
    set expected {}
    set ordered {}
    foreach arc [dict get $arcs arcs] {
        set states [dict get $arc states]
        set count [llength $states]
        set number 0
        foreach state $states {
            set key [list [dict get $arc pin] [dict get $arc related_pin] [dict get $state side] combinational]
            set delay [expr {0.1 * ($number + 1)}]
            set slew [expr {0.1 * ($count - $number)}]
            set bump [expr {$number == $count / 2 ? 1.0 : 0.0}]
            dict set simulated $key tables [dict create \
                cell_rise [list [list $delay [expr {$delay + 0.01}]] [list [expr {$delay + 0.02}] [expr {$delay + 0.03 + $bump}]]] \
                rise_transition [list [list [expr {$slew + $bump}] $slew] [list $slew $slew]] \
                cell_fall [list [list $delay $delay] [list $delay $delay]] \
                fall_transition [list [list $slew $slew] [list $slew $slew]]]
            dict set simulated $key rise_capacitance 0.001
            dict set simulated $key fall_capacitance 0.001
            incr number
        }
        if {[dict get $arc kind] eq "default"} {
            set greatest {}
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                set rows {}
                foreach i {0 1} {
                    set row {}
                    foreach j {0 1} {
                        set top -Inf
                        foreach state $states {
                            set key [list [dict get $arc pin] [dict get $arc related_pin] [dict get $state side] combinational]
                            set top [expr {max($top, [lindex [dict get $simulated $key tables $name] $i $j])}]
                        }
                        lappend row $top
                    }
                    lappend rows $row
                }
                dict set greatest $name $rows
            }
            dict set expected [dict get $arc related_pin] $greatest
            set slowest [lindex $states end]
            set others [lrange $states 0 end-1]
            dict set arc states [expr {$order eq "first" ? [concat [list $slowest] $others] : [concat $others [list $slowest]]}]
        }
        lappend ordered $arc
    }
    dict set arcs arcs $ordered

    set states {}
    set inputs [dict get $netlist inputs]
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set values [lmap pin $inputs {expr {($code >> [lsearch $inputs $pin]) & 1}}]
        dict set states $values [dict create inputs [concat {*}[lmap pin $inputs value $values {list $pin $value}]] \
            untied [dict create idd 1e-11 iin [concat {*}[lmap pin $inputs {list [string tolower $pin] 0}]]]]
    }
    set logic [dict create [dict get $netlist outputs] {function x}]
    set entry [tidemark::tables::cell_entry $netlist [dict create vdd 1.0 states $states logic $logic] $arcs \
        $simulated {index_1 {0.1 0.2} index_2 {0.01 0.02}} 1.0]
    set result {}
    foreach timing [dict get $entry pins [dict get $netlist outputs] timing] {
        if {[dict get $timing when] ne ""} continue
        set related [dict get $timing related_pin]
        if {![dict exists $expected $related]} continue
        set same 1
        dict for {name rows} [dict get $expected $related] {
            foreach row $rows got [dict get $timing tables $name] {
                foreach value $row other $got {
                    if {abs($value - $other) > 1e-12} {
                        set same 0
                    }
                }
            }
        }
        lappend result $related $same
    }
    return $result
}

test tables-default-1 {a221oi_1 and mux2_2 default arcs are the greatest over their states, slowest first} -body {
    list [default_case sg13g2_a221oi_1 first] [default_case sg13g2_mux2_2 first]
} -result {{A1 1 A2 1 B1 1 B2 1 C1 1} {S 1}}

test tables-default-2 {a221oi_1 and mux2_2 default arcs are the greatest over their states, slowest last} -body {
    list [default_case sg13g2_a221oi_1 last] [default_case sg13g2_mux2_2 last]
} -result {{A1 1 A2 1 B1 1 B2 1 C1 1} {S 1}}

# STARTING GRID
# A pin whose smallest legal load lies below the kit's index gets that load as
# its first point, one at the first point or above adds nothing.
test tables-kitgrid-1 {min_capacitance below the index is prepended, at or above it is not} -body {
    set kit [tidemark::liberty::parse [file join $::here cases grid_min_load.lib]]
    list [dict get [tidemark::tables::kit_grid below $kit] index_2] [dict get [tidemark::tables::kit_grid above $kit] index_2] \
        [catch {tidemark::tables::kit_grid garbled $kit} message] $message
} -result {{0.002 0.006 0.06} {0.006 0.06} 1 {garbled: pin Y of the kit library has min_capacitance 'small'}}

test tables-kitgrid-2 {the Z grid of ebufn_2 starts at 0.001 pF below the kit's first load} -body {
    set kit [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]
    lrange [dict get [tidemark::tables::kit_grid sg13g2_ebufn_2 $kit] index_2] 0 1
} -result {0.001 0.0054993}

# KIT LIBRARY CACHE
# Parses of five copies of a small library under a scratch folder, counted
# by a trace on the parser. Returns {parses before after}, where before and
# after are the Y min_capacitance of cell below.
proc cache_case {script} {
    set folder [scratch liberty-cache]
    file delete -force $folder
    file mkdir $folder
    foreach name {a b c d e} {
        file copy [file join $::here cases grid_min_load.lib] [file join $folder $name.lib]
    }
    set saved $::tidemark::liberty::parsed
    set ::tidemark::liberty::parsed {}
    set ::parses 0
    trace add execution tidemark::liberty::Parse enter {apply {args {incr ::parses}}}
    try {
        return [apply [list {folder} $script] $folder]
    } finally {
        trace remove execution tidemark::liberty::Parse enter {apply {args {incr ::parses}}}
        set ::tidemark::liberty::parsed $saved
        file delete -force $folder
    }
}

proc least_load {tree} {
    dict get [tidemark::liberty::pin_attributes $tree below] Y min_capacitance
}

test tables-cache-1 {a library read twice is parsed once, and again when its text changes under the same size and time stamp} -body {
    cache_case {
        set path [file join $folder a.lib]
        set first [tidemark::liberty::parse $path]
        set again [tidemark::liberty::parse $path]
        set stamp [file mtime $path]
        set size [file size $path]
        tidemark::write_file $path [string map {"min_capacitance : 0.002;" "min_capacitance : 0.003;"} \
            [tidemark::read_file $path]]
        file mtime $path $stamp
        set changed [tidemark::liberty::parse $path]
        list $::parses [expr {$first eq $again}] [least_load $first] [least_load $changed] \
            [expr {[file size $path] == $size && [file mtime $path] == $stamp}]
    }
} -result {2 1 0.002 0.003 1}

test tables-cache-2 {a file that turns garbled fails although an earlier text of it was parsed} -body {
    cache_case {
        set path [file join $folder a.lib]
        tidemark::liberty::parse $path
        tidemark::write_file $path [string map {"cell (below) \{" "cell (below) \{ \{"} [tidemark::read_file $path]]
        list [catch {tidemark::liberty::parse $path} message] [string match "liberty *a.lib*" $message] $::parses
    }
} -result {1 1 2}

# The last sequence reads a again before e, so e drops b, the least
# recently read.
test tables-cache-3 {a library stays cached while three others are read after it, and not four} -body {
    cache_case {
        set counts {}
        foreach names {{a b c d a} {a b c d e a} {a b c d a e a}} {
            set ::tidemark::liberty::parsed {}
            set ::parses 0
            foreach name $names {
                tidemark::liberty::parse [file join $folder $name.lib]
            }
            lappend counts $::parses
        }
        set counts
    }
} -result {4 6 5}

test tables-cache-4 {a missing library fails} -body {
    cache_case {
        catch {tidemark::liberty::parse [file join $folder missing.lib]} message
        list [string match "liberty file *missing.lib is missing" $message] $::parses
    }
} -result {1 0}

# AXIS OF A MISS
# One grid cell of one table with corners 0.1, 0.2 (first slew) and 0.3, 0.4
# (second slew), whose edge midpoints are linear (0.15, 0.35 along load and
# 0.2, 0.3 along slew) unless a case moves one of them.
proc axes_case {loadMiddles slewMiddles} {
    set key {X A {} combinational}
    set states [dict create $key [dict create tables {cell_rise {{0.1 0.2} {0.3 0.4}}}]]
    set loads [dict create $key [dict create tables [list cell_rise $loadMiddles]]]
    set slews [dict create $key [dict create tables [list cell_rise $slewMiddles]]]
    set miss {0 0 9.0 4.0 cell_rise {X A {}} 1.8}
    lindex [tidemark::refine::miss_axes {index_1 {0.1 0.2} index_2 {0.01 0.02}} $states $loads $slews [list $miss]] 0 7
}

test tables-axes-1 {the bending axis alone is refined, both when neither edge bends} -body {
    list [axes_case {{0.16} {0.35}} {{0.2 0.3}}] [axes_case {{0.15} {0.35}} {{0.2 0.28}}] \
        [axes_case {{0.15} {0.35}} {{0.2 0.3}}] [axes_case {{0.15} {0.33}} {{0.19 0.3}}]
} -result {load slew {load slew} {load slew}}

# Along load at the first slew the midpoint 0.15 is linear. A simulated
# 0.1463 is 2.53% off it (past half the bound) and 0.1464 is 2.46% (inside).
test tables-axes-2 {an edge just past half the bound bends, one just inside does not} -body {
    list [axes_case {{0.1463} {0.35}} {{0.2 0.3}}] [axes_case {{0.1464} {0.35}} {{0.2 0.3}}]
} -result {load {load slew}}

test tables-refine-4 {a miss with its axes adds the midpoint of those axes only} -body {
    set grid {index_1 {0.1 0.2 0.4} index_2 {0.01 0.02 0.04}}
    set kit $grid
    list [tidemark::refine::refine $grid $kit {{1 0 9.0 4.0 cell_rise {X A {}} 1.8 load}}] \
        [tidemark::refine::refine $grid $kit {{1 0 9.0 4.0 cell_rise {X A {}} 1.8 slew}}]
} -result {{index_1 {0.1 0.2 0.4} index_2 {0.01 0.015 0.02 0.04} source refined} {index_1 {0.1 0.2 0.30000000000000004 0.4} index_2 {0.01 0.02 0.04} source refined}}

# DECK CONNECTIONS
test tables-connections-1 {ports become deck nodes with a DC source per side input} -body {
    set netlist {cell c ports {Y A B VDD VSS} power VDD ground VSS}
    list [tidemark::tables::connections $netlist Y A {B 1} 1.2 "side state"] \
        [tidemark::tables::connections $netlist Y {} {A 0 B 1} 1.2 "released state"]
} -result {{{out in side_b vdd vss} {{VSIDE_B side_b 0 1.2}}} {{out side_a side_b vdd vss} {{VSIDE_A side_a 0 0} {VSIDE_B side_b 0 1.2}}}}

test tables-connections-2 {a port with no level fails, naming the port and the state} -body {
    set netlist {cell c ports {Y A B VDD VSS} power VDD ground VSS}
    list [catch {tidemark::tables::connections $netlist Y A {} 1.2 "side state"} one] $one \
        [catch {tidemark::tables::connections $netlist Y {} {A 1} 1.2 "released state"} two] $two
} -result {1 {c: port B has no level in side state } 1 {c: port B has no level in released state A 1}}

cleanupTests
