package require Tcl 8.6
package provide tidemark 0.1

namespace eval tidemark {
    variable home [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {util store spice pool cdl switch logic function arcs liberty tables refine threestate alpha report mapping timing chainsim stress bti vth aged paths commands} {
    source [file join [file dirname [info script]] $part.tcl]
}
