package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

source [file join $here support.tcl]
set scratch [scratch fit]
file delete -force $scratch
set env(TIDEMARK_BUILD) $scratch

# A shift record of inv_1 at typ_1p20V_125C under a variant of its own
proc shift_record {variant years shifts {probabilities {A 0.5}}} {
    set devices {}
    dict for {name volts} $shifts {
        dict set devices $name [dict create type [expr {[string match P* $name] ? "pmos" : "nmos"}] duty 0.5 shift $volts]
    }
    tidemark::store::write shift sg13g2_inv_1 typ_1p20V_125C $variant [dict create cell sg13g2_inv_1 \
        corner typ_1p20V_125C age $years temperature 125 configuration bti.tcl \
        parameters {A_nbti 0.05 A_pbti 0.0167 T0 1 R 0.5} model {n 0.1667 Ea 0.49 k 8.617e-5 year 31557600.0} \
        extrapolated 0 extrapolations {} probabilities $probabilities devices $devices]
}

# SHIFT PATTERN
test fit-pattern-1 {two ages of one pattern share it, each with its largest shift as scale} -body {
    shift_record p10y 10 {P0 0.04 N0 0.012}
    shift_record p1y 1 {P0 0.02725 N0 0.008175}
    set pattern [tidemark::aged::pattern sg13g2_inv_1 typ_1p20V_125C {p10y p1y}]
    list [dict get $pattern weights] [dict get $pattern ages p10y scale] [dict get $pattern ages p1y scale]
} -result {{P0 1.0 N0 0.3} 0.04 0.02725}

# The largest shift is the scale whichever device carries it.
test fit-pattern-2 {the scale is the largest shift with unequal shifts in both orders} -body {
    shift_record q1 10 {P0 0.04 N0 0.012}
    shift_record q2 10 {P0 0.012 N0 0.04}
    list [dict get [tidemark::aged::pattern sg13g2_inv_1 typ_1p20V_125C q1] ages q1 scale] \
        [dict get [tidemark::aged::pattern sg13g2_inv_1 typ_1p20V_125C q2] ages q2 scale] \
        [dict get [tidemark::aged::pattern sg13g2_inv_1 typ_1p20V_125C q2] weights]
} -result {0.04 0.04 {P0 0.3 N0 1.0}}

test fit-pattern-3 {two ages whose patterns differ cannot share a fit} -body {
    shift_record r10y 10 {P0 0.04 N0 0.012}
    shift_record r1y 1 {P0 0.02725 N0 0.009}
    tidemark::aged::pattern sg13g2_inv_1 typ_1p20V_125C {r10y r1y}
} -returnCodes error -result {sg13g2_inv_1 at typ_1p20V_125C: the shift pattern of r1y differs from that of r10y at N0 (0.330275 against 0.3 of the largest)}

test fit-pattern-4 {two ages under other input probabilities cannot share a fit} -body {
    shift_record s10y 10 {P0 0.04 N0 0.012}
    shift_record s1y 1 {P0 0.02725 N0 0.008175} {A 0.9}
    tidemark::aged::pattern sg13g2_inv_1 typ_1p20V_125C {s10y s1y}
} -returnCodes error -result {sg13g2_inv_1 at typ_1p20V_125C: s1y and s10y differ in probabilities}

test fit-pattern-5 {an age with no shifted device has no pattern} -body {
    shift_record t0y 0 {P0 0.0 N0 0.0}
    tidemark::aged::pattern sg13g2_inv_1 typ_1p20V_125C t0y
} -returnCodes error -match glob -result {file */t0y/shift.dict: no device of sg13g2_inv_1 is shifted, so there is no pattern to fit}

test fit-pattern-6 {a missing shift record fails naming it} -body {
    tidemark::aged::pattern sg13g2_inv_1 typ_1p20V_125C {p10y u3y}
} -returnCodes error -match glob -result {file */sg13g2_inv_1/typ_1p20V_125C/u3y/shift.dict is missing}

# An age at 0.67 of the largest scale lies 0.17 from the 0.5 fit scale.
test fit-scales-1 {the fit step refuses an age too close to a fit scale before any run} -body {
    shift_record v10y 10 {P0 0.04 N0 0.012}
    shift_record v4y 4 {P0 0.0268 N0 0.00804}
    set code [catch {tidemark::aged::fit_step typ_1p20V_125C {v10y v4y} sg13g2_inv_1} message]
    list $code $message [file exists [tidemark::store::path fit sg13g2_inv_1 typ_1p20V_125C fresh]]
} -match glob -result {1 {*0.67*0.5*} 0}

# SWITCHING DEVICES
# nand3b_1 B to Y with A_N low: the inverter of A_N (P0, N0) holds net1 high
# and does not switch; the stack and the pull-ups of Y do.
test fit-switching-1 {the switching devices of nand3b_1 B to Y leave out the A_N inverter} -body {
    set netlist [tidemark::cdl::load sg13g2_nand3b_1]
    set path [tidemark::store::write spice sg13g2_nand3b_1 typ_1p20V_125C fresh [tidemark::cdl::spice_text $netlist]]
    set states [tidemark::function::run $netlist typ_1p20V_125C fresh $path]
    tidemark::aged::switching $netlist $states {Y B {A_N 0 C 1} combinational}
} -result {N1 N2 N3 P1 P2 P3}

test fit-switching-2 {with A_N switching, every device switches} -body {
    set netlist [tidemark::cdl::load sg13g2_nand3b_1]
    set states [tidemark::store::read states sg13g2_nand3b_1 typ_1p20V_125C fresh]
    tidemark::aged::switching $netlist $states {Y A_N {B 1 C 1} combinational}
} -result {N0 N1 N2 N3 P0 P1 P2 P3}

test fit-effective-1 {the weight of a state is the largest of its switching devices, in both orders} -body {
    list [tidemark::aged::effective {N1 P2} {N1 0.2 P2 0.7 P0 1.0}] \
        [tidemark::aged::effective {N1 P2} {N1 0.7 P2 0.2 P0 1.0}] \
        [tidemark::aged::effective {N1 P2} {N1 0.0 P0 1.0}]
} -result {{0.7 switching} {0.7 switching} {1.0 cell}}

# LEAD TO THE INPUT THRESHOLD
# A 0.3 ns slew between 20% and 80% with derate 1 is a 0.5 ns ramp, which
# reaches a 50% threshold after 250 ps on either edge, and 40% after 200 ps
# rising or 300 ps falling.
test fit-lead-1 {the time from the ramp's start to the input threshold} -body {
    set levels [dict create input_rise 0.6 input_fall 0.6 span_rise 0.6 span_fall 0.6 derate 1.0]
    set other [dict create input_rise 0.48 input_fall 0.48 span_rise 0.6 span_fall 0.6 derate 1.0]
    lmap value [list [tidemark::aged::lead $levels 1.2 0.3e-9 rise] [tidemark::aged::lead $levels 1.2 0.3e-9 fall] \
        [tidemark::aged::lead $other 1.2 0.3e-9 rise] [tidemark::aged::lead $other 1.2 0.3e-9 fall]] {format %.3f $value}
} -result {250.000 250.000 200.000 300.000}

# TABLE LOOKUP
# The last interval's corners are 1, 2, 4 and 8. At its middle the value is
# their mean, 3.75, and at a quarter of the slew interval and three quarters
# of the load interval it is 0.1875 + 1.125 + 0.25 + 1.5 = 3.0625.
test fit-lookup-1 {a table read off the grid in both axes and in the last interval} -body {
    set index1 {0.05 0.1 0.2}
    set index2 {0.01 0.02 0.04}
    set matrix {{0 0 0} {0 1 2} {0 4 8}}
    lmap {slew load} {0.15 0.03 0.2 0.04 0.125 0.035} {
        format %.6g [tidemark::aged::lookup $index1 $index2 $matrix $slew $load]
    }
} -result {3.75 8 3.0625}

test fit-lookup-2 {a table of one slew or one load, and of one point} -body {
    lmap value [list [tidemark::aged::lookup {0.1} {0.01 0.03} {{1 5}} 0.1 0.02] \
        [tidemark::aged::lookup {0.1 0.3} {0.01} {{1} {5}} 0.25 0.01] \
        [tidemark::aged::lookup {0.1} {0.01} {{7}} 0.1 0.01]] {format %.6g $value}
} -result {3 4 7}

test fit-lookup-3 {a point off a table of one point fails} -body {
    tidemark::aged::lookup {0.1} {0.01} {{7}} 0.2 0.01
} -returnCodes error -result {0.2 ns, 0.01 pF lies off a table of one point}

test fit-lookup-4 {a point past the index fails} -body {
    tidemark::aged::lookup {0.1 0.3} {0.01 0.02} {{1 2} {3 4}} 0.31 0.01
} -returnCodes error -result {0.31 lies outside the index 0.1 to 0.3}

# SUB-GRID POINTS STILL TO RUN
test fit-todo-1 {a disable runs its sub-grid at the lightest load only} -body {
    set plan [dict create state {type three_state_disable sense positive_unate output fall} rows {0 2} columns {0 1 3}]
    set done [dict create {0 0} {}]
    set plan [tidemark::aged::todo $plan $done]
    list [dict get $plan points] [dict keys [dict get $plan todo]]
} -result {{{0 0} {0 1} {0 3} {2 0} {2 1} {2 3}} {{2 0}}}

test fit-todo-2 {a combinational state runs every sub-grid point not yet run} -body {
    set plan [dict create state {type combinational sense negative_unate} rows {0 2} columns {0 3}]
    dict keys [dict get [tidemark::aged::todo $plan {{0 3} {}}] todo]
} -result {{0 0} {2 0} {2 3}}

# STEP OF THE TABLES STEP
# A 1 ns grid slew and derate 0.5: table slews are twice the raw ones.
test fit-step-1 {the slew that sized each point's step in the tables step} -body {
    set fresh {rise_transition {{0.1 0.2 0.3} {0.4 0.5 0.6}}}
    set levels {derate 0.5}
    lmap point {{0 0} {0 2} {1 0} {1 2}} {
        format %.4g [tidemark::aged::tables_slew $fresh $levels rise {*}$point]
    }
} -result {3e-12 4e-10 2e-10 6e-10}

# BREAKPOINTS AROUND THE OUTPUT EDGE
# Centre 1 ns, slew 40 ps: from 940 ps to 1080 ps plus a sixth of 900 ps,
# every 1 ps, which is 291 points after the one at 0.
test fit-breakpoints-1 {breakpoints every fortieth of the slew around the edge} -body {
    set line [tidemark::aged::breakpoints 1e-9 40e-12]
    regexp {\[ (.*) \]$} $line -> list
    set times [lmap {time level} $list {set time}]
    list [string match {alter @vbreak\[pwl\] = \[ 0 0 *} $line] [llength $times] [lindex $times 1] \
        [format %.4g [expr {[lindex $times 2] - [lindex $times 1]}]] [format %.4g [lindex $times end]]
} -result {1 292 9.4e-10 1e-12 1.23e-09}

# A late edge (centre 10 ns, slew 100 ps) has a window from 9.85 ns to
# 11.85 ns, which a fortieth of the slew would fill with 800 points, so it
# takes 300 steps of a three-hundredth of the window.
test fit-breakpoints-2 {a long window takes at most 300 steps} -body {
    set line [tidemark::aged::breakpoints 10e-9 100e-12]
    regexp {\[ (.*) \]$} $line -> list
    set times [lmap {time level} $list {set time}]
    list [expr {[llength $times] - 1}] [format %.4g [lindex $times 1]] \
        [format %.4g [expr {[lindex $times 2] - [lindex $times 1]}]] [format %.4g [lindex $times end]]
} -result {301 9.85e-09 6.67e-12 1.185e-08}

# GATE SOURCES OF A WRITTEN NETLIST
test fit-sources-1 {the gate sources keep the writer's sign} -body {
    set netlist [tidemark::cdl::load sg13g2_inv_1]
    set path [tidemark::store::write spice sg13g2_inv_1 typ_1p20V_125C fit \
        [tidemark::bti::aged_spice $netlist {P0 0.04 N0 0.012}]]
    tidemark::aged::sources $path
} -result {N0 -0.012 P0 0.04}

test fit-sources-2 {a netlist with no gate source fails} -body {
    set path [file join $scratch plain.sp]
    tidemark::write_file $path "* no sources\n.subckt x a b\n.ends\n"
    tidemark::aged::sources $path
} -returnCodes error -match glob -result {*plain.sp has no gate source to scale}

# FIT FILES
test fit-store-1 {a garbled fit file fails naming it} -body {
    set path [tidemark::store::path fit sg13g2_inv_1 typ_1p20V_125C fresh]
    tidemark::write_file $path "keys {kind fit cell sg13g2_inv_1 corner typ_1p20V_125C variant fresh}\ncell \{sg13g2_inv_1\n"
    tidemark::store::read fit sg13g2_inv_1 typ_1p20V_125C fresh
} -returnCodes error -match glob -result {file */sg13g2_inv_1/typ_1p20V_125C/fresh/fit.dict does not hold a dictionary}

test fit-store-2 {a fit file without its sub-grid states fails naming the key} -body {
    tidemark::store::write fit sg13g2_inv_1 typ_1p20V_125C fresh {cell sg13g2_inv_1}
    tidemark::store::read fit sg13g2_inv_1 typ_1p20V_125C fresh
} -returnCodes error -match glob -result {file */fit.dict has no key corner, which every fit file must hold}

test fit-store-3 {an age whose fit is missing fails and writes no library} -body {
    file delete [tidemark::store::path fit sg13g2_inv_1 typ_1p20V_125C fresh]
    set library [tidemark::store::path library {} typ_1p20V_125C p10y]
    tidemark::write_file $library "earlier library\n"
    set code [catch {tidemark::aged::library_step typ_1p20V_125C p10y sg13g2_inv_1} message]
    list $code [string match "sg13g2_inv_1 has no fit at typ_1p20V_125C (*/sg13g2_inv_1/typ_1p20V_125C/fresh/fit.dict is missing), so no aged library of typ_1p20V_125C can be written" $message] [file exists $library]
} -result {1 1 0}

# AGED LEAKAGE
# inv_1 with A low at typ_1p20V_125C on an aged netlist (P0 39 mV, N0 13 mV):
# the product's DC run of the aged netlist against VDD times the supply
# current of a deck written apart. The aged figure must also differ from the
# fresh one by more than 5%, or rerunning it would not matter.
test fit-leakage-1 {aged leakage of inv_1 with A low against a deck written apart} -body {
    set netlist [tidemark::cdl::load sg13g2_inv_1]
    set fresh [tidemark::store::write spice sg13g2_inv_1 typ_1p20V_125C fresh [tidemark::cdl::spice_text $netlist]]
    set aged [tidemark::store::write spice sg13g2_inv_1 typ_1p20V_125C leak \
        [tidemark::bti::aged_spice $netlist {P0 0.039 N0 0.013}]]
    set ours [tidemark::function::leakage [dict get [tidemark::function::run $netlist typ_1p20V_125C leak $aged] states {0}] 1.2]
    set before [tidemark::function::leakage [dict get [tidemark::function::run $netlist typ_1p20V_125C fresh $fresh] states {0}] 1.2]
    set dir [file join $scratch leakage]
    tidemark::spice::prepare $dir [tidemark::read_file [file join $here cases leakage_aged_inv_1.sp]]
    foreach record [tidemark::spice::records [tidemark::spice::run $dir]] {
        if {[lindex $record 0] eq "supply"} {
            set hand [expr {1.2 * [tidemark::spice::number [lindex $record 1]] * 1e12}]
        }
    }
    puts [format "fit-leakage-1: aged %.3f pW, deck written apart %.3f pW, fresh %.3f pW" $ours $hand $before]
    list [expr {abs($ours - $hand) <= 0.01 * $hand}] [expr {abs($ours - $before) > 0.05 * $before}]
} -result {1 1}

unset env(TIDEMARK_BUILD)
file delete -force $scratch
cleanupTests
