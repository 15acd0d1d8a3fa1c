package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tidemark

# HAND NETLISTS
proc device {type d g s} {
    set bulk [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    dict create type $type model sg13_lv_$type d $d g $g s $s b $bulk w 1e-06 l 1.3e-07 ng 1 m 1
}

set nand2 [dict create cell hand_nand2 ports {Y A B VDD VSS} pins {A input B input Y output} \
    inputs {A B} outputs {Y} power VDD ground VSS spice {} devices [dict create \
        N0 [device nmos Y A net1] N1 [device nmos net1 B VSS] \
        P0 [device pmos Y A VDD] P1 [device pmos Y B VDD]]]

# Y = !A while EN is high, released while EN is low
set tinv [dict create cell hand_tinv ports {Y A EN VDD VSS} pins {A input EN input Y output} \
    inputs {A EN} outputs {Y} power VDD ground VSS spice {} devices [dict create \
        P0 [device pmos net1 A VDD] P1 [device pmos Y ENB net1] \
        N1 [device nmos Y EN net2] N0 [device nmos net2 A VSS] \
        P2 [device pmos ENB EN VDD] N2 [device nmos ENB EN VSS]]]

proc side_states {arc} {
    lmap state [dict get $arc states] {dict get $state side}
}

proc summary {arcs} {
    lmap arc [dict get $arcs arcs] {
        list [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc timing_sense] \
            [dict get $arc kind] [dict get $arc when] [llength [dict get $arc states]]
    }
}

proc kit_cell {cell} {
    set netlist [tidemark::cdl::load $cell]
    tidemark::arcs::discover $netlist [tidemark::switch::truth $netlist]
}

# DISCOVERY ON HAND NETLISTS
test arcs-discover-1 {nand2 has one negative arc per input} -body {
    set arcs [tidemark::arcs::discover $nand2 [tidemark::switch::truth $nand2]]
    list [summary $arcs] [dict get $arcs dropped]
} -result {{{A combinational negative_unate single {} 1} {B combinational negative_unate single {} 1}} {}}

test arcs-discover-2 {nand2 arc states} -body {
    set arcs [tidemark::arcs::discover $nand2 [tidemark::switch::truth $nand2]]
    lindex [dict get $arcs arcs] 0
} -result {pin Y related_pin A timing_type combinational timing_sense negative_unate when {} sdf_cond {} kind single states {{side {B 1} sense negative_unate}}}

test arcs-discover-3 {an enable that rises gives a positive enable and a negative disable} -body {
    set arcs [tidemark::arcs::discover $tinv [tidemark::switch::truth $tinv]]
    lrange [dict get $arcs arcs] 1 end
} -result {{pin Y related_pin EN timing_type three_state_enable timing_sense positive_unate when {} sdf_cond {} kind single states {{side {A 0} sense positive_unate output rise} {side {A 1} sense positive_unate output fall}}} {pin Y related_pin EN timing_type three_state_disable timing_sense negative_unate when {} sdf_cond {} kind single states {{side {A 1} sense negative_unate output rise} {side {A 0} sense negative_unate output fall}}}}

test arcs-discover-4 {the data input of a three-state inverter is sensitised with the enable high only} -body {
    set arcs [tidemark::arcs::discover $tinv [tidemark::switch::truth $tinv]]
    lindex [dict get $arcs arcs] 0
} -result {pin Y related_pin A timing_type combinational timing_sense negative_unate when {} sdf_cond {} kind single states {{side {EN 1} sense negative_unate}}}

test arcs-discover-5 {a missing truth table state fails naming the cell and state} -body {
    set truth [tidemark::switch::truth $nand2]
    dict unset truth {1 0}
    tidemark::arcs::discover $nand2 $truth
} -returnCodes error -result {hand_nand2: truth table has no state {1 0} of {A B}}

test arcs-discover-6 {an undecided output fails naming the cell, output and state} -body {
    set truth [tidemark::switch::truth $nand2]
    dict set truth {0 1} Y X
    tidemark::arcs::discover $nand2 $truth
} -returnCodes error -result {hand_nand2: Y is 'X' in state {0 1}, not 0, 1 or Z}

test arcs-discover-7 {a truth table without the output fails} -body {
    set truth [tidemark::switch::truth $nand2]
    dict set truth {1 1} {Q 0}
    tidemark::arcs::discover $nand2 $truth
} -returnCodes error -result {hand_nand2: truth table state {1 1} has no value for Y}

test arcs-truth-1 {a truth table state that is not a dictionary fails as a project error} -body {
    set truth [tidemark::switch::truth $nand2]
    dict set truth {1 1} {Y 0 Q}
    list [catch {tidemark::arcs::discover $nand2 $truth} message options] [dict get $options -errorcode] $message
} -result {1 TIDEMARK {hand_nand2: truth table state {1 1} has no value for Y}}

test arcs-discover-8 {a netlist without inputs fails} -body {
    tidemark::arcs::discover [dict remove $nand2 inputs] {}
} -returnCodes error -result {netlist has no 'inputs' entry}

test arcs-discover-9 {an output released by both levels of one input fails} -body {
    tidemark::arcs::discover $nand2 {{0 0} {Y Z} {0 1} {Y 1} {1 0} {Y 1} {1 1} {Y Z}}
} -returnCodes error -result {hand_nand2: Y is released by both levels of A}

# DISCOVERY ON KIT CELLS
test arcs-kit-1 {mux2_2 data inputs keep one class across the cut-off branch} -body {
    set arcs [kit_cell sg13g2_mux2_2]
    lmap arc [lrange [dict get $arcs arcs] 0 1] {list [dict get $arc kind] [side_states $arc]}
} -result {{single {{A1 0 S 0} {A1 1 S 0}}} {single {{A0 0 S 1} {A0 1 S 1}}}}

test arcs-kit-2 {mux2_2 select arcs} -body {
    set arcs [kit_cell sg13g2_mux2_2]
    lmap arc [lrange [dict get $arcs arcs] 2 end] {
        list [dict get $arc timing_sense] [dict get $arc when] [dict get $arc sdf_cond] [side_states $arc]
    }
} -result {{positive_unate {(!A0 * A1)} {A0 == 1'b0 && A1 == 1'b1} {{A0 0 A1 1}}} {negative_unate {(A0 * !A1)} {A0 == 1'b1 && A1 == 1'b0} {{A0 1 A1 0}}} {non_unate {} {} {{A0 0 A1 1} {A0 1 A1 0}}}}

test arcs-kit-3 {xor2_1 arcs} -body {
    summary [kit_cell sg13g2_xor2_1]
} -result {{A combinational positive_unate conditional !B 1} {A combinational negative_unate conditional B 1} {A combinational non_unate default {} 2} {B combinational positive_unate conditional !A 1} {B combinational negative_unate conditional A 1} {B combinational non_unate default {} 2}}

test arcs-kit-4 {a221oi_1 C1 keeps five of nine classes} -body {
    set arcs [kit_cell sg13g2_a221oi_1]
    set kept [lmap arc [dict get $arcs arcs] {
        if {[dict get $arc related_pin] ne "C1" || [dict get $arc kind] ne "conditional"} continue
        dict get $arc when
    }]
    set default [lsearch -inline [dict get $arcs arcs] {pin Y related_pin C1 * kind default *}]
    set dropped [lmap class [dict get [lindex [dict get $arcs dropped] 0] classes] {
        list [dict get $class when] [dict get $class count]
    }]
    list $kept [llength [dict get $default states]] [dict get [lindex [dict get $arcs dropped] 0] related_pin] $dropped
} -result {{{(!A1 * !A2 * !B1 * !B2)} {(!A1 * !A2 * !B1 * B2)} {(!A1 * !A2 * B1 * !B2)} {(!A1 * A2 * !B1 * !B2)} {(A1 * !A2 * !B1 * !B2)}} 9 C1 {{{(!A1 * A2 * !B1 * B2)} 2} {{(!A1 * A2 * B1 * !B2)} 2} {{(A1 * !A2 * !B1 * B2)} 2} {{(A1 * !A2 * B1 * !B2)} 2}}}

test arcs-kit-5 {a221oi_1 has three classes on each of A1 A2 B1 B2, all kept} -body {
    set arcs [kit_cell sg13g2_a221oi_1]
    set counts {}
    foreach arc [dict get $arcs arcs] {
        dict incr counts [dict get $arc related_pin]:[dict get $arc kind]
    }
    list $counts [llength [dict get $arcs dropped]]
} -result {{A1:conditional 3 A1:default 1 A2:conditional 3 A2:default 1 B1:conditional 3 B1:default 1 B2:conditional 3 B2:default 1 C1:conditional 5 C1:default 1} 1}

test arcs-kit-6 {ebufn_2 arcs} -body {
    dict get [kit_cell sg13g2_ebufn_2] arcs
} -result {{pin Z related_pin A timing_type combinational timing_sense positive_unate when {} sdf_cond {} kind single states {{side {TE_B 0} sense positive_unate}}} {pin Z related_pin TE_B timing_type three_state_enable timing_sense negative_unate when {} sdf_cond {} kind single states {{side {A 1} sense negative_unate output rise} {side {A 0} sense negative_unate output fall}}} {pin Z related_pin TE_B timing_type three_state_disable timing_sense positive_unate when {} sdf_cond {} kind single states {{side {A 0} sense positive_unate output rise} {side {A 1} sense positive_unate output fall}}}}

# AGREEMENT WITH THE KIT LIBERTY
set kitTree [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]
set number 0
foreach cell {sg13g2_a221oi_1 sg13g2_mux2_2 sg13g2_xor2_1 sg13g2_nand3b_1 sg13g2_ebufn_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1} {
    test arcs-kit-agree-[incr number] "$cell arcs agree with the kit" -body {
        tidemark::arcs::agree [kit_cell $cell] [tidemark::liberty::arcs $kitTree $cell] $cell
    } -result {}
}

# CLASS SELECTION
proc class {args} {
    dict create states [lmap side $args {dict create side $side sense negative_unate}]
}

proc counts {classes} {
    lmap class $classes {tidemark::arcs::count $class}
}

test arcs-select-1 {smaller count listed first} -body {
    lassign [tidemark::arcs::select [list [class {A 0 B 0 C 0}] [class {A 1 B 0 C 0}] [class {A 1 B 1 C 0}]]] kept dropped
    list [counts $kept] [counts $dropped]
} -result {{0 1} 2}

test arcs-select-2 {smaller count listed last} -body {
    lassign [tidemark::arcs::select [list [class {A 1 B 1 C 0}] [class {A 1 B 0 C 0}] [class {A 0 B 0 C 0}]]] kept dropped
    list [counts $kept] [counts $dropped]
} -result {{1 0} 2}

test arcs-select-3 {one above the least is kept, two above is dropped} -body {
    set first [tidemark::arcs::select [list [class {A 1 B 0 C 0}] [class {A 1 B 1 C 0}]]]
    set second [tidemark::arcs::select [list [class {A 1 B 1 C 1}] [class {A 1 B 0 C 0}]]]
    list [lmap part $first {counts $part}] [lmap part $second {counts $part}]
} -result {{{1 2} {}} {1 3}}

test arcs-select-4 {a class of several states counts the inputs high in all of them} -body {
    set several [class {A 1 B 0 C 1} {A 1 B 1 C 0}]
    lassign [tidemark::arcs::select [list [class {A 1 B 1 C 1}] [class {A 0 B 1 C 1}] $several]] kept dropped
    list [tidemark::arcs::count $several] [llength $kept] [lmap class $dropped {dict get [lindex [dict get $class states] 0] side}]
} -result {1 2 {{A 1 B 1 C 1}}}

test arcs-select-5 {no classes fail} -body {
    tidemark::arcs::select {}
} -returnCodes error -result {no classes to select from}

test arcs-select-6 {a class without states fails} -body {
    tidemark::arcs::count {states {}}
} -returnCodes error -result {class 'states {}' has no states}

test arcs-select-7 {a class whose states share no side input fails} -body {
    tidemark::arcs::describe [dict get [class {A 1 B 0} {A 0 B 1}] states]
} -returnCodes error -result {side states {{A 1 B 0} {A 0 B 1}} of one class share no input, so the class can have no when}

test arcs-select-8 {the when of a class of several states holds the inputs they share} -body {
    set class [tidemark::arcs::describe [dict get [class {A 1 B 0 C 1} {A 1 B 1 C 1}] states]]
    list [dict get $class when] [dict get $class sdf_cond] [dict get $class count] [dict get $class sense]
} -result {{(A * C)} {A == 1'b1 && C == 1'b1} 2 negative_unate}

# GREATEST TABLES
set slow {cell_rise {{0.30 0.40} {0.50 0.60}} rise_transition {{0.10 0.20} {0.30 0.40}}}
set fast {cell_rise {{0.20 0.30} {0.40 0.50}} rise_transition {{0.05 0.15} {0.25 0.35}}}

test arcs-greatest-1 {slowest state given first} -body {
    tidemark::arcs::greatest [list $slow $fast]
} -result {cell_rise {{0.3 0.4} {0.5 0.6}} rise_transition {{0.1 0.2} {0.3 0.4}}}

test arcs-greatest-2 {slowest state given last} -body {
    tidemark::arcs::greatest [list $fast $fast $slow]
} -result {cell_rise {{0.3 0.4} {0.5 0.6}} rise_transition {{0.1 0.2} {0.3 0.4}}}

test arcs-greatest-3 {delay and slew maxima from different states} -body {
    tidemark::arcs::greatest [list {cell_fall {{1 5}} fall_transition {{7 2}}} {cell_fall {{3 4}} fall_transition {{6 8}}}]
} -result {cell_fall {{3 5}} fall_transition {{7 8}}}

test arcs-greatest-4 {a grid with a missing row fails} -body {
    tidemark::arcs::greatest [list $slow {cell_rise {{0.2 0.3}} rise_transition {{0.05 0.15} {0.25 0.35}}}]
} -returnCodes error -result {table cell_rise of state 2 has 1 rows, not 2}

test arcs-greatest-5 {a grid with a missing column fails} -body {
    tidemark::arcs::greatest [list $slow {cell_rise {{0.2 0.3} {0.4 0.5}} rise_transition {{0.05 0.15} {0.25}}}]
} -returnCodes error -result {table rise_transition of state 2 has a row of 1 values, not 2}

test arcs-greatest-6 {a table missing from a later state fails} -body {
    tidemark::arcs::greatest [list $slow {cell_rise {{0.2 0.3} {0.4 0.5}}}]
} -returnCodes error -result {table rise_transition is missing from state 2}

test arcs-greatest-7 {a table missing from the first state fails} -body {
    tidemark::arcs::greatest [list {cell_rise {{0.2 0.3} {0.4 0.5}}} $slow]
} -returnCodes error -result {table rise_transition is missing from state 1}

test arcs-greatest-8 {a value that is not a number fails} -body {
    tidemark::arcs::greatest [list {cell_rise {{0.2 nan?}}} {cell_rise {{0.2 0.3}}}]
} -returnCodes error -result {table cell_rise holds 'nan?', which is not a number}

test arcs-greatest-9 {no states fail} -body {
    tidemark::arcs::greatest {}
} -returnCodes error -result {no tables to take the greatest of}

# AGREEMENT CHECK
set kitMux {
    {pin X related_pin A0 timing_type combinational timing_sense positive_unate when {} sdf_cond {}}
    {pin X related_pin A1 timing_type combinational timing_sense positive_unate when {} sdf_cond {}}
    {pin X related_pin S timing_type combinational timing_sense positive_unate when {(!A0 * A1)} sdf_cond {A0 == 1'b0 && A1 == 1'b1}}
    {pin X related_pin S timing_type combinational timing_sense non_unate when {} sdf_cond {}}
    {pin X related_pin S timing_type combinational timing_sense negative_unate when {(A0 * !A1)} sdf_cond {A0 == 1'b1 && A1 == 1'b0}}
}

proc mux_arcs {positiveWhen negativeWhen} {
    set arcs {}
    foreach {related sense when} [list A0 positive_unate {} A1 positive_unate {} \
            S positive_unate $positiveWhen S negative_unate $negativeWhen S non_unate {}] {
        lappend arcs [dict create pin X related_pin $related timing_type combinational \
            timing_sense $sense when $when sdf_cond {} kind single states {}]
    }
    dict create cell sg13g2_mux2_2 arcs $arcs dropped {}
}

test arcs-agree-1 {whens written in other but equal forms agree} -body {
    tidemark::arcs::agree [mux_arcs {A1&!A0} {!(!A0 + A1)}] $kitMux sg13g2_mux2_2
} -result {}

test arcs-agree-2 {a dropped when on the mux select arc is reported} -body {
    tidemark::arcs::agree [mux_arcs {} {(A0 * !A1)}] $kitMux sg13g2_mux2_2
} -result {{sg13g2_mux2_2: S -> X combinational positive_unate when (!A0 * A1): missing from ours} {sg13g2_mux2_2: S -> X combinational positive_unate: not in the kit}}

test arcs-agree-3 {a when of another function is reported} -body {
    tidemark::arcs::agree [mux_arcs {(A0 * A1)} {(A0 * !A1)}] $kitMux sg13g2_mux2_2
} -result {{sg13g2_mux2_2: S -> X combinational positive_unate when (!A0 * A1): missing from ours} {sg13g2_mux2_2: S -> X combinational positive_unate when (A0 * A1): not in the kit}}

test arcs-agree-4 {a sense that differs is reported} -body {
    set ours [mux_arcs {(!A0 * A1)} {(A0 * !A1)}]
    dict set ours arcs [lreplace [dict get $ours arcs] 0 0 \
        [dict replace [lindex [dict get $ours arcs] 0] timing_sense negative_unate]]
    tidemark::arcs::agree $ours $kitMux sg13g2_mux2_2
} -result {{sg13g2_mux2_2: A0 -> X combinational positive_unate: missing from ours} {sg13g2_mux2_2: A0 -> X combinational negative_unate: not in the kit}}

test arcs-agree-5 {a missing timing_type is combinational} -body {
    set kit [lmap arc $kitMux {dict remove $arc timing_type}]
    tidemark::arcs::agree [mux_arcs {(!A0 * A1)} {(A0 * !A1)}] $kit sg13g2_mux2_2
} -result {}

test arcs-agree-6 {a garbled kit when fails naming the cell and arc} -body {
    set kit [lreplace $kitMux 2 2 [dict replace [lindex $kitMux 2] when {(!A0 * A1}]]
    tidemark::arcs::agree [mux_arcs {(!A0 * A1)} {(A0 * !A1)}] $kit sg13g2_mux2_2
} -returnCodes error -result {sg13g2_mux2_2: S -> X: garbled Boolean expression '(!A0 * A1': missing ')'}

test arcs-agree-7 {arcs of another cell fail} -body {
    tidemark::arcs::agree [mux_arcs {} {}] $kitMux sg13g2_xor2_1
} -returnCodes error -result {arcs of sg13g2_mux2_2 were given for sg13g2_xor2_1}

test arcs-agree-8 {an arc twice in ours against once in the kit is reported} -body {
    set ours [mux_arcs {(!A0 * A1)} {(A0 * !A1)}]
    dict lappend ours arcs [lindex [dict get $ours arcs] 0]
    tidemark::arcs::agree $ours $kitMux sg13g2_mux2_2
} -result {{sg13g2_mux2_2: A0 -> X combinational positive_unate: not in the kit}}

cleanupTests
