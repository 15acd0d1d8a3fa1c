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

proc tidemark::config {name} {
    set path [file join [config_dir] $name.tcl]
    if {![file exists $path]} {
        fail "configuration file $path is missing"
    }
    set interp [interp create -safe]
    try {
        $interp invokehidden source $path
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

proc tidemark::corner {name} {
    set corners [dict get [config corners] corners]
    if {![dict exists $corners $name]} {
        fail "unknown corner '$name'"
    }
    return [dict merge [dict get $corners $name] [list name $name]]
}

# FILES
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

proc tidemark::write_dict {path value} {
    set lines {}
    dict for {key item} $value {
        lappend lines [list $key $item]
    }
    write_file $path "[join $lines \n]\n"
}

proc tidemark::read_dict {path} {
    set text [read_file $path]
    if {[catch {dict size $text}]} {
        fail "file $path does not hold a dictionary"
    }
    return $text
}
