package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

set scratch [scratch derate]
file delete -force $scratch

# A build of its own: inv_1 on its committed grid at typ_1p20V_125C, fitted
# for 1 and 10 years, with the reports in the scratch folder. A coarser grid
# would miss its held-out points off the grid, because the fresh table itself
# reads 10% off there.
proc small_build {} {
    global scratch
    set ::env(TIDEMARK_BUILD) [file join $scratch build]
    set ::env(TIDEMARK_REPORTS) [file join $scratch reports]
    foreach step {netlist function arcs tables stress {age --years 1 --years 10} {fit --years 1 --years 10}} {
        lassign [run_tidemark {*}$step --corner typ_1p20V_125C sg13g2_inv_1] code output
        if {$code != 0} {
            error "[lindex $step 0] step failed: $output"
        }
    }
}

proc end_build {} {
    foreach name {TIDEMARK_BUILD TIDEMARK_REPORTS} {
        unset -nocomplain ::env($name)
    }
}

# The delay at the grid centre, 0.3294 ns and 0.039 pF, of a direct run on a
# netlist of the store, in ps, per output edge
proc direct_centre {variant} {
    set corner [tidemark::corner typ_1p20V_125C $variant]
    set netlist [tidemark::store::read netlist sg13g2_inv_1 typ_1p20V_125C fresh]
    set job [dict create tag centre netlist $netlist \
        path [file normalize [tidemark::store::read spice sg13g2_inv_1 typ_1p20V_125C $variant]] \
        arcs [tidemark::store::read arcs sg13g2_inv_1 typ_1p20V_125C fresh] grid {index_1 0.3294 index_2 0.039}]
    set header [tidemark::tables::library_header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_125C]] \
        [tidemark::corner typ_1p20V_125C]]
    set outcome [dict get [tidemark::tables::simulate [list $job] $corner $header] centre]
    set tables [dict get [lindex [dict values [dict get $outcome states]] 0] tables]
    return [dict create rise [expr {1e3 * [lindex [dict get $tables cell_rise] 0 0]}] \
        fall [expr {1e3 * [lindex [dict get $tables cell_fall] 0 0]}]]
}

proc derate_rows {variant} {
    set rows {}
    foreach line [split [tidemark::read_file [file join $::scratch reports derate_typ_1p20V_125C_$variant.txt]] \n] {
        if {[lindex $line 0] eq "sg13g2_inv_1"} {
            dict set rows [lindex $line 2] [lrange $line 3 5]
        }
    }
    return $rows
}

small_build

# DERATE AGAINST A DIRECT RUN
# The rising and falling outputs of inv_1 slow by different ratios, P0
# shifting three times N0. The centre lies off the sub-grid, so our ratio
# carries the interpolated difference, and 0.01 holds it while a swapped
# edge lands on the other edge's ratio, more than three times that away.
test derate-ratio-1 {the derate ratio at the grid centre against direct fresh and aged runs, per edge} -body {
    lassign [run_tidemark library --corner typ_1p20V_125C --years 10 sg13g2_inv_1] code output
    set rows [derate_rows 10y]
    set fresh [direct_centre fresh]
    set aged [direct_centre 10y]
    set result [list $code]
    foreach edge {rise fall} {
        set direct [expr {[dict get $aged $edge] / [dict get $fresh $edge]}]
        set ours [lindex [dict get $rows $edge] 2]
        puts [format "derate-ratio-1: %s: ours %.4f, direct %.2f / %.2f ps = %.4f" $edge $ours \
            [dict get $aged $edge] [dict get $fresh $edge] $direct]
        dict set ratios $edge $direct
        lappend result [expr {abs($ours - $direct) < 0.01}]
    }
    lappend result [expr {abs([dict get $ratios rise] - [dict get $ratios fall]) > 3 * 0.01}]
} -result {0 1 1 1}

# ANY AGE FROM THE FIT
test derate-age-1 {an age inside the fitted range is written from the fit alone and passes its held-out check} -body {
    lassign [run_tidemark age --corner typ_1p20V_125C --years 3 sg13g2_inv_1] code1
    set fit [tidemark::store::path fit sg13g2_inv_1 typ_1p20V_125C fresh]
    set before [file mtime $fit]
    lassign [run_tidemark library --corner typ_1p20V_125C --years 3 sg13g2_inv_1] code2 output
    list $code1 $code2 [file exists [tidemark::store::path library {} typ_1p20V_125C 3y]] \
        [regexp {worst held-out .* of the bound\)} $output] [expr {[file mtime $fit] == $before}]
} -result {0 0 1 1 1}

# 5000 years is 5000^(1/6) / 10^(1/6) = 2.82 times the 10-year scale.
test derate-age-2 {an age past the fitted range fails naming the range and writes no library} -body {
    lassign [run_tidemark age --corner typ_1p20V_125C --years 5000 sg13g2_inv_1] code1
    lassign [run_tidemark library --corner typ_1p20V_125C --years 5000 sg13g2_inv_1] code2 output
    list $code1 $code2 [string match "*lies past the fitted range (up to * mV)*" $output] \
        [file exists [tidemark::store::path library {} typ_1p20V_125C 5000y]]
} -result {0 1 1 0}

test derate-fit-1 {a corner without a fit fails the library step for its aged library, naming the corner} -body {
    lassign [run_tidemark library --corner typ_1p20V_25C --years 10 sg13g2_inv_1] code output
    list $code [string match "*sg13g2_inv_1 has no fit at typ_1p20V_25C *so no aged library of typ_1p20V_25C can be written*" $output]
} -result {1 1}

end_build
file delete -force $scratch
cleanupTests
