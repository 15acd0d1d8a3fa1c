package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

# SET-UP
# The case in tests/cases/aged_arc_nand3b_1.tcl, with the cell's netlist and
# DC states at the case's corner in a scratch build.
set scratch [scratch aged]
file delete -force $scratch
set ::env(TIDEMARK_BUILD) $scratch
set case [dict create]
apply {{path} {
    set interp [interp create -safe]
    $interp invokehidden source $path
    foreach name [$interp eval {info vars}] {
        if {[$interp eval [list array exists $name]]} continue
        dict set ::case $name [$interp eval [list set $name]]
    }
    interp delete $interp
}} [file join $here cases aged_arc_nand3b_1.tcl]
proc case {key} {
    return [dict get $::case $key]
}

set corner [tidemark::corner [case corner]]
set vdd [dict get $corner vdd]
set netlist [tidemark::cdl::load [case cell]]
set freshPath [tidemark::store::write spice [case cell] [case corner] fresh [tidemark::cdl::spice_text $netlist]]
set states [dict get [tidemark::function::run $netlist [case corner] fresh $freshPath] states]
set header [tidemark::tables::library_header [tidemark::liberty::parse [tidemark::kit_file liberty [case corner]]] $corner]

# CLOSED FORM OF OUR OWN
# Constants written here, apart from the product's.
set boltzmann 8.617333262e-5
set activation 0.49
set year 31557600.0
proc own_ct {} {
    set kelvin [expr {[case temperature] + 273.15}]
    return [expr {exp(-$::activation / ($::boltzmann * $kelvin)) / [dict get [case parameters] T0]
        * [case years] * $::year}]
}
proc own_shift {type duty {exponent 0.16666666666666666}} {
    if {$duty == 0} {
        return 0.0
    }
    set amplitude [dict get [case parameters] [expr {$type eq "pmos" ? "A_nbti" : "A_pbti"}]]
    return [expr {$amplitude * pow([own_ct], $exponent)
        * exp(-[dict get [case parameters] R] * (1.0 - $duty) / $duty)}]
}

# The B to Y rise of the deck written apart, with the given shift per device
# in volts (positive weakens), in ps.
proc written_rise {name shifts} {
    set text [tidemark::read_file [file join $::here cases aged_arc_nand3b_1.sp]]
    dict for {device volts} $shifts {
        set text [string map [list @$device@ [format %.6g $volts]] $text]
    }
    set dir [file join $::scratch $name]
    tidemark::spice::prepare $dir $text
    foreach record [tidemark::spice::records [tidemark::spice::run $dir]] {
        if {[lindex $record 0] eq "rise"} {
            return [expr {[tidemark::spice::number [lindex $record 1]] * 1e12}]
        }
    }
    error "$dir: no rise"
}

proc labelled_shifts {column {exponent 0.16666666666666666} {sign 1.0}} {
    set result {}
    dict for {device entry} [case stressed] {
        set type [lindex $entry 0]
        dict set result $device [expr {$sign * [own_shift $type [dict get [case duties] $device $column] $exponent]}]
    }
    return $result
}

proc within {value check} {
    expr {abs($value - $check) <= max(0.05 * abs($check), 2.0)}
}

proc tolerance {value} {
    expr {max(0.05 * abs($value), 2.0)}
}

# The product's path: stress map, shift, aged netlist and one direct run of
# the arc at the case's grid point, in ps, under a variant of its own.
proc product_rise {{variant case}} {
    set probabilities [tidemark::stress::probabilities $::netlist {} [case probabilities]]
    set map [tidemark::stress::map $::netlist $::states $::vdd $probabilities]
    set shifts {}
    dict for {device entry} $map {
        dict set shifts $device [tidemark::bti::shift [case parameters] [dict get $entry type] \
            [dict get $entry duty] [case years] [case temperature]]
    }
    set path [tidemark::store::write spice [case cell] [case corner] $variant [tidemark::bti::aged_spice $::netlist $shifts]]
    set arcs [tidemark::arcs::discover $::netlist [tidemark::switch::truth $::netlist]]
    set only [lmap arc [dict get $arcs arcs] {
        if {[dict get $arc related_pin] ne [case related]} continue
        set arc
    }]
    set job [dict create tag aged netlist $::netlist path [file normalize $path] \
        arcs [dict replace $arcs arcs $only] grid [list index_1 [case slew] index_2 [case load]]]
    set outcome [dict get [tidemark::tables::simulate [list $job] [tidemark::corner [case corner] $variant] $::header] aged]
    if {[dict exists $outcome failed]} {
        error [dict get $outcome failed]
    }
    set key [list [case pin] [case related] [case side] combinational]
    return [expr {[lindex [dict get $outcome states $key tables cell_rise] 0 0] * 1e3}]
}

# The product's predicted rise through the fit, in ps: fresh tables at the
# case's grid point, the shift record of the case's age, one fit of that
# point at the four fit scales, and the aged table at the age's own scale.
proc product_predicted {{variant predicted}} {
    set cell [case cell]
    set corner [case corner]
    set probabilities [tidemark::stress::probabilities $::netlist {} [case probabilities]]
    set map [tidemark::stress::map $::netlist $::states $::vdd $probabilities]
    set devices {}
    dict for {device entry} $map {
        dict set devices $device [dict create type [dict get $entry type] duty [dict get $entry duty] \
            shift [tidemark::bti::shift [case parameters] [dict get $entry type] [dict get $entry duty] \
                [case years] [case temperature]]]
    }
    tidemark::store::write shift $cell $corner $variant [dict create cell $cell corner $corner age [case years] \
        temperature [case temperature] configuration case parameters [case parameters] model {} \
        extrapolated 0 extrapolations {} probabilities $probabilities devices $devices]

    set arcs [tidemark::arcs::discover $::netlist [tidemark::switch::truth $::netlist]]
    set arcs [dict replace $arcs arcs [lmap arc [dict get $arcs arcs] {
        if {[dict get $arc related_pin] ne [case related]} continue
        set arc
    }]]
    tidemark::store::write netlist $cell $corner fresh $::netlist
    tidemark::store::write arcs $cell $corner fresh $arcs
    set grid [list index_1 [case slew] index_2 [case load] source case]
    set job [dict create tag fresh netlist $::netlist path [file normalize $::freshPath] arcs $arcs grid $grid]
    set outcome [dict get [tidemark::tables::simulate [list $job] [tidemark::corner $corner] $::header] fresh]
    if {[dict exists $outcome failed]} {
        error [dict get $outcome failed]
    }
    tidemark::store::write tables $cell $corner fresh [dict create grid $grid simulated [dict get $outcome states] \
        entry {} transients [dict get $outcome transients] cpu [dict get $outcome cpu]]

    lassign [tidemark::aged::fit_step $corner [list $variant] [list $cell]] lines failed
    if {[llength $failed] > 0} {
        error [join $lines \n]
    }
    set fit [tidemark::store::read fit $cell $corner fresh]
    set aged [tidemark::aged::cell_tables $fit [dict get $outcome states] [dict get $fit ages $variant scale]]
    set key [list [case pin] [case related] [case side] combinational]
    return [expr {[lindex [dict get $aged $key cell_rise] 0 0] * 1e3}]
}

# STRESS MAP AGAINST THE LABELLED ONE
test aged-map-1 {the product's stressed states and duties equal the case's labelled map} -body {
    set probabilities [tidemark::stress::probabilities $netlist {} [case probabilities]]
    set map [tidemark::stress::map $netlist $states $vdd $probabilities]
    set result {}
    dict for {device entry} [case stressed] {
        lassign $entry type labelled
        set found [lsort [lmap point [dict get $map $device stressed] {dict values [lindex $point 0]}]]
        lappend result [list $device [expr {$type eq [dict get $map $device type]}] \
            [expr {$found eq [lsort $labelled]}] \
            [expr {abs([dict get $map $device duty] - [dict get [case duties] $device correct]) < 1e-9}]]
    }
    set result
} -result {{P0 1 1 1} {P1 1 1 1} {P2 1 1 1} {P3 1 1 1} {N0 1 1 1} {N1 1 1 1} {N2 1 1 1} {N3 1 1 1}}

# THE CASE ITSELF
# C.t must be at least 1e4, the aged rise of the written deck must move more
# than three tolerances from the fresh one, and the product must land within
# one tolerance of the written deck, by a direct run on its aged netlist and,
# in the next case, by its fit.
test aged-case-1 {the product's aged B to Y rise of nand3b_1 matches the deck written apart} -body {
    set fresh [written_rise fresh [dict map {device entry} [case stressed] {expr {0.0}}]]
    set expected [written_rise expected [labelled_shifts correct]]
    set ours [product_rise]
    puts [format "aged-case-1: C.t %.4g, fresh %.2f ps, expected %.2f ps, product %.2f ps" [own_ct] $fresh $expected $ours]
    list [expr {[own_ct] >= 1e4}] [expr {abs($expected - $fresh) > 3.0 * [tolerance $expected]}] \
        [within $ours $expected] [format "fresh %.1f ps, expected %.1f ps, product %.1f ps" $fresh $expected $ours]
} -match glob -result {1 1 1 *}

# The same point through the fit: the fit scales take the case's shifts to
# 2.5 times their 10-year values.
test aged-case-2 {the product's aged B to Y rise of nand3b_1 predicted by its fit matches the deck written apart} -body {
    set expected [written_rise expected [labelled_shifts correct]]
    set predicted [product_predicted]
    puts [format "aged-case-2: expected %.2f ps, predicted by the fit %.2f ps" $expected $predicted]
    list [within $predicted $expected] [format "expected %.1f ps, predicted %.1f ps" $expected $predicted]
} -match glob -result {1 *}

# THE PRODUCT UNDER EACH FAULT
# Each patch of tests/faults is applied to a copy of lib/, decks/ and
# config/ under the scratch folder, and a second tclsh runs the product's
# path there on the same build store. Its stress map is compared with the
# case's labelled one for that fault, and its rise must land within one
# tolerance of the deck written apart with the labelled shifts of that fault,
# and more than three tolerances from the expected rise.
proc faulty_product {fault} {
    set copy [file join $::scratch copy_$fault]
    file delete -force $copy
    file mkdir $copy
    foreach folder {lib decks config} {
        file copy [file join $::tidemark::home $folder] $copy
    }
    exec patch -s -d $copy -p1 -i [file join $::here faults $fault.patch]
    set script [file join $copy run.tcl]
    tidemark::write_file $script [join [list \
        [list set auto_path [linsert $::auto_path 0 [file join $copy lib]]] \
        {package require tidemark} \
        [list set ::case $::case] \
        [list proc case {key} [info body case]] \
        [list set ::netlist $::netlist] \
        [list set ::states $::states] \
        [list set ::vdd $::vdd] \
        [list set ::header $::header] \
        [list proc product_rise [info args product_rise] [info body product_rise]] \
        {set probabilities [tidemark::stress::probabilities $::netlist {} [case probabilities]]} \
        {set map [tidemark::stress::map $::netlist $::states $::vdd $probabilities]} \
        {puts [list duties [dict map {device entry} $map {dict get $entry duty}]]} \
        "puts \[list rise \[product_rise $fault\]\]"] \n]
    set output [exec env PDK=ihp-sg13g2 [info nameofexecutable] $script 2>@1]
    set result {}
    foreach line [split $output \n] {
        if {[string is list $line] && [lindex $line 0] in {duties rise}} {
            dict set result [lindex $line 0] [lindex $line 1]
        }
    }
    if {[dict size $result] != 2} {
        error "$fault: the product's run gave no duties or rise: $output"
    }
    return $result
}

test aged-faults-1 {the product under each planted fault lands on its labelled value, more than three tolerances from the expected one} -body {
    set expected [written_rise expected [labelled_shifts correct]]
    set result [list [expr {pow([own_ct], 1.0 / 12) > 2.0}]]
    foreach {fault column shifts} [list \
            stress_predicate_inverted inverted [labelled_shifts inverted] \
            exponent_quarter exponent [labelled_shifts exponent 0.25] \
            shift_sign sign [labelled_shifts sign 0.16666666666666666 -1.0]] {
        set product [faulty_product $fault]
        set labelled [written_rise $column $shifts]
        set rise [dict get $product rise]
        puts [format "aged-faults-1: %s: product %.2f ps, labelled deck %.2f ps, expected %.2f ps" \
            $fault $rise $labelled $expected]
        set duties 1
        dict for {device duty} [dict get $product duties] {
            if {abs($duty - [dict get [case duties] $device $column]) > 1e-9} {
                set duties 0
            }
        }
        lappend result $fault $duties [within $rise $labelled] \
            [expr {abs($rise - $expected) > 3.0 * [tolerance $expected]}]
    }
    set result
} -result {1 stress_predicate_inverted 1 1 1 exponent_quarter 1 1 1 shift_sign 1 1 1}

unset ::env(TIDEMARK_BUILD)
file delete -force $scratch
cleanupTests
