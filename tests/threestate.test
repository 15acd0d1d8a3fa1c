package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

# SET-UP
# One scratch build with the netlist of sg13g2_ebufn_2 at typ_1p20V_25C, and
# one-point jobs over a chosen arc of the cell.
set scratch [scratch threestate]
set ::env(TIDEMARK_BUILD) $scratch
set corner [tidemark::corner typ_1p20V_25C]
set header [tidemark::liberty::header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]]
set netlist [tidemark::cdl::load sg13g2_ebufn_2]
set netlistPath [tidemark::store::write spice sg13g2_ebufn_2 typ_1p20V_25C fresh [tidemark::cdl::spice_text $netlist]]
set arcs [tidemark::arcs::discover $netlist [tidemark::switch::truth $netlist]]
set levels [tidemark::tables::levels $header 1.2]

proc one_arc {type slew load} {
    set only [lsearch -all -inline -index 5 [dict get $::arcs arcs] $type]
    set job [dict create tag ebufn netlist $::netlist path $::netlistPath \
        arcs [dict replace $::arcs arcs $only] grid [list index_1 $slew index_2 $load]]
    set outcome [dict get [tidemark::tables::simulate [list $job] $::corner $::header] ebufn]
    if {[dict exists $outcome failed]} {
        error [dict get $outcome failed]
    }
    return [dict get $outcome states]
}

proc second_deck {name} {
    set dir [file join $::scratch $name]
    set deck [string map [list @NETLIST@ $::netlistPath] [tidemark::read_file [file join $::here cases $name.sp]]]
    tidemark::spice::prepare $dir $deck
    set values {}
    foreach record [tidemark::spice::records [tidemark::spice::run $dir]] {
        dict set values [lrange $record 0 1] [lrange $record 2 end]
    }
    return $values
}

# ENABLE
test threestate-enable-1 {both enable states start from the opposite rail and time a positive delay} -body {
    set states [one_arc three_state_enable 0.0186 0.0054993]
    list [dict keys $states] \
        [expr {[dict get $states {Z TE_B {A 1} three_state_enable} tables cell_rise] > 0}] \
        [expr {[dict get $states {Z TE_B {A 0} three_state_enable} tables cell_fall] > 0}] \
        [dict keys [dict get $states {Z TE_B {A 1} three_state_enable} tables]]
} -result {{{Z TE_B {A 1} three_state_enable} {Z TE_B {A 0} three_state_enable}} 1 1 {cell_rise rise_transition}}

# The hold moved to the enabled rail must stop the point, not time an edge
# that never left its rail.
test threestate-enable-2 {a hold on the wrong rail fails the point as unheld} -body {
    set key {Z TE_B {A 1} three_state_enable}
    set state {sense negative_unate type three_state_enable output rise}
    set deck [tidemark::tables::deck $netlist $corner $netlistPath $key $state $levels {1.86e-11} {5.4993e-15}]
    set planted [string map {{(v(out)-0)/1000} {(v(out)-1.2)/1000}} $deck]
    set dir [file join $scratch unheld]
    tidemark::spice::prepare $dir $planted
    set output [tidemark::spice::run $dir]
    list [expr {$planted ne $deck}] [catch {tidemark::tables::results $output $dir} message] \
        [string match "*point 0 0 fall: the released output sat at 1.* V when the enable edge began*" $message]
} -result {1 1 1}

# DISABLE
# The product times the cut of the driver current into Z held at VDD/2. The
# deck in tests/cases/disable_ebufn_2.sp holds Z through 100 ohm instead,
# reads the current as the drop across it, takes the 50% time of TE_B from
# its literal ramp and runs with ngspice's default integration. The two
# must agree within 5% or 2 ps at 0.3294 ns and at 2.5074 ns. The edges
# differ by more than 60 ps at both slews, so a swapped edge or a factor of
# 2 lies far past the limit.
test threestate-disable-1 {rise (A = 0) and fall (A = 1) against a separately written deck} -body {
    set states [one_arc three_state_disable {0.3294 2.5074} 0.0054993]
    set second [second_deck disable_ebufn_2]
    set within {{value check} {expr {abs($value - $check) <= max(0.05 * $check, 2.0)}}}
    set result {}
    foreach row {0 1} name {disable slow} {
        set rise [expr {[lindex [dict get $states {Z TE_B {A 0} three_state_disable} tables cell_rise] $row 0] * 1e3}]
        set fall [expr {[lindex [dict get $states {Z TE_B {A 1} three_state_disable} tables cell_fall] $row 0] * 1e3}]
        set riseCheck [expr {[lindex [dict get $second [list $name A0]] 0] * 1e12}]
        set fallCheck [expr {[lindex [dict get $second [list $name A1]] 0] * 1e12}]
        lappend result [list [apply $within $rise $riseCheck] [apply $within $fall $fallCheck] \
            [apply $within $rise $fallCheck] [apply $within $fall $riseCheck] \
            [apply $within [expr {2 * $rise}] $riseCheck] [apply $within [expr {2 * $fall}] $fallCheck]]
    }
    set result
} -result {{1 1 0 0 0 0} {1 1 0 0 0 0}}

test threestate-disable-2 {a disable runs one load and writes its value and slew at every load} -body {
    set states [one_arc three_state_disable {0.0186 0.3294} {0.0054993 0.1}]
    set tables [dict get $states {Z TE_B {A 1} three_state_disable} tables]
    set rows [dict get $tables cell_fall]
    list [llength $rows] [expr {[lindex $rows 0 0] == [lindex $rows 0 1]}] \
        [expr {[lindex $rows 1 0] > [lindex $rows 0 0]}] \
        [expr {[dict get $tables fall_transition] eq $rows}]
} -result {2 1 1 1}

test threestate-points-1 {points of each kind of state} -body {
    lmap state {
        {sense negative_unate type combinational}
        {sense negative_unate type three_state_enable output rise}
        {sense positive_unate type three_state_disable output fall}
    } {
        dict keys [tidemark::tables::points {1e-11 2e-11} {1e-15 2e-15} {} $state]
    }
} -result {{{0 0 rise} {0 0 fall} {0 1 rise} {0 1 fall} {1 0 rise} {1 0 fall} {1 1 rise} {1 1 fall}} {{0 0 fall} {0 1 fall} {1 0 fall} {1 1 fall}} {{0 0 rise} {1 0 rise}}}

# DISABLE TABLES ALONG THE SLEW
test threestate-slew-1 {a disable delay that drops with slew is reported, in either row order} -body {
    lmap rows {{{0.03 0.03} {0.0299999 0.0299999}} {{0.0299999 0.0299999} {0.03 0.03}}} {
        tidemark::tables::disable_check [dict create cell_rise $rows] {0.01 0.1}
    }
} -result {{{cell_rise falls from 0.03 to 0.0299999 ns between slews 0.01 and 0.1 ns}} {}}

test threestate-slew-2 {a disable delay of zero or less fails, one just above zero passes} -body {
    list [catch {tidemark::tables::disable_check {cell_fall {{0.0 0.0} {0.01 0.01}}} {0.01 0.1}} message] $message \
        [catch {tidemark::tables::disable_check {cell_fall {{1e-7 1e-7} {0.01 0.01}}} {0.01 0.1}}]
} -result {1 {cell_fall holds 0.0 ns at slew 0.01 ns, which is not a positive delay} 0}

# THREE-STATE TABLES FROM TWO STATES
test threestate-tables-1 {rise tables from one state and fall tables from the other, in either order} -body {
    set rising {cell_rise {{1}} rise_transition {{2}}}
    set falling {cell_fall {{3}} fall_transition {{4}}}
    list [tidemark::tables::three_state_tables [list $rising $falling] c] \
        [tidemark::tables::three_state_tables [list $falling $rising] c]
} -result {{cell_rise {{1}} rise_transition {{2}} cell_fall {{3}} fall_transition {{4}}} {cell_fall {{3}} fall_transition {{4}} cell_rise {{1}} rise_transition {{2}}}}

test threestate-tables-2 {two states of one edge, or an edge with no state, fail} -body {
    set rising {cell_rise {{1}} rise_transition {{2}}}
    list [catch {tidemark::tables::three_state_tables [list $rising $rising] c} one] $one \
        [catch {tidemark::tables::three_state_tables [list $rising] c} two] $two
} -result {1 {c: two states give cell_rise} 1 {c: no state gives cell_fall}}

test threestate-states-1 {a timing type with no deck fails with the cell named} -body {
    tidemark::tables::arc_states {cell c arcs {{pin Q related_pin CLK timing_type rising_edge states {{side {}}}}}}
} -returnCodes error -result {c: no deck for timing type rising_edge}

test threestate-states-2 {three-state session folders carry their timing type} -body {
    lmap key {{Z A {TE_B 0} combinational} {Z TE_B {A 1} three_state_enable} {Z TE_B {A 0} three_state_disable}} {
        tidemark::tables::state_name $key
    }
} -result {A_Z_TE_B0 TE_B_Z_A1_enable TE_B_Z_A0_disable}

# RELEASED OUTPUT CAPACITANCE
set released {inputs {A TE_B} logic {Z {function A three_state TE_B}} states {
    {0 0} {outputs {Z 0}} {0 1} {outputs {Z Z}} {1 0} {outputs {Z 1}} {1 1} {outputs {Z Z}}}}

test threestate-released-1 {released states are those whose output is Z} -body {
    tidemark::tables::released_states $released Z
} -result {{A 0 TE_B 1} {A 1 TE_B 1}}

# The product takes the charge over a ramp at the fastest slew. The deck in
# tests/cases/pin_capacitance_ebufn_2.sp takes the small-signal capacitance at
# 1 GHz, averaged over bias points from 0.1 to 1.1 V. The written capacitance,
# the mean of the largest rise and fall values, must lie within 15% of the
# larger average of the two A states.
test threestate-capacitance-1 {Z capacitance with the driver off against an AC deck} -body {
    set job [dict create tag ebufn netlist $netlist path $netlistPath grid {index_1 {0.0186} index_2 {0.0054993}}]
    set pins [dict get [tidemark::tables::output_capacitance $job $released $corner $header] pins Z]
    set written [expr {([dict get $pins rise_capacitance] + [dict get $pins fall_capacitance]) / 2.0}]
    set second [second_deck pin_capacitance_ebufn_2]
    set ac [expr {max([lindex [dict get $second {ac 0}] 0], [lindex [dict get $second {ac 1.2}] 0]) * 1e12}]
    list [expr {abs($written / $ac - 1) < 0.15}] [expr {abs(2 * $written / $ac - 1) < 0.15}] \
        [expr {$written > 0.003 && $written < 0.008}]
} -result {1 0 1}

test threestate-pin-1 {a pin run that is unsettled, garbled or short of an edge fails with its folder} -body {
    lmap output {
        "TM pin rise ok -6e-15\nTM pin fall unsettled\n"
        "TM pin rise ok -6e-15\nTM pin fall ok nan\n"
        "TM pin rise ok -6e-15\n"
        "TM pin rise ok -6e-15\nTM pin rise ok -6e-15\nTM pin fall ok 6e-15\n"
    } {
        catch {tidemark::tables::pin_results $output run} message
        set message
    }
} -result {{run: the current into the released output is still above 1.0% of its peak at the stop time of the fall edge} {run: fall charge 'nan' is not a number} {run: the fall edge did not come back} {run: the rise edge came back twice}}

test threestate-pin-2 {a pin run gives both charges} -body {
    tidemark::tables::pin_results "TM pin rise ok -6e-15\nTM pin fall ok 5.5e-15\n" run
} -result {rise -6e-15 fall 5.5e-15}

# ENABLE HISTORY
# Our enable starts from the DC point with Z held at the other rail, the
# state a driver settles to after a long time released. signoff's deck at
# typ_1p20V_125C enables about 2 ns after the driver was disabled, and its
# internal nodes have not settled then. tests/cases/enable_history_ebufn_2.sp
# drives Z high, disables, pulls Z low through 1 kohm and enables 2 ns or
# 40 ns later. The product's value must agree with the 40 ns run within 5% or
# 2 ps, and the 2 ns run lies outside that bound (about 53.3 ps against 56.2
# ps), which is the miss that leaves the cell out of that corner's library.
test threestate-history-1 {the enable rise at typ_1p20V_125C matches a long driven history, not a short one} -setup {
    set hot [tidemark::corner typ_1p20V_125C]
    set hotHeader [tidemark::tables::library_header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_125C]] $hot]
    set hotPath [tidemark::store::write spice sg13g2_ebufn_2 typ_1p20V_125C fresh [tidemark::cdl::spice_text $netlist]]
} -body {
    set only [lsearch -all -inline -index 5 [dict get $arcs arcs] three_state_enable]
    set job [dict create tag hot netlist $netlist path $hotPath \
        arcs [dict replace $arcs arcs $only] grid {index_1 0.3294 index_2 0.00268724}]
    set outcome [dict get [tidemark::tables::simulate [list $job] $hot $hotHeader] hot]
    set ours [expr {[lindex [dict get $outcome states {Z TE_B {A 1} three_state_enable} tables cell_rise] 0 0] * 1e3}]
    set dir [file join $scratch history]
    tidemark::spice::prepare $dir [string map [list @NETLIST@ $hotPath] \
        [tidemark::read_file [file join $here cases enable_history_ebufn_2.sp]]]
    set runs {}
    foreach record [tidemark::spice::records [tidemark::spice::run $dir]] {
        if {[lindex $record 0] eq "enable"} {
            dict set runs [lindex $record 1] [expr {[tidemark::spice::number [lindex $record 2]] * 1e12}]
        }
    }
    set within {{value check} {expr {abs($value - $check) <= max(0.05 * $check, 2.0)}}}
    list [apply $within $ours [dict get $runs long]] [apply $within $ours [dict get $runs short]] \
        [expr {$ours > 40.0 && $ours < 80.0}]
} -result {1 0 1}

file delete -force $scratch
unset ::env(TIDEMARK_BUILD)
cleanupTests
