package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

proc pending_of {text} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : {/tmp}}] tidemark-pending-[pid]]
    tidemark::write_file $path $text
    try {
        return [tidemark::report::pending $path]
    } finally {
        file delete $path
    }
}

test report-pending-1 {rows with their reasons} -body {
    pending_of "brief:step5:vth  not built yet\n\ntide-mark:liberty:sg13g2_mux2_2/typ_1p20V_25C/present  not characterised yet\n"
} -result {brief:step5:vth {not built yet} tide-mark:liberty:sg13g2_mux2_2/typ_1p20V_25C/present {not characterised yet}}

test report-pending-2 {a row without a reason fails} -body {
    pending_of "brief:step5:vth\n"
} -returnCodes error -match glob -result {*line 1: a row needs a key and a reason*}

test report-pending-3 {the kit median cannot stand on the list} -body {
    pending_of "brief:step1  ok\ntide-mark:reference  25% missed\n"
} -returnCodes error -match glob -result {*line 2: tide-mark:reference is an accuracy gate*}

test report-pending-4 {a held-out check cannot stand on the list} -body {
    pending_of "brief:step6:held-out  not met\n"
} -returnCodes error -match glob -result {*brief:step6:held-out is an accuracy gate*}

test report-pending-5 {a repeated key fails} -body {
    pending_of "a:b  one\na:b  two\n"
} -returnCodes error -match glob -result {*line 2: a:b is listed twice}

test report-pending-6 {a missing list fails} -body {
    tidemark::report::pending /nonexistent/pending
} -returnCodes error -result {file /nonexistent/pending is missing}

cleanupTests
