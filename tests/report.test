package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

proc pending_of {text} {
    set path [file join [scratch report] pending]
    tidemark::write_file $path $text
    try {
        return [tidemark::report::pending $path]
    } finally {
        file delete -force [file dirname $path]
    }
}

test report-pending-1 {rows with their reasons} -body {
    pending_of "todo:step5:vth  not built yet\n\ntide-mark:liberty:sg13g2_mux2_2/typ_1p20V_25C/present  not characterised yet\n"
} -result {todo:step5:vth {not built yet} tide-mark:liberty:sg13g2_mux2_2/typ_1p20V_25C/present {not characterised yet}}

test report-pending-2 {a row without a reason fails} -body {
    pending_of "todo:step5:vth\n"
} -returnCodes error -match glob -result {*line 1: a row needs a key, two spaces and a reason*}

test report-pending-3 {the kit median cannot stand on the list} -body {
    pending_of "todo:step1  ok\ntide-mark:reference  25% missed\n"
} -returnCodes error -match glob -result {*line 2: tide-mark:reference is an accuracy gate*}

test report-pending-4 {a held-out check cannot stand on the list} -body {
    pending_of "todo:step6:held-out  not met\n"
} -returnCodes error -match glob -result {*todo:step6:held-out is an accuracy gate*}

test report-pending-5 {a repeated key fails} -body {
    pending_of "a:b  one\na:b  two\n"
} -returnCodes error -match glob -result {*line 2: a:b is listed twice}

test report-pending-7 {a key and reason run together fail} -body {
    pending_of "todo:step4:stress-mapnot built yet\n"
} -returnCodes error -match glob -result {*line 1: a row needs a key, two spaces and a reason: 'todo:step4:stress-mapnot built yet'}

test report-pending-8 {one space between key and reason fails, two pass} -body {
    list [catch {pending_of "todo:step4:stress-map not built yet\n"}] [pending_of "todo:step4:stress-map  not built yet\n"]
} -result {1 {todo:step4:stress-map {not built yet}}}

test report-pending-9 {a key without a colon fails} -body {
    pending_of "stressmap  not built yet\n"
} -returnCodes error -match glob -result {*line 1: key 'stressmap' is not words joined by colons}

test report-pending-6 {a missing list fails} -body {
    tidemark::report::pending /nonexistent/pending
} -returnCodes error -result {file /nonexistent/pending is missing}

# LISTED TEST MISSES
test report-misses-1 {a listed failure is a miss, an unlisted one is not} -body {
    set rows {todo:test:a-1 {open} todo:step4 {not built}}
    dict get [tidemark::report::test_misses $rows {b-1 a-1} {a-1 b-1 c-1}] misses
} -result a-1

test report-misses-2 {an unlisted failure stays a failure} -body {
    dict get [tidemark::report::test_misses {todo:test:a-1 open} {a-1 b-1} {a-1 b-1}] unlisted
} -result b-1

test report-misses-3 {a listed test that passed or never ran fails the list} -body {
    dict get [tidemark::report::test_misses {todo:test:a-1 open todo:test:d-1 open} {} {a-1 b-1}] stale
} -result {{a-1 is listed in the pending list but passed} {d-1 is listed in the pending list but did not run}}

test report-misses-4 {a part of the suite judges only the listed tests it ran} -body {
    list [dict get [tidemark::report::test_misses {todo:test:a-1 open todo:test:d-1 open} {} {b-1} 0] stale] \
        [dict get [tidemark::report::test_misses {todo:test:a-1 open todo:test:d-1 open} {} {a-1 b-1} 0] stale]
} -result {{} {{a-1 is listed in the pending list but passed}}}

test report-misses-5 {a listed test of another folder is left to its run, one of no folder fails} -body {
    set rows {todo:test:a-1 open todo:test:d-1 open}
    list [dict get [tidemark::report::test_misses $rows {} {b-1} 1 {d-1}] stale] \
        [dict get [tidemark::report::test_misses $rows {d-1} {b-1 d-1} 1 {a-1}] misses] \
        [dict get [tidemark::report::test_misses $rows {} {b-1} 1 {}] stale]
} -result {{{a-1 is listed in the pending list but did not run}} d-1 {{a-1 is listed in the pending list but did not run} {d-1 is listed in the pending list but did not run}}}

# AGED LIBRARY ROWS
test report-aged-1 {an aged library's row of the corner report, open on a listed miss} -body {
    set summary {corner typ_1p20V_125C_10y misses {{liberty sg13g2_ebufn_2/typ_1p20V_125C_10y/present fail {} 1}} items 700
        worst {grid {name a/grid ps 1.5 pct 1.2 ratio 0.3} between {name b/between ps -2.5 pct -2.0 ratio 0.626}}}
    set aged {library typ_1p20V_125C_10y worst {cell sg13g2_inv_1 state A_Y table rise_transition error 21.17 percent 1.67 over 0.33}
        left_out {sg13g2_ebufn_2 {left out of the fresh library}} transients 608 cpu 123.2 fit_transients 6440 fit_cpu 2180.6}
    lindex [split [tidemark::report::aged_text [list [list $summary $aged]]] \n] 2
} -result {| typ_1p20V_125C_10y | open | sg13g2_inv_1 A_Y rise_transition, +21.17 ps (+1.67%), 0.330 | a/grid, 1.50 ps (1.20%), 0.300 | b/between, -2.50 ps (-2.00%), 0.626 | sg13g2_ebufn_2 | 608 | 123 | 6440 | 2181 |}

# KIT ERROR HISTOGRAMS
proc reference_of {text} {
    set path [file join [scratch report] reference.csv]
    tidemark::write_file $path $text
    try {
        return [tidemark::report::reference $path]
    } finally {
        file delete -force [file dirname $path]
    }
}

set header "cell,arc,timing_type,table,index,own_ps,kit_ps\n"

test report-reference-1 {bins just inside and just past 1% and 25%} -body {
    set rows {}
    foreach own {100.99 101.01 124.99 125.01} {
        append rows "c,A-Y,combinational,cell_rise,0 0,$own,100\n"
    }
    dict get [reference_of $header$rows] {combinational cell_rise} histogram
} -result {1 1 0 0 1 1}

test report-reference-2 {the median of unequal errors, given in either order} -body {
    set rows1 "c,A-Y,combinational,cell_fall,0 0,103,100\nc,A-Y,combinational,cell_fall,0 1,110,100\nc,A-Y,combinational,cell_fall,0 2,101,100\n"
    set rows2 "c,A-Y,combinational,cell_fall,0 2,101,100\nc,A-Y,combinational,cell_fall,0 1,110,100\nc,A-Y,combinational,cell_fall,0 0,103,100\n"
    list [format %.3f [dict get [reference_of $header$rows1] {combinational cell_fall} median]] \
        [format %.3f [dict get [reference_of $header$rows2] {combinational cell_fall} median]]
} -result {3.000 3.000}

test report-reference-3 {errors are taken against the kit value, in both senses} -body {
    set rows "c,A-Y,combinational,cell_rise,0 0,90,100\nc,A-Y,combinational,cell_rise,0 1,110,100\n"
    format %.3f [dict get [reference_of $header$rows] {combinational cell_rise} median]
} -result 10.000

test report-reference-4 {a garbled row fails naming the line} -body {
    reference_of "${header}c,A-Y,combinational,cell_rise,0 0,abc,100\n"
} -returnCodes error -match glob -result {*line 2: own_ps 'abc' is not a number}

test report-reference-5 {a missing column fails} -body {
    reference_of "cell,arc,table,own_ps,kit_ps\nc,A-Y,cell_rise,1,1\n"
} -returnCodes error -match glob -result {*no column 'timing_type'}

test report-reference-6 {a table with no rows fails} -body {
    reference_of $header
} -returnCodes error -match glob -result {*no rows}

test report-reference-7 {a missing reference table fails naming the file} -body {
    tidemark::report::reference /nonexistent/reference.typ_1p20V_25C.csv
} -returnCodes error -result {file /nonexistent/reference.typ_1p20V_25C.csv is missing}

# OWN COMPARISON WITH THE KIT
# report_own.lib holds our tables of tribuf_1 on a grid off the kit's, and
# report_kit.lib the kit-like tables, whose fall tables start their load
# index above the rise tables.
set own [file join $here cases report_own.lib]
set kit [file join $here cases report_kit.lib]
set combinational {{combinational cell_rise} {combinational rise_transition}
    {combinational cell_fall} {combinational fall_transition}}

# A case file with some text replaced, under build/tests
proc variant {name map} {
    set path [file join [scratch report-own] $name]
    set text [tidemark::read_file [file join $::here cases $name]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant of $name changes nothing"
    }
    tidemark::write_file $path $changed
    return $path
}

proc end_variants {} {
    file delete -force [scratch report-own]
}

proc table_of {index1 index2 values} {
    dict create index_1 $index1 index_2 $index2 values $values
}

# At slew 1.1 and load 0.14 (the last interval of both kit axes, u = v = 0.6)
# the kit's corners 0.160, 0.310, 0.250 and 0.420 give
# 0.4*0.4*0.160 + 0.4*0.6*0.310 + 0.6*0.4*0.250 + 0.6*0.6*0.420 = 0.3112,
# and our 0.330 is off it by 0.0188 / 0.3112 = 6.0411%.
test report-own-1 {the error at a point off the kit grid in both axes, against its bilinear value written in the test} -body {
    set measured [tidemark::report::own_comparison $own $kit $combinational]
    format %.4f [lindex [dict get $measured {three_state_disable cell_rise} errors] end]
} -result 6.0411

test report-own-2 {fall tables are read on the kit's own fall index} -body {
    set measured [tidemark::report::own_comparison $own $kit $combinational]
    lmap class {{three_state_disable cell_rise} {three_state_disable cell_fall}} {
        list [dict get $measured $class count] [dict get $measured $class skipped]
    }
} -result {{9 0} {6 3}}

test report-own-3 {a class in signoff's table is not measured again, every other class is} -body {
    dict keys [tidemark::report::own_comparison $own $kit {{combinational cell_rise} {combinational cell_fall}}]
} -result {{combinational rise_transition} {combinational fall_transition} {three_state_disable cell_rise} {three_state_disable rise_transition} {three_state_disable cell_fall} {three_state_disable fall_transition}}

test report-own-4 {skipped points are counted in the report text} -body {
    set measured [tidemark::report::own_comparison $own $kit $combinational]
    set text [tidemark::report::own_text $measured build/lib/typ_1p20V_25C.lib report_kit.lib]
    list [regexp {not in signoff's reference table} $text] [regexp {three_state_disable cell_rise \| 9 \| } $text] \
        [lindex [split $text \n] end]
} -result {1 1 {Grid points outside the kit's index, left out: three_state_disable cell_fall 3, three_state_disable fall_transition 3.}}

test report-own-8 {the left-out cells are measured in every class, with their skipped points} -body {
    set measured [tidemark::report::own_comparison $own $kit {}]
    set text [tidemark::report::left_out_text $measured build/lib/left_out/typ_1p20V_25C.lib report_kit.lib]
    list [lsort [dict keys $measured]] [regexp {leaves out of the library stand in build/lib/left_out/typ_1p20V_25C.lib} $text] \
        [regexp {combinational cell_rise \| } $text] [lindex [split $text \n] end]
} -result {{{combinational cell_fall} {combinational cell_rise} {combinational fall_transition} {combinational rise_transition} {three_state_disable cell_fall} {three_state_disable cell_rise} {three_state_disable fall_transition} {three_state_disable rise_transition}} 1 1 {Grid points outside the kit's index, left out: three_state_disable cell_fall 3, three_state_disable fall_transition 3.}}

test report-own-5 {a library with no class outside signoff's table adds none and says so in one line} -body {
    set known [concat $combinational {{three_state_disable cell_rise} {three_state_disable rise_transition}
        {three_state_disable cell_fall} {three_state_disable fall_transition}}]
    set measured [tidemark::report::own_comparison $own /nonexistent/kit.lib $known]
    list [dict size $measured] [tidemark::report::own_text $measured build/lib/typ_1p20V_25C.lib kit.lib]
} -result {0 {Every class of build/lib/typ_1p20V_25C.lib is in signoff's reference table, so no class is added from our own comparison.}}

test report-own-6 {a cell the kit lacks fails naming the cell} -body {
    tidemark::report::own_comparison [variant report_own.lib {tribuf_1 tribuf_2}] $kit $combinational
} -cleanup end_variants -returnCodes error -match glob -result {liberty */report_kit.lib: cell tribuf_2 is missing}

test report-own-7 {an arc the kit lacks fails naming the cell and arc} -body {
    tidemark::report::own_comparison $own [variant report_kit.lib {three_state_disable three_state_enable}] $combinational
} -cleanup end_variants -returnCodes error -match glob \
    -result {tribuf_1: TE_B -> Z three_state_disable positive_unate cell_rise is missing from the kit's */report_kit.lib}

test report-own-8 {an arc that stands twice in the kit fails} -body {
    tidemark::report::own_comparison $own [file join $here cases report_kit_twice.lib] $combinational
} -returnCodes error -match glob \
    -result {tribuf_1: TE_B -> Z three_state_disable positive_unate cell_rise stands 2 times in the kit's */report_kit_twice.lib}

test report-own-9 {a garbled library fails naming the file and line} -body {
    tidemark::report::own_comparison [variant report_own.lib {{area : 10;} {area : 10}}] $kit $combinational
} -cleanup end_variants -returnCodes error -match glob -result {liberty */report_own.lib line 4*: ';' missing after attribute area}

test report-own-10 {a missing library fails naming the file} -body {
    tidemark::report::own_comparison /nonexistent/typ_1p20V_25C.lib $kit $combinational
} -returnCodes error -result {liberty file /nonexistent/typ_1p20V_25C.lib is missing}

test report-own-11 {thresholds that differ from the kit's fail} -body {
    tidemark::report::own_comparison $own [variant report_kit.lib {{output_threshold_pct_rise : 50} {output_threshold_pct_rise : 55}}] $combinational
} -cleanup end_variants -returnCodes error -match glob \
    -result {output_threshold_pct_rise is '50' in */report_own.lib but '55' in */report_kit.lib}

test report-own-12 {a point on the end of the kit index is compared, one just past it is skipped} -body {
    set kitTable [table_of {0.1 1.5} {0.01 0.2} {{1 2} {3 4}}]
    list [lindex [tidemark::report::compare_table t [table_of {0.1 1.5} {0.01 0.2} {{1 2} {3 4}}] $kitTable] 1] \
        [lindex [tidemark::report::compare_table t [table_of {0.1 1.5000001} {0.01 0.2} {{1 2} {3 4}}] $kitTable] 1] \
        [lindex [tidemark::report::compare_table t [table_of {0.1 1.5} {0.0099999 0.2} {{1 2} {3 4}}] $kitTable] 1]
} -result {0 2 2}

test report-own-13 {a kit table whose rows do not fit its index fails} -body {
    tidemark::report::compare_table t [table_of {0.1 1.5} {0.01 0.2} {{1 2} {3 4}}] \
        [table_of {0.1 1.5} {0.01 0.2} {{1 2} {3}}]
} -returnCodes error -result {t: the kit's table has a row of 1 values for a 2x2 index}

test report-own-14 {a kit index that is not increasing fails} -body {
    tidemark::report::compare_table t [table_of {0.1 1.5} {0.01 0.2} {{1 2} {3 4}}] \
        [table_of {0.1 1.5} {0.2 0.01} {{1 2} {3 4}}]
} -returnCodes error -result {t: the kit's index_2 (0.2 0.01) is not increasing}

test report-own-15 {a table with no point inside the kit index fails} -body {
    tidemark::report::compare_table t [table_of {2 3} {0.01 0.2} {{1 2} {3 4}}] \
        [table_of {0.1 1.5} {0.01 0.2} {{1 2} {3 4}}]
} -returnCodes error -result {t: none of our 4 grid points lies inside the kit's index}

test report-own-16 {a kit value of zero fails} -body {
    tidemark::report::compare_table t [table_of {0.1 1.5} {0.01 0.2} {{1 2} {3 4}}] \
        [table_of {0.1 1.5} {0.01 0.2} {{1 2} {0 4}}]
} -returnCodes error -result {t: the kit's table is zero at 1.5, 0.01}

# WORST SIGNOFF ITEMS
# report_items.lib holds xor_1, whose three A-X arcs differ only by when
# (one written "! B"), and tribuf_1, whose TE_B-Z enable and disable arcs
# differ only by type and sense. The canned report_items.json also holds an
# item of another corner that no arc of the library matches.
set itemsLibrary [file join $here cases report_items.lib]
set itemsReport [file join $here cases report_items.json]
set x xor_1/typ_1p20V_25C
set t tribuf_1/typ_1p20V_25C

proc report_json {text} {
    set path [file join [scratch report-items] report.json]
    tidemark::write_file $path $text
    return $path
}

proc end_items {} {
    file delete -force [scratch report-items]
}

# Each item is {name table_ps ngspice_ps}
proc items_of {items {library {}}} {
    if {$library eq ""} {
        set library $::itemsLibrary
    }
    set rows {}
    foreach item $items {
        lassign $item name table ngspice
        lappend rows [format {{"name": "%s", "status": "pass", "gate": true, "table_ps": %s, "ngspice_ps": [%s]}} \
            $name $table [join $ngspice ", "]]
    }
    set path [report_json "{\"checks\": {\"arcs\": {\"items\": \[\n[join $rows ",\n"]\n\], \"notes\": \[\]}}}\n"]
    try {
        return [tidemark::report::signoff_items $path $library typ_1p20V_25C]
    } finally {
        end_items
    }
}

proc worst_of {result} {
    set rows {}
    dict for {class points} [dict get $result classes] {
        foreach point {grid between} {
            if {[dict exists $points $point]} {
                lappend rows [list $class $point [dict get $points $point name]]
            }
        }
    }
    return $rows
}

test report-items-1 {the worst grid and between item of each class, a bend item counted as grid, another corner left out} -body {
    worst_of [tidemark::report::signoff_items $itemsReport $itemsLibrary typ_1p20V_25C]
} -result [list \
    [list {combinational cell_rise} grid $x/delay/A-X@B/rise] \
    [list {combinational cell_rise} between $x/delay/A-X@!B/rise/between] \
    [list {combinational rise_transition} grid $x/slew/A-X/rise] \
    [list {combinational cell_fall} grid $x/delay/A-X@!B/fall/bend1] \
    [list {combinational fall_transition} grid $x/slew/A-X@B/fall] \
    [list {three_state_enable cell_rise} grid $t/delay/TE_B-Z~neg/rise] \
    [list {three_state_enable cell_rise} between $t/delay/TE_B-Z~neg/rise/between] \
    [list {three_state_enable fall_transition} grid $t/slew/TE_B-Z~neg/fall]]

test report-items-2 {the sense suffix takes the enable arc of TE_B-Z} -body {
    dict keys [dict get [items_of [list [list $t/delay/TE_B-Z~neg/fall 126 {125.2 125.2}]]] classes]
} -result {{three_state_enable cell_fall}}

test report-items-3 {the disable arc of the same pins is never matched} -body {
    items_of [list [list $t/delay/TE_B-Z~pos/rise 61 {60.5 60.5}]]
} -returnCodes error -match glob -result "*/report.json: item $t/delay/TE_B-Z~pos/rise matches no arc of */report_items.lib"

test report-items-4 {each @when item and the plain item match their own arc} -body {
    worst_of [items_of [list [list $x/delay/A-X@!B/rise 121 {120 120}] [list $x/delay/A-X@B/rise 133 {133.5 133.5}] \
        [list $x/delay/A-X/rise 133 {131 131}]]]
} -result [list [list {combinational cell_rise} grid $x/delay/A-X/rise]]

test report-items-5 {a when that no arc has matches nothing} -body {
    items_of [list [list $x/delay/A-X@A/rise 121 {120 120}]]
} -returnCodes error -match glob -result "*/report.json: item $x/delay/A-X@A/rise matches no arc of */report_items.lib"

test report-items-6 {an item that matches two arcs fails} -body {
    items_of [list [list $x/delay/A-X@!B/rise 121 {120 120}]] [variant report_items.lib {{when : "B";} {when : "!B";}}]
} -cleanup end_variants -returnCodes error -match glob \
    -result "*/report.json: item $x/delay/A-X@!B/rise matches 2 arcs of */report_items.lib"

test report-items-7 {an item whose related pin has no arc fails naming it} -body {
    items_of [list [list $x/delay/B-X/rise 90 {89 89}]]
} -returnCodes error -match glob -result "*/report.json: item $x/delay/B-X/rise matches no arc of */report_items.lib"

test report-items-8 {the worst of two unequal items, given in either order} -body {
    set items [list [list $x/delay/A-X@!B/rise 110 {100 100}] [list $x/delay/A-X@B/rise 103 {100 100}] \
        [list $x/delay/A-X@B/rise/between 98 {100 100}] [list $x/delay/A-X@!B/rise/between 91 {100 100}]]
    list [worst_of [items_of $items]] [worst_of [items_of [lreverse $items]]]
} -result [lrepeat 2 [list [list {combinational cell_rise} grid $x/delay/A-X@!B/rise] \
    [list {combinational cell_rise} between $x/delay/A-X@!B/rise/between]]]

# 5% of 100 ps and the 2 ps floor under 5% of 20 ps
test report-items-9 {an item just past the bound and one just inside} -body {
    set result [items_of [list [list $x/delay/A-X/rise 105.01 {100 100}] [list $x/delay/A-X/fall 104.99 {100 100}] \
        [list $x/slew/A-X/rise 22.01 {20 20}] [list $x/slew/A-X/fall 21.99 {20 20}]]]
    lmap class {{combinational cell_rise} {combinational cell_fall} {combinational rise_transition} {combinational fall_transition}} {
        format %.4f [dict get $result classes $class grid ratio]
    }
} -result {1.0020 0.9980 1.0050 0.9950}

test report-items-10 {the error is taken at the slowest side state, given first or last} -body {
    lmap values {{90 100} {100 90}} {
        set worst [dict get [items_of [list [list $x/delay/A-X/rise 101 $values]]] classes {combinational cell_rise} grid]
        lmap name {ps pct ratio} { format %.4f [dict get $worst $name] }
    }
} -result {{1.0000 1.0000 0.2000} {1.0000 1.0000 0.2000}}

test report-items-11 {an item with table_ps but no ngspice_ps fails naming the file} -body {
    set path [report_json "{\"checks\": {\"arcs\": {\"items\": \[{\"name\": \"$x/delay/A-X/rise\", \"table_ps\": 100}\]}}}"]
    set empty [report_json "{\"checks\": {\"arcs\": {\"items\": \[{\"name\": \"$x/delay/A-X/rise\", \"table_ps\": 100, \"ngspice_ps\": \[\]}\]}}}"]
    lmap file [list $path $empty] {
        catch {tidemark::report::signoff_items $file $itemsLibrary typ_1p20V_25C} message
        string map [list $file REPORT] $message
    }
} -cleanup end_items -result [lrepeat 2 "REPORT: item $x/delay/A-X/rise has table_ps but no ngspice_ps"]

test report-items-12 {a missing report.json fails naming the file} -body {
    tidemark::report::signoff_items /nonexistent/report.json $itemsLibrary typ_1p20V_25C
} -returnCodes error -result {file /nonexistent/report.json is missing}

test report-items-13 {a garbled report.json fails naming the file} -body {
    set path [report_json [string range [tidemark::read_file $itemsReport] 0 400]]
    tidemark::report::signoff_items $path $itemsLibrary typ_1p20V_25C
} -cleanup end_items -returnCodes error -match glob -result {*/report.json: garbled JSON: *}

test report-items-14 {an arcs check without items, or none at all, fails} -body {
    lmap text {{{"checks": {"arcs": {"items": [], "notes": []}}}} {{"checks": {"liberty": {"items": []}}}}} {
        set path [report_json $text]
        catch {tidemark::report::signoff_items $path $itemsLibrary typ_1p20V_25C} message
        string map [list $path REPORT] $message
    }
} -cleanup end_items -result {{REPORT: the arcs check has no items} {REPORT: no checks.arcs.items}}

test report-items-15 {a report with no delay or slew item at the corner fails} -body {
    items_of [list [list xor_1/fast_1p32V_m40C/delay/A-X/rise 90 {89 89}]]
} -returnCodes error -match glob -result {*/report.json: the arcs check has no delay or slew item at typ_1p20V_25C}

test report-items-16 {an item with table_ps under a name of another form fails} -body {
    items_of [list [list $x/delay/A-X 100 {100 100}]]
} -returnCodes error -match glob -result "*/report.json: item $x/delay/A-X is not CELL/CORNER/delay|slew/ARC/rise|fall"

test report-items-17 {the report section: a row per class and point, the notes as given, the timing types} -body {
    set lines [split [tidemark::report::items_text \
        [tidemark::report::signoff_items $itemsReport $itemsLibrary typ_1p20V_25C]] \n]
    list [lindex $lines 0] \
        [lsearch -inline -glob $lines {three_state_enable cell_rise | between | *}] \
        [lsearch -inline -glob $lines {combinational cell_fall | between | *}] \
        {*}[lrange $lines end-7 end]
} -result [list {Worst signoff items per arc class} \
    "three_state_enable cell_rise | between | $t/delay/TE_B-Z~neg/rise/between | pass | 2.20 | 1.39 | 0.278" \
    {combinational cell_fall | between | none | - | - | - | -} \
    {signoff's notes on the arcs check:} \
    {- entry types that are not simulated: three_state_disable} \
    {- compared only roughly, so a tighter bound is the project's to prove: capacitance, leakage} {} \
    {timing type | simulated | classes without items} \
    {combinational | yes | -} \
    {three_state_enable | partly | rise_transition, cell_fall} \
    {three_state_disable | no | cell_rise, cell_fall}]

cleanupTests
