package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

set chain [file join [file dirname $here] designs chain.v]
set scratch [scratch paths]
file delete -force $scratch

# BLOCKED SIDE LEVEL
test paths-chain-1 {a side level that blocks the path fails naming the stage, before any run} -body {
    tidemark::chainsim::stages [file join $here cases paths_blocked_chain.v]
} -returnCodes error -match glob -result {*paths_blocked_chain.v line 18: u4 does not pass an edge from C1 to Y with A1 = 1, A2 = 1, B1 = 0, B2 = 0: Y is 0 for C1 = 0 and 0 for C1 = 1}

# REDUCED CHAIN
# Without ebufn_2, u7 takes n5; without mux2_2 and ebufn_2 as well, it takes
# n4, through both joins. The reduced files are chains of their own.
test paths-reduce-1 {stages a library lacks are removed and their nets joined} -body {
    lassign [tidemark::paths::reduce $chain sg13g2_ebufn_2] one removedOne
    lassign [tidemark::paths::reduce $chain {sg13g2_mux2_2 sg13g2_ebufn_2}] two removedTwo
    set result {}
    foreach text [list $one $two] removed [list $removedOne $removedTwo] file {one.v two.v} {
        set path [file join $scratch $file]
        tidemark::write_file $path $text\n
        lappend result $removed [lmap stage [tidemark::chainsim::stages $path] {
            list [dict get $stage instance] [dict get $stage input] [dict get $stage output]
        }] [regexp {//[^\n]*\n\s*//} $text]
    }
    set result
} -result {u6 {{u1 in n1} {u2 n1 n2} {u3 n2 n3} {u4 n3 n4} {u5 n4 n5} {u7 n5 out}} 0 {u5 u6} {{u1 in n1} {u2 n1 n2} {u3 n2 n3} {u4 n3 n4} {u7 n4 out}} 0}

# CELLS A LIBRARY MAY LACK
# ebufn_2 is left out at typ_1p20V_125C by the corner table, and no corner
# leaves out inv_1.
test paths-absent-1 {a missing chain cell is allowed only where it is left out or not built} -body {
    set chainCells {sg13g2_buf_8 sg13g2_inv_1 sg13g2_ebufn_2}
    list [tidemark::paths::absent $chainCells {sg13g2_buf_8 sg13g2_inv_1} typ_1p20V_125C fresh $chainCells] \
        [tidemark::paths::absent $chainCells {sg13g2_buf_8 sg13g2_inv_1} typ_1p20V_25C fresh {sg13g2_buf_8 sg13g2_inv_1}] \
        [catch {tidemark::paths::absent $chainCells {sg13g2_buf_8 sg13g2_ebufn_2} typ_1p20V_25C fresh $chainCells} message] \
        $message
} -result {{sg13g2_ebufn_2 {left out at typ_1p20V_125C}} {sg13g2_ebufn_2 {not built in this run}} 1 {library typ_1p20V_25C lacks sg13g2_inv_1 of the chain, which is not left out at typ_1p20V_25C}}

# The aged library step's own reason wins over the corner table's, because
# an aged library may leave a cell out for a held-out miss as well.
test paths-absent-2 {a cell left out of an aged library takes that library's reason} -setup {
    set env(TIDEMARK_BUILD) [file join $scratch build]
    tidemark::write_file [tidemark::store::folder aged typ_1p20V_125C_10y.dict] \
        [list library typ_1p20V_125C_10y left_out {sg13g2_ebufn_2 {a held-out miss of our own}}]\n
} -body {
    tidemark::paths::absent {sg13g2_inv_1 sg13g2_ebufn_2} sg13g2_inv_1 typ_1p20V_125C 10y {sg13g2_inv_1 sg13g2_ebufn_2}
} -cleanup {
    unset env(TIDEMARK_BUILD)
} -result {sg13g2_ebufn_2 {left out of the aged library: a held-out miss of our own}}

# CHAINS
test paths-chains-1 {each timed chain reads as a path, and the short one passes through ebufn_2 A to Z} -body {
    set result {}
    dict for {design settings} $tidemark::paths::chains {
        set stages [tidemark::chainsim::stages [file join [file dirname $here] designs $design]]
        lappend result $design [dict get $settings slew] [dict get $settings load] [llength $stages]
    }
    lappend result [lmap stage [tidemark::chainsim::stages [file join [file dirname $here] designs chain_ebufn.v]] {
        list [dict get $stage cell] [dict get $stage from] [dict get $stage sense]
    }]
} -result {chain.v 0.1 0.01 7 chain_ebufn.v 0.05 0.005 3 {{sg13g2_inv_1 A negative} {sg13g2_ebufn_2 A positive} {sg13g2_inv_1 A negative}}}

# THE GATE
# 10% of 500 ps is 50 ps.
test paths-judge-1 {the path delay just inside and just past 10% in both directions} -body {
    lmap sta {549.9 550.1 450.1 449.9} {dict get [tidemark::paths::judge $sta 500.0] miss}
} -result {0 1 0 1}

test paths-judge-2 {a missing, garbled or non-positive ngspice value fails} -body {
    lmap spice {{} 5OO 0 -3} {
        catch {tidemark::paths::judge 500 $spice} message
        set message
    }
} -result {{the ngspice path delay '' is not a number} {the ngspice path delay '5OO' is not a number} {the ngspice path delay 0 ps is not positive} {the ngspice path delay -3 ps is not positive}}

file delete -force $scratch
cleanupTests
