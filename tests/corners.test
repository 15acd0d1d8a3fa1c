package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

set scratch [scratch corners]

# CORNER NAMES
test corners-name-1 {a corner name that is not in the table fails and is named} -body {
    tidemark::corner nokit
} -returnCodes error -errorCode TIDEMARK -result {unknown corner 'nokit'}

test corners-name-2 {every corner of the table is found, with its model section} -body {
    lmap name [dict keys [dict get [tidemark::corner_table] corners]] {
        dict get [tidemark::corner $name] section
    }
} -result {mos_tt mos_tt mos_ss mos_ss mos_ff mos_ff mos_tt}

# MODEL SECTIONS
# A kit folder of our own whose cornerMOSlv.lib has no mos_ss section. The
# deck of a slow corner is refused before it runs, and a typical one is not.
proc fake_kit {} {
    set root [file join $::scratch kit]
    set models [file join $root ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    file copy -force [file join $::here cases corners_models_no_ss.lib] [file join $models cornerMOSlv.lib]
    return $root
}

proc function_deck {corner} {
    set netlist [tidemark::cdl::load sg13g2_inv_1]
    return [tidemark::function::deck $netlist [tidemark::corner $corner] inv_1.sp {}]
}

test corners-section-1 {a corner whose section is missing from cornerMOSlv.lib fails, and one present passes} -setup {
    set slow [function_deck slow_1p08V_125C]
    set typical [function_deck typ_1p20V_25C]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [fake_kit]
} -body {
    list [catch {tidemark::spice::libraries DIR $slow} message] $message \
        [catch {tidemark::spice::libraries DIR $typical}]
} -cleanup {
    set ::env(PDK_ROOT) $saved
    file delete -force $::scratch
} -match glob -result {1 {DIR: model file */cornerMOSlv.lib has no section mos_ss} 0}

# LIBRARY HEADER AT EACH CORNER
# Temperature, voltage and process come from the corner's own kit file, and
# typ_1p20V_125C, which borrows the 1.2 V typical file, states 125 C.
proc header_at {name} {
    set corner [tidemark::corner $name]
    set kit [tidemark::liberty::parse [tidemark::kit_file liberty $name]]
    set header [tidemark::tables::library_header $kit $corner]
    set conditions [dict get $header operating_conditions]
    return [list [dict get $header nom_temperature] [dict get $header nom_voltage] [dict get $header nom_process] \
        [dict get $conditions name] [dict get $conditions temperature] [dict get $conditions voltage] \
        [dict get $header default_operating_conditions]]
}

proc kit_conditions {name} {
    set kit [tidemark::liberty::parse [tidemark::kit_file liberty $name]]
    set header [tidemark::liberty::header $kit]
    return [list [dict get $header nom_temperature] [dict get $header nom_voltage] [dict get $header nom_process]]
}

test corners-header-1 {the six kit corners take temperature, voltage and process from their own kit file} -body {
    set result {}
    foreach name {typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C} {
        set header [header_at $name]
        set kit [kit_conditions $name]
        set corner [tidemark::corner $name]
        lappend result [list $name [lrange $header 0 2] \
            [expr {[lindex $kit 0] == [lindex $header 0] && [lindex $kit 1] == [lindex $header 1]
                && [lindex $kit 2] == [lindex $header 2]}] \
            [expr {[dict get $corner temp] == [lindex $header 4] && [dict get $corner vdd] == [lindex $header 5]}] \
            [expr {[lindex $header 3] eq $name && [lindex $header 6] eq $name}]]
    }
    join $result \n
} -result {typ_1p20V_25C {25 1.20 1} 1 1 1
typ_1p50V_25C {25 1.50 1} 1 1 1
slow_1p08V_125C {125 1.08 1} 1 1 1
slow_1p35V_125C {125 1.35 1} 1 1 1
fast_1p32V_m40C {-40 1.32 1} 1 1 1
fast_1p65V_m40C {-40 1.65 1} 1 1 1}

test corners-header-2 {typ_1p20V_125C states 125 C and 1.2 V, with the 1.2 V typical file's process and thresholds} -body {
    set header [header_at typ_1p20V_125C]
    set kit [tidemark::liberty::header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]]
    set ours [tidemark::tables::library_header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_125C]] \
        [tidemark::corner typ_1p20V_125C]]
    list $header [kit_conditions typ_1p20V_125C] \
        [expr {[dict get $ours input_threshold_pct_rise] == [dict get $kit input_threshold_pct_rise]
            && [dict get $ours slew_derate_from_library] == [dict get $kit slew_derate_from_library]}] \
        [dict get [tidemark::corner typ_1p20V_125C] unlike_kit]
} -result {{125 1.20 1 typ_1p20V_125C 125 1.20 typ_1p20V_125C} {25 1.2 1} 1 {ageing at temperature; the kit ships no 1.2 V 125 C library}}

# CI SAMPLE AND SIGNOFF CONFIGURATIONS
# Each entry of the CI sample names the corners and cells of its signoff
# configuration, read here from the TOML's corner names, library paths and
# cell list.
proc configuration {path} {
    set corners {}
    set libraries {}
    set cells {}
    set section {}
    foreach line [split [tidemark::read_file $path] \n] {
        if {[regexp {^\[+([a-z_]+)\]+$} $line -> section]} continue
        if {$section eq "corner" && [regexp {^name = "([^"]+)"$} $line -> name]} {
            lappend corners $name
        }
        if {$section eq "corner" && [regexp {^lib = \["build/lib/([^"]+)\.lib"\]$} $line -> name]} {
            lappend libraries $name
        }
    }
    if {![regexp {\ncells = \[([^\]]*)\]} [tidemark::read_file $path] -> list]} {
        error "$path: no cell list"
    }
    return [list $corners $libraries [lsort [regexp -all -inline {[A-Za-z0-9_]+} $list]]]
}

# An aged entry's corners are its fresh corners at each of its ages.
test corners-ci-1 {every configuration of the CI sample names exactly its corners, libraries and cells} -body {
    set result {}
    dict for {name settings} [dict get [tidemark::corner_table] ci_sample] {
        set names [dict get $settings corners]
        if {[dict exists $settings ages]} {
            set names [concat {*}[lmap corner $names {
                lmap years [dict get $settings ages] {string cat $corner _ [tidemark::bti::variant $years]}
            }]]
        }
        lassign [configuration [file join $::tidemark::home signoff $name.toml]] corners libraries cells
        lappend result $name [expr {$corners eq $names}] \
            [expr {$libraries eq $names}] [expr {$cells eq [lsort [dict get $settings cells]]}]
    }
    set result
} -result {tide-mark 1 1 1 tide-mark-extremes 1 1 1 tide-mark-aged 1 1 1}

test corners-ci-2 {the full configuration names every corner of the table and every cell} -body {
    lassign [configuration [file join $::tidemark::home signoff tide-mark-full.toml]] corners libraries cells
    set table [tidemark::corner_table]
    list [expr {$corners eq [dict keys [dict get $table corners]]}] [expr {$libraries eq $corners}] \
        [expr {$cells eq [lsort [dict get $table cells]]}]
} -result {1 1 1}

test corners-ci-4 {the full aged configuration names every corner at 1 and 10 years, every cell, and our aged netlists} -body {
    set path [file join $::tidemark::home signoff tide-mark-full-aged.toml]
    lassign [configuration $path] corners libraries cells
    set table [tidemark::corner_table]
    set names [concat {*}[lmap corner [dict keys [dict get $table corners]] {list ${corner}_1y ${corner}_10y}]]
    list [expr {$corners eq $names}] [expr {$libraries eq $names}] [expr {$cells eq [lsort [dict get $table cells]]}] \
        [regexp -line {^netlist = "build/netlists/\{corner\}/\{cell\}\.sp"$} [tidemark::read_file $path]]
} -result {1 1 1 1}

# A fresh library is judged on the kit's own SPICE view, so no fresh
# configuration names our copy of it, and an aged one names our aged
# netlists.
test corners-ci-3 {only an aged configuration names a netlist of ours} -body {
    set names {}
    dict for {name settings} [dict get [tidemark::corner_table] ci_sample] {
        lappend names $name [dict exists $settings ages]
    }
    lappend names tide-mark-full 0
    lmap {name aged} $names {
        set text [tidemark::read_file [file join $::tidemark::home signoff $name.toml]]
        list $name $aged [regexp -line {^\s*netlist\s*=\s*"build/netlists/\{corner\}/\{cell\}\.sp"\s*$} $text] \
            [regexp -line {^\s*netlist\s*=} $text]
    }
} -result {{tide-mark 0 0 0} {tide-mark-extremes 0 0 0} {tide-mark-aged 1 1 1} {tide-mark-full 0 0 0}}


cleanupTests
