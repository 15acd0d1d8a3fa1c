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
runAllTests
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
