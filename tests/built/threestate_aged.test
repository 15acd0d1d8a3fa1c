package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require tidemark
source [file join [file dirname $here] support.tcl]

# AGED THREE-STATE TABLES AT typ_1p20V_25C
# Run after the build. The corner table leaves sg13g2_ebufn_2 out of the
# typ_1p20V_25C library for signoff's Z load, so its fresh tables stand in
# that corner's left-out library. Its aged tables must stand in the left-out
# library of each age beside them: the same tables of the same timing
# groups, each changed by the age. A missing library fails.
proc timing_tables {library cell} {
    set tree [tidemark::liberty::parse $library]
    if {$cell ni [tidemark::liberty::cell_names $tree]} {
        return {}
    }
    set tables {}
    foreach entry [tidemark::liberty::tables $tree $cell] {
        dict set tables [list [dict get $entry pin] [dict get $entry related_pin] [dict get $entry timing_type] \
            [dict get $entry when] [dict get $entry table]] [dict get $entry values]
    }
    return $tables
}

test threestate-aged-1 {sg13g2_ebufn_2's aged tables stand in the left-out libraries of typ_1p20V_25C at 1 and 10 years} -body {
    set cell sg13g2_ebufn_2
    set corner typ_1p20V_25C
    set fresh [timing_tables [tidemark::store::read left_out {} $corner fresh] $cell]
    set result [list fresh [expr {[dict size $fresh] > 0}]]
    foreach variant {1y 10y} {
        set aged [timing_tables [tidemark::store::read left_out {} $corner $variant] $cell]
        set moved 0
        dict for {key values} $fresh {
            if {[dict exists $aged $key] && [dict get $aged $key] ne $values} {
                incr moved
            }
        }
        puts "$cell at ${corner}_$variant: [dict size $aged] tables against [dict size $fresh] fresh,\
            $moved of them changed by the age"
        lappend result $variant [expr {[dict size $aged] > 0 && [lsort [dict keys $aged]] eq [lsort [dict keys $fresh]]
            && $moved == [dict size $fresh]}]
    }
    set result
} -result {fresh 1 1y 1 10y 1}

cleanupTests
