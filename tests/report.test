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

cleanupTests
