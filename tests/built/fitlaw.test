package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require tidemark
source [file join [file dirname $here] support.tcl]

# THE FITTED LAW
# Run after the build. Every fit of every arc state, table and sub-grid point
# of each aged corner of the CI sample must be the alpha-power law alone,
# d = K VDD / (VDD - Vth0 - x)^alpha: its keys name no other term, and its
# prediction at each fitted shift equals the law written out here, with the
# shift's sign turned where the fit says so. An edge whose value at the
# largest fitted shift lies above its fresh value slows with age, and its
# alpha must be above zero and its sign positive.
proc law {fit x} {
    dict with fit {}
    return [expr {$K * $vdd / pow($vdd - $Vth0 - $sign * $x, $alpha)}]
}

proc law_faults {corner cell} {
    set allowed {K Vth0 alpha sign vdd residual cost iterations bound alpha_bound values offset}
    set fit [tidemark::store::read fit $cell $corner fresh]
    set xs [concat 0.0 [dict get $fit scales]]
    set terms 0
    set unequal 0
    set slowing 0
    set negative 0
    set points 0
    dict for {key entry} [dict get $fit states] {
        set weight [dict get $entry weight]
        dict for {name fits} [dict get $entry tables] {
            dict for {point one} $fits {
                incr points
                if {[llength [lmap name [dict keys $one] {if {$name in $allowed} continue; set name}]] > 0} {
                    incr terms
                }
                set off 0
                if {![dict exists $one sign] || [dict get $one sign] ni {1 -1}} {
                    dict set one sign 1
                    set off 1
                }
                foreach x $xs {
                    set shift [expr {$x * $weight}]
                    set expected [law $one $shift]
                    if {[catch {tidemark::alpha::predict $one $shift} predicted]
                            || abs($predicted - $expected) > 1e-9 * abs($expected)} {
                        set off 1
                    }
                }
                incr unequal $off
                set values [dict get $one values]
                if {[lindex $values end] > [lindex $values 0]} {
                    incr slowing
                    if {[dict get $one alpha] <= 0 || [dict get $one sign] < 0} {
                        incr negative
                    }
                }
            }
        }
    }
    puts "$cell at $corner: $points fits, $slowing slowing with age; $terms with a term besides the law,\
        $unequal off the law, $negative slowing with alpha at or below zero or the sign turned"
    return [list $terms $unequal $negative [expr {$points > 0}]]
}

test fitlaw-1 {every fit of the CI sample's aged corners is the alpha-power law, with alpha above zero where the edge slows} -body {
    set result {}
    dict for {name entry} [dict get [tidemark::corner_table] ci_sample] {
        if {![dict exists $entry ages]} continue
        foreach corner [dict get $entry corners] {
            foreach cell [dict get $entry cells] {
                lappend result $cell [law_faults $corner $cell]
            }
        }
    }
    lsort -unique [lmap {cell faults} $result {set faults}]
} -result {{0 0 0 1}}

cleanupTests
