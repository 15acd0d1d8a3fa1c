package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

# TEST NAMES
# Every test's name is recorded, and failing ones kept, so that a failure
# listed in signoff/pending counts as a listed miss.
set ran {}
set failedNames {}
rename ::tcltest::test ::tcltest::TidemarkTest
proc ::tcltest::test {name args} {
    variable numTests
    set before $numTests(Failed)
    set skipped $numTests(Skipped)
    set code [catch {uplevel 1 [list ::tcltest::TidemarkTest $name {*}$args]} result options]
    if {$numTests(Skipped) == $skipped} {
        lappend ::ran $name
    }
    if {$numTests(Failed) > $before} {
        lappend ::failedNames $name
    }
    return -options $options $result
}
namespace import ::tcltest::*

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
# Test files set their own here, so the root is taken first.
set root [file dirname $here]
file mkdir [file join $root build tests]
runAllTests
rename ::source {}
rename ::tidemark_source ::source

# LISTED MISSES
set pending [file join $root signoff pending]
if {[catch {tidemark::report::pending $pending} rows]} {
    puts "pending list: $rows"
    exit 1
}
# A run narrowed by options (a fault's command runs one test) judges only the
# listed tests it ran. The tests under tests/built read the build and run in
# a step of their own, so each of the two folders leaves the listed tests of
# the other to that run.
set testdir [file normalize [configure -testdir]]
set elsewhere {}
foreach folder [list [file join $root tests] [file join $root tests built]] {
    if {$folder eq $testdir} continue
    foreach file [glob -nocomplain -directory $folder *.test] {
        foreach {- name} [regexp -all -inline -line {^test\s+(\S+)} [tidemark::read_file $file]] {
            lappend elsewhere $name
        }
    }
}
set whole [expr {[llength $argv] == 0 || ([llength $argv] == 2 && [lindex $argv 0] eq "-testdir")}]
set outcome [tidemark::report::test_misses $rows $failedNames $ran $whole $elsewhere]
foreach name [dict get $outcome misses] {
    puts "listed miss: $name ([dict get $rows todo:test:$name])"
}
foreach line [dict get $outcome stale] {
    puts "pending list: $line"
}

# tcltest's own count stands where a failure escaped the name record
set unlisted [expr {max([llength [dict get $outcome unlisted]], $failed - [llength [dict get $outcome misses]])}]
set failed [expr {$unlisted + [llength [dict get $outcome stale]] + $fileErrors}]
puts "$passed passed, $failed failed, [llength [dict get $outcome misses]] listed misses"
if {$failed > 0 || $passed == 0} {
    exit 1
}
