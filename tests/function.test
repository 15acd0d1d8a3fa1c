package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

source [file join $here support.tcl]
set scratch [scratch function]
file delete -force $scratch
set env(TIDEMARK_BUILD) $scratch

proc prepare {cell} {
    set netlist [tidemark::cdl::load $cell]
    set path [tidemark::store::write spice $cell typ_1p20V_25C fresh [tidemark::cdl::spice_text $netlist]]
    return [list $netlist $path]
}

proc run_with {mode cell} {
    lassign [prepare $cell] netlist path
    set ::env(TIDEMARK_NGSPICE) [file join $::here cases function_fake_ngspice.sh]
    set ::env(FAKE_MODE) $mode
    try {
        set code [catch {tidemark::function::run $netlist typ_1p20V_25C fresh $path} message]
    } finally {
        unset ::env(TIDEMARK_NGSPICE) ::env(FAKE_MODE)
    }
    set written [file exists [tidemark::store::path states $cell typ_1p20V_25C fresh]]
    return [list $code $written $message]
}

# LEVELS
test function-level-1 {tied output levels just inside and just past the 10% bands} -body {
    lmap volts {1.081 1.079 0.119 0.121 0.599 0.72 0.721 0.479} {tidemark::function::level $volts 1.2}
} -result {1 X 0 X Z Z X X}

# DC RUNS
test function-run-1 {nand2_1 gives !A+!B and agrees with the switch level} -body {
    lassign [prepare sg13g2_nand2_1] netlist path
    set result [tidemark::function::run $netlist typ_1p20V_25C fresh $path]
    list [tidemark::logic::equal [dict get $result logic Y function] {!(A&B)}] \
        [file exists [tidemark::store::path states sg13g2_nand2_1 typ_1p20V_25C fresh]]
} -result {1 1}

test function-run-2 {ebufn_2 released states read both held points} -body {
    lassign [prepare sg13g2_ebufn_2] netlist path
    set result [tidemark::function::run $netlist typ_1p20V_25C fresh $path]
    set state [dict get $result states {1 1}]
    list [dict get $state outputs Z] [dict exists $state held0] [dict exists $state held1] \
        [dict get $result logic Z function] [dict get $result logic Z three_state]
} -result {Z 1 1 A TE_B}

test function-fail-1 {an ngspice error line fails the cell and writes nothing} -body {
    run_with error sg13g2_inv_1
} -match glob -result {1 0 {sg13g2_inv_1: *: ngspice: Error: no such vector}}

test function-fail-5 {a singular-matrix warning fails the cell naming the operating point} -body {
    run_with singular sg13g2_inv_1
} -match glob -result {1 0 {sg13g2_inv_1: *: untied state 1: ngspice: Warning: singular matrix:  check node y}}

test function-fail-2 {a non-zero exit fails the cell and writes nothing} -body {
    run_with exit sg13g2_inv_1
} -match glob -result {1 0 {sg13g2_inv_1: *: ngspice exited with 1}}

proc run_folder {message} {
    string map [list [tidemark::store::run_dir states [tidemark::corner typ_1p20V_25C] sg13g2_inv_1] RUN] $message
}

test function-fail-3 {a missing operating point fails the cell naming the run folder and writes nothing} -body {
    lassign [run_with missing sg13g2_inv_1] code written message
    list $code $written [run_folder $message]
} -result {1 0 {sg13g2_inv_1: RUN: ngspice's output could not be read: state 1 (A = 1) has no untied operating point}}

test function-fail-6 {output that ngspice printed as garbage, with exit 0, names the run folder and says it could not be read} -body {
    lassign [run_with garbage sg13g2_inv_1] code written message
    list $code $written [run_folder $message]
} -result {1 0 {sg13g2_inv_1: RUN: ngspice's output could not be read: state 0 (A = 0) has no tied operating point}}

test function-fail-7 {a nan in the output names the state and point it came in} -body {
    lassign [run_with nan sg13g2_inv_1] code written message
    list $code $written [run_folder $message]
} -result {1 0 {sg13g2_inv_1: RUN: ngspice's output could not be read: state 0 (tied point): y 'nan' is not a number}}

test function-fail-4 {a DC table that differs from the switch level fails naming the state} -body {
    lassign [prepare sg13g2_inv_1] netlist path
    set states [dict create {0} {inputs {A 0} outputs {Y 1}} {1} {inputs {A 1} outputs {Y 1}}]
    tidemark::function::compare $netlist $states [tidemark::switch::truth $netlist]
} -returnCodes error -result {sg13g2_inv_1: state A 1: DC gives Y = 1, switch level gives 0}

# LEAKAGE
# inv_1 with A low: the hand figure is VDD times the untied supply current,
# because the input source sits at 0 V and delivers no power. The tied point
# carries the 10 Mohm tie current (about 60 nA), so a leakage read there would
# be about a thousand times too large.
test function-leakage-1 {inv_1, A low, against VDD times the untied supply current} -body {
    lassign [prepare sg13g2_inv_1] netlist path
    set result [tidemark::function::run $netlist typ_1p20V_25C fresh $path]
    set state [dict get $result states {0}]
    set current [dict get $state untied idd]
    set hand [expr {1.2 * $current * 1e12}]
    set ours [tidemark::function::leakage $state 1.2]
    list [expr {abs($ours - $hand) <= 1e-6 * $hand}] [expr {$current > 0 && $current < 1e-9}] \
        [expr {$ours > 1.0 && $ours < 1000.0}]
} -result {1 1 1}

test function-leakage-2 {a high input adds the power its source delivers} -body {
    set state {inputs {A 1} untied {idd 1e-10 iin {a 2e-11}}}
    format %.4f [tidemark::function::leakage $state 1.2]
} -result 144.0000

test function-leakage-3 {a released state takes the mean of the two held points} -body {
    set state {inputs {A 0} untied {idd 9e-9 iin {a 0}} held0 {idd 1e-10 iin {a 0}} held1 {idd 3e-10 iin {a 0}}}
    format %.4f [tidemark::function::leakage $state 1.2]
} -result 240.0000

file delete -force $scratch
unset env(TIDEMARK_BUILD)
cleanupTests
