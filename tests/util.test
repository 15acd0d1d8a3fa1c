package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tidemark

test util-kit-1 {a wrong kit name fails} -body {
    tidemark::check_kit nokit
} -returnCodes error -match glob -result {kit 'nokit' is not supported*}

test util-kit-2 {the kit name ihp-sg13g2 is taken} -body {
    tidemark::check_kit ihp-sg13g2
} -result ihp-sg13g2

test util-corner-1 {an unknown corner fails} -body {
    tidemark::corner nocorner
} -returnCodes error -result {unknown corner 'nocorner'}

test util-corner-2 {seven corners with their voltages} -body {
    set corners [dict get [tidemark::config corners] corners]
    list [dict size $corners] [dict get $corners slow_1p08V_125C vdd] [dict get $corners typ_1p20V_125C temp]
} -result {7 1.08 125}

cleanupTests
