package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

set scratch [scratch summary]

# REPORTS OF OUR OWN
# An arcs item is {name status table_ps ngspice_ps}, and the reference
# figure is given per corner.
proc item {name status table ngspice} {
    return "{\"name\": \"$name\", \"status\": \"$status\", \"text\": \"t\", \"table_ps\": $table, \"ngspice_ps\": \[[join $ngspice {, }]\]}"
}

proc report_of {items {figures {"kit_median_error_typ_1p20V_25C_plain_pct": {"value": 3.5}}} {more {}}} {
    set path [file join $::scratch report.json]
    tidemark::write_file $path "{\"verdict\": \"PASS\", \"checks\": {
        \"arcs\": {\"items\": \[[join $items ,\n]\], \"notes\": \[\]},
        \"reference\": {\"items\": \[$more\], \"figures\": {$figures}}}}\n"
    return $path
}

set grid1 [item sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise pass 105 {100 98}]
set grid2 [item sg13g2_inv_1/typ_1p20V_25C/slew/A-Y/fall pass 51 {50}]
set between [item sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/fall/between pass 30 {31}]
set other [item sg13g2_inv_1/slow_1p08V_125C/delay/A-Y/rise fail 500 {100}]

# WORST ITEMS
# inv_1 rise: 5 ps off the slowest 100 ps, a bound of 5 ps, so 5% and a ratio
# of 1. The slew is 1 ps off 50 ps against a 2 ps floor, a ratio of 0.5.
test summary-worst-1 {the worst grid item by error over bound, with its error worked out} -body {
    set summary [tidemark::report::corner_summary [report_of [list $grid1 $grid2 $between]] typ_1p20V_25C]
    list [dict get $summary worst grid] [dict get $summary median] [dict get $summary items] [dict get $summary misses]
} -cleanup {
    file delete -force $scratch
} -result {{name sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise ps 5.0 pct 5.0 ratio 1.0} 3.5 3 {}}

test summary-worst-2 {the same worst grid item with the items in the other order} -body {
    dict get [tidemark::report::corner_summary [report_of [list $between $grid2 $grid1]] typ_1p20V_25C] worst grid name
} -cleanup {
    file delete -force $scratch
} -result sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise

test summary-worst-3 {the between item is kept apart from the grid items} -body {
    dict get [tidemark::report::corner_summary [report_of [list $grid1 $between]] typ_1p20V_25C] worst between
} -cleanup {
    file delete -force $scratch
} -result {name sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/fall/between ps 1.0 pct 3.225806451612903 ratio 0.5}

# MISSES AND CORNERS
test summary-misses-1 {a failed item of the corner is listed, one of another corner is not} -body {
    set failed [item sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise/bend1 fail 110 {100}]
    set summary [tidemark::report::corner_summary [report_of [list $grid1 $between $failed $other]] typ_1p20V_25C]
    list [dict get $summary items] [dict get $summary misses]
} -cleanup {
    file delete -force $scratch
} -result {3 {{arcs sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise/bend1 fail t 0}}}

test summary-misses-2 {a failed reference item of the corner is listed} -body {
    set summary [tidemark::report::corner_summary [report_of [list $grid1 $between] \
        {"kit_median_error_typ_1p20V_25C_plain_pct": {"value": 26.0}} \
        {{"name": "typ_1p20V_25C/plain", "status": "fail", "text": "26 % (at most 25)"}}] typ_1p20V_25C]
    dict get $summary misses
} -cleanup {
    file delete -force $scratch
} -result {{reference typ_1p20V_25C/plain fail {26 % (at most 25)} 0}}

test summary-median-1 {a corner like the kit without a median fails, one unlike the kit has none} -body {
    set path [report_of [list $grid1 $between] {}]
    list [catch {tidemark::report::corner_summary $path typ_1p20V_25C} message] $message \
        [dict exists [tidemark::report::corner_summary $path typ_1p20V_25C {the kit has no such library}] median]
} -cleanup {
    file delete -force $scratch
} -match glob -result {1 {*report.json: the reference check has no figure kit_median_error_typ_1p20V_25C_plain_pct} 0}

# VERDICT OF A CORNER
# A miss on the pending list leaves its corner open, one that is not fails
# it, in either order.
proc verdicts {report} {
    set pending "{\"name\": \"sg13g2_inv_1/typ_1p20V_25C/present\", \"status\": \"fail\", \"text\": \"t\", \"pending\": \"a reason\"}"
    set failed "{\"name\": \"sg13g2_nand2_1/typ_1p20V_25C/present\", \"status\": \"fail\", \"text\": \"t\"}"
    set result {}
    foreach more [list {} $pending "$pending, $failed" "$failed, $pending"] {
        set path [file join $::scratch report.json]
        tidemark::write_file $path "{\"verdict\": \"OPEN\", \"checks\": {
            \"arcs\": {\"items\": \[$::grid1, $::between\]},
            \"liberty\": {\"items\": \[$more\]},
            \"reference\": {\"items\": \[\], \"figures\": {\"kit_median_error_typ_1p20V_25C_plain_pct\": {\"value\": 3.5}}}}}\n"
        set text [tidemark::report::corners_text [list [tidemark::report::corner_summary $path typ_1p20V_25C]] {{10 1.0}}]
        lappend result [lindex [split [lindex [split $text \n] 2] |] 2]
    }
    return $result
}

test summary-verdict-1 {pass, open with a pending miss, and fail with one that is not, in either order} -body {
    verdicts {}
} -cleanup {
    file delete -force $scratch
} -result {{ pass } { open } { fail } { fail }}

# BROKEN REPORTS
test summary-broken-1 {no between item at the corner fails} -body {
    tidemark::report::corner_summary [report_of [list $grid1 $grid2]] typ_1p20V_25C
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*report.json: the arcs check has no between delay or slew item at typ_1p20V_25C}

test summary-broken-2 {no arcs item at the corner fails} -body {
    tidemark::report::corner_summary [report_of [list $other]] typ_1p20V_25C
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*report.json: the arcs check has no item at typ_1p20V_25C}

test summary-broken-3 {garbled and missing reports fail with the file named} -body {
    set path [file join $scratch report.json]
    tidemark::write_file $path "\{\"verdict\": "
    list [catch {tidemark::report::corner_summary $path typ_1p20V_25C} message] [string match "*report.json: garbled JSON*" $message] \
        [catch {tidemark::report::corner_summary [file join $scratch none.json] typ_1p20V_25C} message] $message
} -cleanup {
    file delete -force $scratch
} -match glob -result {1 1 1 {file */none.json is missing}}

test summary-broken-4 {an item without its ngspice values fails} -body {
    set bad "\{\"name\": \"sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise\", \"status\": \"pass\", \"table_ps\": 5\}"
    tidemark::report::corner_summary [report_of [list $bad $between]] typ_1p20V_25C
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*item sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise has table_ps but no ngspice_ps}

# COST OF A CORNER
test summary-cost-1 {transients and CPU add up over the cells, and a tables file with a garbled figure fails} -setup {
    set saved [array get ::env TIDEMARK_BUILD]
    set ::env(TIDEMARK_BUILD) [file join $scratch build]
} -body {
    tidemark::store::write tables sg13g2_inv_1 typ_1p20V_25C fresh {entry {} transients 100 cpu 2.5}
    tidemark::store::write tables sg13g2_nand2_1 typ_1p20V_25C fresh {entry {} transients 40 cpu 1.25}
    set sum [tidemark::report::corner_cost typ_1p20V_25C {sg13g2_inv_1 sg13g2_nand2_1}]
    tidemark::store::write tables sg13g2_nand2_1 typ_1p20V_25C fresh {entry {} transients 40 cpu many}
    list $sum [catch {tidemark::report::corner_cost typ_1p20V_25C {sg13g2_inv_1 sg13g2_nand2_1}} message] $message
} -cleanup {
    unset ::env(TIDEMARK_BUILD)
    array set ::env $saved
    file delete -force $scratch
} -result {{140 3.75} 1 {sg13g2_nand2_1 at typ_1p20V_25C: tables.dict has no cpu figure}}

cleanupTests
