package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

source [file join $here support.tcl]
set scratch [scratch listed]
file delete -force $scratch

# JOBS
# The jobs of the aged library step as the listed rows read them: each
# cell's arcs from its switch networks and a small grid.
set grid {index_1 {0.0186 0.0576 0.0966} index_2 {0.001 0.01245 0.0239}}
proc job_of {cell} {
    set netlist [tidemark::cdl::load $cell]
    return [dict create arcs [tidemark::arcs::discover $netlist [tidemark::switch::truth $netlist]] grid $::grid]
}
set jobs [dict create sg13g2_mux2_2 [job_of sg13g2_mux2_2] sg13g2_a221oi_1 [job_of sg13g2_a221oi_1]]

# Writes a heldout.tcl of these rows into a copy of config/
proc listed_config {rows} {
    set config [config_copy [file join $::scratch config]]
    tidemark::write_file [file join $config heldout.tcl] "set listed [list $rows]\n"
    set ::env(TIDEMARK_CONFIG) $config
}

proc row {args} {
    return [dict merge {library lib_10y cell sg13g2_mux2_2 related_pin A1 when {} table fall_transition
        slew 0.0186 load 0.006725} $args]
}

# ROWS
test listed-rows-1 {a row takes every state of its arc, a when arc its own state, another library's row is passed over} -body {
    listed_config [list [row] [row cell sg13g2_a221oi_1 related_pin C1 when {!A1&A2&!B1&!B2} table cell_fall] \
        [row library other_10y] [row cell sg13g2_nand2_1 related_pin A]]
    set rows [tidemark::aged::listed_rows lib_10y $jobs]
    lmap {cell list} $rows {
        list $cell [lmap row $list {list [dict get $row number] [dict get $row keys]}]
    }
} -cleanup {
    unset ::env(TIDEMARK_CONFIG)
} -result {{sg13g2_mux2_2 {{1 {{X A1 {A0 0 S 1} combinational} {X A1 {A0 1 S 1} combinational}}}}} {sg13g2_a221oi_1 {{2 {{Y C1 {A1 0 A2 1 B1 0 B2 0} combinational}}}}} {sg13g2_nand2_1 {{4 {}}}}}

test listed-rows-2 {a row with a key missing, a garbled slew, a wrong table, no such arc or a point off the grid fails} -body {
    lmap rows [list [list [dict remove [row] load]] [list [row slew fast]] [list [row table cell_mid]] \
            [list [row related_pin A1 when {S}]] [list [row load 0.03]] [list [row slew 0.0]]] {
        listed_config $rows
        catch {tidemark::aged::listed_rows lib_10y $jobs} message
        unset ::env(TIDEMARK_CONFIG)
        regsub {^.*heldout.tcl } $message {}
    }
} -result {{row 1: a row holds exactly the keys library, cell, related_pin, when, table, slew, load} {row 1: slew 'fast' is not a positive slew} {row 1: 'cell_mid' is not a delay or transition table} {row 1: sg13g2_mux2_2 has 0 combinational arcs from A1 with when 'S', not one} {row 1: load 0.03 lies outside sg13g2_mux2_2's grid, 0.001 to 0.0239} {row 1: slew '0.0' is not a positive slew}}

test listed-point-1 {a grid value keeps its index, a value between grid values takes its interval} -body {
    list [tidemark::aged::listed_point $grid [row]] [tidemark::aged::listed_point $grid [row slew 0.07 load 0.0239]]
} -result {{kind listed slew 0.0186 load 0.006725 position1 0 position2 {0 1}} {kind listed slew 0.07 load 0.0239 position1 {1 2} position2 2}}

# JUDGEMENT
# Two states whose tables cross: A0 = 0 is the greater at the first and last
# slews, A0 = 1 at the middle one, and every corner of each differs. The arc's
# table takes the greater at each grid point before it is read. The point
# lies off the grid in both axes, in the last interval of each. The slowest
# direct run is the A0 = 1 state's in one order and the A0 = 0 state's in
# the other.
proc judge_case {first second} {
    set keys {{X A1 {A0 0 S 1} combinational} {X A1 {A0 1 S 1} combinational}}
    set aged [dict create [lindex $keys 0] {fall_transition {{0.010 0.020 0.030} {0.012 0.024 0.036} {0.040 0.050 0.061}}} \
        [lindex $keys 1] {fall_transition {{0.009 0.019 0.029} {0.013 0.026 0.038} {0.039 0.049 0.060}}}]
    set row [row slew 0.0771 load 0.0182 keys $keys number 1]
    set point [tidemark::aged::listed_point $::grid $row]
    set heldout {}
    set direct {}
    set fitStates {}
    foreach key $keys transition [list $first $second] {
        dict set heldout $key [list {kind corner slew 0.0186 load 0.001 i 0 j 0 position1 0 position2 0} $point]
        dict set direct $key {0 0} fall {1e-11 1e-11 0}
        dict set direct $key {1 1} fall [list 2e-11 $transition 0]
        dict set fitStates $key state {sense positive_unate type combinational}
    }
    return [tidemark::aged::judge_listed $::grid $row $aged $direct $heldout $fitStates {derate 1.0}]
}

# The greater table at the four grid points around the point is 26, 38, 50
# and 61 ps, read halfway along the slews and 0.502 of the way along the
# loads.
test listed-judge-1 {the arc's table is the greatest over its states, against the slowest direct run, in both orders} -body {
    set table [expr {(0.026 * 0.5 + 0.050 * 0.5) * (1 - (0.0182 - 0.01245) / (0.0239 - 0.01245))
        + (0.038 * 0.5 + 0.061 * 0.5) * ((0.0182 - 0.01245) / (0.0239 - 0.01245))}]
    set result {}
    foreach order {{30e-12 44e-12} {44e-12 30e-12}} {
        set judged [judge_case {*}$order]
        lappend result [format %.4f [dict get $judged predicted]] [format %.2f [dict get $judged direct]] \
            [dict get $judged miss]
    }
    list [format %.4f [expr {$table * 1e3}]] $result
} -result {43.7751 {43.7751 44.00 0 43.7751 44.00 0}}

test listed-judge-2 {a table past 5% or 2 ps of the slowest direct run misses, and one inside passes} -body {
    lmap slowest {41.6e-12 41.8e-12 46.0e-12 46.2e-12} {
        dict get [judge_case 10e-12 $slowest] miss
    }
} -result {1 0 0 1}

test listed-judge-3 {a state without its direct run at the point fails} -body {
    set keys {{X A1 {A0 0 S 1} combinational}}
    set row [row slew 0.0771 load 0.0182 keys $keys number 3]
    set aged [dict create [lindex $keys 0] {fall_transition {{0.01 0.02 0.03} {0.01 0.02 0.03} {0.01 0.02 0.03}}}]
    set heldout [dict create [lindex $keys 0] [list [tidemark::aged::listed_point $grid $row]]]
    tidemark::aged::judge_listed $grid $row $aged {} $heldout \
        [dict create [lindex $keys 0] {state {sense positive_unate type combinational}}] {derate 1.0}
} -returnCodes error -result {listed point 3 has no direct run on A1_X_A00_S1}

file delete -force $scratch
cleanupTests
