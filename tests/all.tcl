package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

configure -testdir $here -singleproc 1 {*}$argv

# Totals over every file, then the plain closing line that CI reads
set total 0
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
# A test file that stops with an error counts as a failure, because tcltest
# only lists it.
set fileErrors 0
rename ::source ::tidemark_source
proc ::source {args} {
    set code [catch {uplevel 1 [list ::tidemark_source {*}$args]} result options]
    if {$code == 1} {
        incr ::fileErrors
    }
    return -options $options $result
}
runAllTests
rename ::source {}
rename ::tidemark_source ::source

set failed [expr {$failed + $fileErrors}]
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
