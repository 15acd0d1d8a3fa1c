namespace eval tidemark {
    variable kit ihp-sg13g2
}

# ERRORS
proc tidemark::fail {message} {
    return -code error -errorcode {TIDEMARK} $message
}

# KIT
proc tidemark::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        fail "kit '$name' is not supported; tide-mark characterises $kit only"
    }
    return $name
}

proc tidemark::kit_root {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        fail "kit folder $root is missing"
    }
    return $root
}

proc tidemark::kit_file {kind {corner {}}} {
    set cells [file join [kit_root] libs.ref sg13g2_stdcell]
    switch -- $kind {
        cdl       { set path [file join $cells cdl sg13g2_stdcell.cdl] }
        spice     { set path [file join $cells spice sg13g2_stdcell.spice] }
        lef       { set path [file join $cells lef sg13g2_stdcell.lef] }
        liberty   { set path [file join $cells lib [dict get [corner $corner] kit]] }
        spiceinit { set path [file join [kit_root] libs.tech ngspice .spiceinit] }
        models    { set path [file join [kit_root] libs.tech ngspice models cornerMOSlv.lib] }
        default   { fail "unknown kit file kind '$kind'" }
    }
    if {![file exists $path]} {
        fail "kit file $path is missing"
    }
    return $path
}

# CONFIGURATION
# TIDEMARK_CONFIG names another configuration folder (the tests use copies
# under build/tests).
proc tidemark::config_dir {} {
    variable home
    if {[info exists ::env(TIDEMARK_CONFIG)] && $::env(TIDEMARK_CONFIG) ne ""} {
        return $::env(TIDEMARK_CONFIG)
    }
    return [file join $home config]
}

# A configuration file as messages and reports name it: config/NAME.tcl for
# the project's own, and the whole path of one that TIDEMARK_CONFIG moves
proc tidemark::config_name {name} {
    variable home
    if {[config_dir] eq [file join $home config]} {
        return config/$name.tcl
    }
    return [file join [config_dir] $name.tcl]
}

# A configuration file that Tcl cannot run fails with its path and, where
# Tcl gives one, the line.
proc tidemark::config {name} {
    set path [file join [config_dir] $name.tcl]
    if {![file exists $path]} {
        fail "configuration file $path is missing"
    }
    set interp [interp create -safe]
    try {
        if {[catch {$interp invokehidden source $path} message options]} {
            set where ""
            if {[regexp {\(file "[^\n]*" line ([0-9]+)\)} [dict get $options -errorinfo] -> line]} {
                set where " line $line"
            }
            fail "configuration $path$where: $message"
        }
        set result {}
        foreach var [$interp eval {info vars}] {
            if {[$interp eval [list array exists $var]]} continue
            dict set result $var [$interp eval [list set $var]]
        }
    } finally {
        interp delete $interp
    }
    return $result
}

# NAMES
# Cell, corner, section and process names go into file names and decks, so
# they are plain words.
proc tidemark::plain_name {text} {
    return [regexp {^[A-Za-z0-9_]+$} $text]
}

proc tidemark::check_cell_name {name} {
    if {$name eq ""} {
        fail "the cell name is empty"
    }
    if {![plain_name $name]} {
        fail "cell name '$name' is not a plain name (letters, digits and underscores)"
    }
    return $name
}

# CORNER TABLE
# config/corners.tcl is checked whole each time it is read: every corner, the
# default corner, the cell list and the CI sample. Messages name the file,
# the corner, the key and the value.
namespace eval tidemark {
    variable cornerKeys {section vdd temp process kit unlike_kit}
}

proc tidemark::ConfigFail {path message} {
    fail "configuration $path: $message"
}

# A decimal number; no leading zero, which Tcl would read as octal
proc tidemark::Decimal {text} {
    if {![regexp {^[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {double($text) ni {Inf -Inf}}]
}

proc tidemark::corner_table {} {
    variable cornerKeys
    set path [file join [config_dir] corners.tcl]
    set table [config corners]
    set bad [list tidemark::ConfigFail $path]
    foreach var {corners default_corner cells ci_sample} {
        if {![dict exists $table $var]} {
            {*}$bad "$var is not set"
        }
        if {![string is list [dict get $table $var]]} {
            {*}$bad "$var is not a Tcl list"
        }
    }

    set corners [dict get $table corners]
    if {[llength $corners] == 0} {
        {*}$bad "corners is empty"
    }
    if {[llength $corners] % 2} {
        {*}$bad "corners is not a list of corner names and settings"
    }
    set checked [dict create]
    foreach {name settings} $corners {
        if {![plain_name $name]} {
            {*}$bad "corner name '$name' is not a plain name"
        }
        if {[dict exists $checked $name]} {
            {*}$bad "corner $name is given twice"
        }
        if {![string is list $settings] || [llength $settings] % 2} {
            {*}$bad "corner $name: settings '$settings' are not key and value pairs"
        }
        set record [dict create]
        foreach {key value} $settings {
            if {$key ni $cornerKeys} {
                {*}$bad "corner $name: unknown key '$key' (value '$value'); the keys are [join $cornerKeys {, }]"
            }
            if {[dict exists $record $key]} {
                {*}$bad "corner $name: key $key is given twice"
            }
            dict set record $key $value
        }
        foreach key $cornerKeys {
            if {![dict exists $record $key]} {
                {*}$bad "corner $name: key $key is missing"
            }
        }
        set vdd [dict get $record vdd]
        if {![Decimal $vdd] || $vdd <= 0} {
            {*}$bad "corner $name: vdd '$vdd' is not a positive number of volts"
        }
        set temp [dict get $record temp]
        if {![Decimal $temp] || $temp <= -273.15} {
            {*}$bad "corner $name: temp '$temp' is not a number of degrees Celsius"
        }
        foreach key {section process} {
            if {![plain_name [dict get $record $key]]} {
                {*}$bad "corner $name: $key '[dict get $record $key]' is not a plain word"
            }
        }
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.+-]*\.lib$} [dict get $record kit]]} {
            {*}$bad "corner $name: kit '[dict get $record kit]' is not a .lib file name"
        }
        dict set checked $name $record
    }

    set default [dict get $table default_corner]
    if {![dict exists $checked $default]} {
        {*}$bad "default_corner '$default' is not a corner of the table"
    }
    set cells [dict get $table cells]
    if {[llength $cells] == 0} {
        {*}$bad "cells is empty"
    }
    set seen {}
    foreach cell $cells {
        if {![plain_name $cell]} {
            {*}$bad "cells: cell name '$cell' is not a plain name"
        }
        if {$cell in $seen} {
            {*}$bad "cells: $cell is listed twice"
        }
        lappend seen $cell
    }

    # Each entry of the CI sample is one signoff configuration, built and
    # judged whole, so a corner belongs to one entry only.
    set sample [dict get $table ci_sample]
    if {[llength $sample] == 0} {
        {*}$bad "ci_sample is empty"
    }
    if {[llength $sample] % 2} {
        {*}$bad "ci_sample is not a list of configuration names and settings"
    }
    set owner {}
    foreach {configuration settings} $sample {
        if {![regexp {^[A-Za-z0-9_-]+$} $configuration]} {
            {*}$bad "ci_sample: configuration name '$configuration' is not a plain name"
        }
        if {![string is list $settings] || [llength $settings] % 2
                || [lsort [dict keys $settings]] ni {{cells corners} {ages cells corners}}
                || [llength $settings] != 2 * [dict size $settings]} {
            {*}$bad "ci_sample: $configuration: settings '$settings' are not 'corners {...} cells {...}'\
                with 'ages {...}' for aged libraries"
        }
        foreach {var known what} [list corners [dict keys $checked] corners cells $cells cells] {
            set names [dict get $settings $var]
            if {[llength $names] == 0} {
                {*}$bad "ci_sample: $configuration: $var is empty"
            }
            foreach name $names {
                if {$name ni $known} {
                    {*}$bad "ci_sample: $configuration: '$name' is not in $what"
                }
            }
        }
        set libraries [dict get $settings corners]
        if {[dict exists $settings ages]} {
            if {[llength [dict get $settings ages]] == 0} {
                {*}$bad "ci_sample: $configuration: ages is empty"
            }
            set libraries {}
            foreach corner [dict get $settings corners] {
                foreach years [dict get $settings ages] {
                    try {
                        lappend libraries ${corner}_[bti::variant $years "ci_sample: $configuration: age"]
                    } trap TIDEMARK {message} {
                        {*}$bad $message
                    }
                }
            }
        }
        foreach library $libraries {
            if {[dict exists $owner $library]} {
                {*}$bad "ci_sample: library $library is in both [dict get $owner $library] and $configuration"
            }
            dict set owner $library $configuration
        }
    }

    # An aged entry ages corners and cells that a fresh entry builds.
    foreach {configuration settings} $sample {
        if {![dict exists $settings ages]} continue
        foreach corner [dict get $settings corners] {
            if {![dict exists $owner $corner]} {
                {*}$bad "ci_sample: $configuration: corner $corner is aged but not built fresh by any entry"
            }
            set fresh [dict get $sample [dict get $owner $corner]]
            foreach cell [dict get $settings cells] {
                if {$cell ni [dict get $fresh cells]} {
                    {*}$bad "ci_sample: $configuration: $cell is aged at $corner but not built fresh there"
                }
            }
        }
    }

    # Cells left out of a corner's library, each with its reason
    set leftOut {}
    if {[dict exists $table left_out]} {
        set leftOut [dict get $table left_out]
    }
    if {![string is list $leftOut] || [llength $leftOut] % 2} {
        {*}$bad "left_out is not a list of corner names and cells"
    }
    foreach {corner entries} $leftOut {
        if {![dict exists $checked $corner]} {
            {*}$bad "left_out: '$corner' is not in corners"
        }
        if {![string is list $entries] || [llength $entries] % 2 || [llength $entries] == 0} {
            {*}$bad "left_out: $corner: '$entries' is not a list of cells and reasons"
        }
        foreach {cell reason} $entries {
            if {$cell ni $cells} {
                {*}$bad "left_out: $corner: '$cell' is not in cells"
            }
            if {[string trim $reason] eq ""} {
                {*}$bad "left_out: $corner: $cell has no reason"
            }
        }
    }
    return [dict create corners $checked default_corner $default cells $cells ci_sample $sample left_out $leftOut]
}

proc tidemark::corner {name {variant fresh}} {
    set corners [dict get [corner_table] corners]
    if {![dict exists $corners $name]} {
        fail "unknown corner '$name'"
    }
    if {![plain_name $variant]} {
        fail "variant '$variant' is not a plain name (letters, digits and underscores)"
    }
    return [dict merge [dict get $corners $name] [list name $name variant $variant]]
}

# FILES
# The root of the build store; every other part goes through tidemark::store.
proc tidemark::build_dir {args} {
    variable home
    if {[info exists ::env(TIDEMARK_BUILD)]} {
        return [file join $::env(TIDEMARK_BUILD) {*}$args]
    }
    return [file join $home build {*}$args]
}

proc tidemark::write_file {path text} {
    file mkdir [file dirname $path]
    set temp $path.part
    set channel [open $temp w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $temp $path
}

proc tidemark::read_file {path} {
    if {![file exists $path]} {
        fail "file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
