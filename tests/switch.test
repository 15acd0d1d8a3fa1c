package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tidemark

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case_cell {file cell} {
    global cases
    tidemark::cdl::read_cdl [file join $cases $file] $cell
}

# States where the switch-level table and the expected function differ
proc mismatches {cell output function} {
    set netlist [tidemark::cdl::load $cell]
    set inputs [dict get $netlist inputs]
    set table [tidemark::switch::truth $netlist]
    set wrong {}
    if {[dict size $table] != (1 << [llength $inputs])} {
        lappend wrong "[dict size $table] states"
    }
    dict for {key row} $table {
        set want [apply [list $inputs [list expr $function]] {*}$key]
        if {$row ne [list $output $want]} {
            lappend wrong [list $key $row]
        }
    }
    return $wrong
}

# KIT FUNCTIONS
test switch-truth-1 {a221oi_1} -body {
    mismatches sg13g2_a221oi_1 Y {!(($A1 && $A2) || ($B1 && $B2) || $C1)}
} -result {}

test switch-truth-2 {mux2_2} -body {
    mismatches sg13g2_mux2_2 X {$S ? $A1 : $A0}
} -result {}

test switch-truth-3 {xor2_1} -body {
    mismatches sg13g2_xor2_1 X {$A ^ $B}
} -result {}

test switch-truth-4 {nand3b_1} -body {
    mismatches sg13g2_nand3b_1 Y {!(!$A_N && $B && $C)}
} -result {}

test switch-truth-5 {ebufn_2 is released while TE_B is high} -body {
    mismatches sg13g2_ebufn_2 Z {$TE_B ? "Z" : $A}
} -result {}

test switch-truth-6 {buf_8} -body {
    mismatches sg13g2_buf_8 X {$A}
} -result {}

test switch-truth-7 {inv_1} -body {
    mismatches sg13g2_inv_1 Y {!$A}
} -result {}

test switch-truth-8 {nand2_1} -body {
    mismatches sg13g2_nand2_1 Y {!($A && $B)}
} -result {}

test switch-truth-9 {table keys follow the input order} -body {
    dict keys [tidemark::switch::truth [tidemark::cdl::load sg13g2_nand2_1]]
} -result {{0 0} {0 1} {1 0} {1 1}}

# COMPONENTS
test switch-cccs-1 {mux2_2 components in gate order} -body {
    tidemark::switch::cccs [tidemark::cdl::load sg13g2_mux2_2]
} -result {{devices {P0 N0} nets Sb outputs Sb} {devices {P1 P4 P3 P2 N4 N2 N3 N1} nets {net1 net3 net4 net5 net6} outputs net6} {devices {P5 N5} nets X outputs X}}

test switch-cccs-2 {cross-coupled gates are refused} -body {
    tidemark::switch::cccs [case_cell switch_faults.cdl switch_loop]
} -returnCodes error -result {switch_loop: gates form a loop through nets Q, QN}

test switch-cccs-3 {a gate that nothing drives} -body {
    tidemark::switch::evaluate [case_cell switch_faults.cdl switch_floating] {A 0}
} -returnCodes error -result {switch_floating: gate net nowhere of device N0 is driven by nothing}

test switch-cccs-4 {an input on a source or drain} -body {
    tidemark::switch::cccs [case_cell switch_faults.cdl switch_pass]
} -returnCodes error -result {switch_pass: input A reaches the source or drain of device N0, which the switch model does not handle}

test switch-cccs-5 {an output that no device drives} -body {
    tidemark::switch::truth [case_cell switch_faults.cdl switch_undriven]
} -returnCodes error -result {switch_undriven: output Y is driven by nothing}

# NETWORKS
test switch-networks-1 {a221oi_1} -body {
    tidemark::switch::networks [tidemark::cdl::load sg13g2_a221oi_1]
} -result {Y {pullup {(A1 | A2) & (B1 | B2) & C1} pulldown {(A1 & A2) | (B1 & B2) | C1}}}

test switch-networks-2 {nand3b_1} -body {
    tidemark::switch::networks [tidemark::cdl::load sg13g2_nand3b_1]
} -result {net1 {pullup A_N pulldown A_N} Y {pullup {B | C | net1} pulldown {net1 & B & C}}}

test switch-networks-3 {a five-device bridge is refused} -body {
    tidemark::switch::networks [case_cell switch_bridge.cdl switch_bridge]
} -returnCodes error -result {switch_bridge: pull-down of Y is not series-parallel (nets a, b, VSS, Y)}

test switch-networks-4 {the bridge without its middle device reduces} -body {
    tidemark::switch::networks [case_cell switch_bridge.cdl switch_bridge_cut]
} -result {Y {pullup A pulldown {(A & D) | (B & E)}}}

test switch-networks-5 {the truth table refuses the bridge too} -body {
    tidemark::switch::truth [case_cell switch_bridge.cdl switch_bridge]
} -returnCodes error -result {switch_bridge: pull-down of Y is not series-parallel (nets a, b, VSS, Y)}

test switch-networks-6 {stacks read from the rail for the pull-up and from the node for the pull-down} -body {
    tidemark::switch::networks [case_cell switch_tristate.cdl switch_tristate]
} -result {enb {pullup EN pulldown EN} m {pullup {A & enb} pulldown {EN & A}} Y {pullup {D & m} pulldown {m & C}}}

test switch-networks-7 {a node with no pull-up reads 0} -body {
    set netlist [case_cell switch_open_drain.cdl switch_open_drain]
    list [tidemark::switch::networks $netlist] [tidemark::switch::truth $netlist]
} -result {{n {pullup A pulldown A} Y {pullup 0 pulldown n}} {0 {Y 0} 1 {Y Z}}}

# THREE-VALUED EVALUATION
test switch-eval-1 {every net and both rails get a value} -body {
    tidemark::switch::evaluate [tidemark::cdl::load sg13g2_nand2_1] {A 0 B 0}
} -result {VDD 1 VSS 0 A 0 B 0 net1 Z Y 1}

test switch-eval-2 {two drivers fighting give X, and X passes on} -body {
    set netlist [case_cell switch_contention.cdl switch_contention]
    lmap state {{A 0 B 1} {A 1 B 0} {A 0 B 0} {A 1 B 1}} {
        dict filter [tidemark::switch::evaluate $netlist $state] key Y W
    }
} -result {{Y X W X} {Y X W X} {Y 1 W 0} {Y 0 W 1}}

test switch-eval-3 {a clocked inverter is released} -body {
    set netlist [case_cell switch_tristate.cdl switch_tristate]
    lmap state {{A 0 EN 0} {A 1 EN 0} {A 0 EN 1} {A 1 EN 1}} {
        dict get [tidemark::switch::evaluate $netlist [dict merge $state {C 1 D 0}]] m
    }
} -result {Z Z 1 0}

test switch-eval-4 {a released gate behind an open device keeps Z} -body {
    dict filter [tidemark::switch::evaluate [case_cell switch_tristate.cdl switch_tristate] {A 0 EN 0 C 0 D 1}] key m Y
} -result {m Z Y Z}

test switch-eval-5 {a released gate on either side that may conduct gives X} -body {
    set netlist [case_cell switch_tristate.cdl switch_tristate]
    list [dict get [tidemark::switch::evaluate $netlist {A 0 EN 0 C 1 D 1}] Y] \
        [dict get [tidemark::switch::evaluate $netlist {A 0 EN 0 C 0 D 0}] Y] \
        [dict get [tidemark::switch::evaluate $netlist {A 0 EN 0 C 1 D 0}] Y]
} -result {X X X}

test switch-eval-6 {driven gates without a path give Z} -body {
    set netlist [case_cell switch_tristate.cdl switch_tristate]
    list [dict get [tidemark::switch::evaluate $netlist {A 0 EN 1 C 0 D 0}] Y] \
        [dict get [tidemark::switch::evaluate $netlist {A 1 EN 1 C 1 D 1}] Y] \
        [dict get [tidemark::switch::evaluate $netlist {A 1 EN 1 C 1 D 0}] Y] \
        [dict get [tidemark::switch::evaluate $netlist {A 0 EN 1 C 1 D 0}] Y]
} -result {Z Z 1 0}

test switch-eval-7 {a missing input} -body {
    tidemark::switch::evaluate [tidemark::cdl::load sg13g2_nand2_1] {A 0}
} -returnCodes error -result {sg13g2_nand2_1: input B needs the value 0 or 1}

test switch-eval-8 {an input at X} -body {
    tidemark::switch::evaluate [tidemark::cdl::load sg13g2_nand2_1] {A 0 B X}
} -returnCodes error -result {sg13g2_nand2_1: input B needs the value 0 or 1}

test switch-eval-9 {a value for a net that is not an input} -body {
    tidemark::switch::evaluate [tidemark::cdl::load sg13g2_nand2_1] {A 0 B 1 Y 1}
} -returnCodes error -result {sg13g2_nand2_1: Y is not an input}

# CONDUCTING PATHS
test switch-conducting-1 {nand2_1 pulled down through both NMOS} -body {
    set netlist [tidemark::cdl::load sg13g2_nand2_1]
    tidemark::switch::conducting $netlist [tidemark::switch::evaluate $netlist {A 1 B 1}] Y
} -result {N0 N1}

test switch-conducting-2 {nand2_1 with A low pulls up through P0 only} -body {
    set netlist [tidemark::cdl::load sg13g2_nand2_1]
    tidemark::switch::conducting $netlist [tidemark::switch::evaluate $netlist {A 0 B 1}] Y
} -result {P0}

test switch-conducting-3 {parallel devices are both listed} -body {
    set netlist [tidemark::cdl::load sg13g2_nand2_1]
    tidemark::switch::conducting $netlist [tidemark::switch::evaluate $netlist {A 0 B 0}] Y
} -result {P0 P1}

test switch-conducting-4 {a conducting dead end is left out} -body {
    set netlist [tidemark::cdl::load sg13g2_mux2_2]
    tidemark::switch::conducting $netlist [tidemark::switch::evaluate $netlist {A0 1 A1 0 S 0}] net6
} -result {N1 N2}

test switch-conducting-5 {both rails when two drivers fight} -body {
    set netlist [case_cell switch_contention.cdl switch_contention]
    tidemark::switch::conducting $netlist [tidemark::switch::evaluate $netlist {A 0 B 1}] Y
} -result {N1 P0}

test switch-conducting-6 {a gate at Z conducts nothing} -body {
    set netlist [case_cell switch_tristate.cdl switch_tristate]
    tidemark::switch::conducting $netlist [tidemark::switch::evaluate $netlist {A 0 EN 0 C 1 D 0}] Y
} -result {}

cleanupTests
