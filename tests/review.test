package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

# Cases of the second plan review, run on the kit's cells. They hold the
# hazards that steps 3 and 6 must handle once built.
source [file join $here support.tcl]
set scratch [scratch review]

proc run_case {name cell} {
    set netlist [tidemark::cdl::load $cell]
    set path [file join $::scratch $cell.sp]
    tidemark::write_file $path [tidemark::cdl::spice_text $netlist]
    set deck [string map [list @NETLIST@ $path] [tidemark::read_file [file join $::here cases review_$name.sp]]]
    set dir [file join $::scratch $name]
    tidemark::spice::prepare $dir $deck
    set values {}
    foreach record [tidemark::spice::records [tidemark::spice::run $dir]] {
        dict set values [lindex $record 0] [lrange $record 1 end]
    }
    return $values
}

# Only the NMOS of inv_1 is shifted, so the rising output's conducting device
# has no shift, yet on a 2 ns falling ramp the output rises earlier.
test review-opposing-1 {5 mV on the opposing NMOS moves the rising delay of inv_1} -body {
    lassign [dict get [run_case opposing_shift sg13g2_inv_1] opposing] fresh aged
    list [expr {$fresh > 80e-12 && $fresh < 100e-12}] [expr {$fresh - $aged > 2e-12}]
} -result {1 1}

# ebufn_2 driving low against the disable pull: with 5 kohm, Z already sits
# more than 10% of VDD off its rail before TE_B moves.
test review-disable-1 {the 5 kohm pull moves Z past 10% of VDD before the disable edge} -body {
    set values [run_case disable_pull sg13g2_ebufn_2]
    list [expr {[dict get $values pull10k] < 0.12}] [expr {[dict get $values pull5k] > 0.12}]
} -result {1 1}

file delete -force $scratch
cleanupTests
