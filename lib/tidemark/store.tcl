namespace eval tidemark::store {
    variable kinds {netlist states arcs tables stress shift fit}

    # Keys that a step file of each kind must hold
    variable needs {
        netlist {cell ports pins inputs outputs power ground devices spice}
        states  {cell corner vdd inputs outputs logic states}
        arcs    {cell arcs dropped}
        tables  {entry transients cpu}
        stress  {cell corner vdd probabilities devices}
        shift   {cell corner age temperature configuration parameters model extrapolated extrapolations
                 probabilities devices}
        fit     {cell corner vdd weights ages largest scales probabilities configuration parameters temperature
                 grid states failures residual passes transients cpu}
    }
}

# NAMES
# A library is named by its corner, and by corner and variant for anything but
# the fresh cells, so that the fresh paths stay those signoff reads.
proc tidemark::store::library {corner variant} {
    CheckName corner $corner
    CheckName variant $variant
    if {$variant eq "fresh"} {
        return $corner
    }
    return ${corner}_$variant
}

proc tidemark::store::CheckName {what name} {
    if {![tidemark::plain_name $name]} {
        tidemark::fail "$what '$name' is not a plain name (letters, digits and underscores)"
    }
}

proc tidemark::store::Keys {kind cell corner variant} {
    variable kinds
    if {$kind ni [concat $kinds spice library left_out]} {
        tidemark::fail "unknown kind '$kind' of build file; the kinds are [join [concat $kinds spice library left_out] {, }]"
    }
    if {$kind in {library left_out}} {
        if {$cell ne {}} {
            tidemark::fail "a library belongs to no one cell, yet cell '$cell' was given"
        }
    } else {
        CheckName cell $cell
    }
    CheckName corner $corner
    CheckName variant $variant
    return [list kind $kind cell $cell corner $corner variant $variant]
}

# PATHS
proc tidemark::store::path {kind cell corner variant} {
    Keys $kind $cell $corner $variant
    switch -- $kind {
        spice   { return [tidemark::build_dir netlists [library $corner $variant] $cell.sp] }
        library { return [tidemark::build_dir lib [library $corner $variant].lib] }
        left_out { return [tidemark::build_dir lib left_out [library $corner $variant].lib] }
        default { return [tidemark::build_dir cells $cell $corner $variant $kind.dict] }
    }
}

# A run folder of a step under the library of the corner dict, which carries
# its variant (see tidemark::corner)
proc tidemark::store::run_dir {step corner args} {
    CheckName step $step
    return [tidemark::build_dir runs $step [library [dict get $corner name] [dict get $corner variant]] {*}$args]
}

# Files of other tools and of the report steps, read and written as they are
proc tidemark::store::folder {args} {
    return [tidemark::build_dir {*}$args]
}

# WRITING
# A step file holds its key record first, then its data, one key of the data
# a line, and last an end record, so that a file cut short at a line end
# never reads as a whole one. A netlist holds its keys in its first line, a
# comment, so that a deck can include the file as it is.
proc tidemark::store::write {kind cell corner variant value} {
    set keys [Keys $kind $cell $corner $variant]
    set path [path $kind $cell $corner $variant]
    switch -- $kind {
        spice {
            tidemark::write_file $path "* tide-mark $keys\n$value"
        }
        library - left_out {
            set name [LibraryName $kind $corner $variant]
            if {![dict exists $value name] || [dict get $value name] ne $name} {
                tidemark::fail "a library not named $name cannot be written to $path"
            }
            tidemark::liberty::write $value $path
        }
        default {
            if {![string is list $value] || [llength $value] % 2} {
                tidemark::fail "the $kind data of $cell at $corner $variant is not a dictionary"
            }
            set lines [list [list keys $keys]]
            dict for {key item} $value {
                if {$key in {keys end}} {
                    tidemark::fail "the $kind data of $cell at $corner $variant holds a key named $key"
                }
                lappend lines [list $key $item]
            }
            lappend lines [list end $kind]
            tidemark::write_file $path "[join $lines \n]\n"
        }
    }
    return $path
}

# READING
# A step file gives its data. A netlist or a library is read by ngspice, Yosys
# or the Liberty reader, so its keys are checked and its path is given.
proc tidemark::store::read {kind cell corner variant} {
    variable needs
    set keys [Keys $kind $cell $corner $variant]
    set path [path $kind $cell $corner $variant]
    if {![file exists $path]} {
        tidemark::fail "file $path is missing"
    }
    switch -- $kind {
        spice {
            set first [FirstLine $path]
            if {![regexp {^\* tide-mark (.*)$} $first -> stored]} {
                tidemark::fail "file $path has no key line"
            }
            Match $path $stored $keys
            return $path
        }
        library - left_out {
            set first [FirstLine $path]
            if {![regexp {^library \(([A-Za-z0-9_]+)\) \{$} $first -> stored]} {
                tidemark::fail "file $path does not begin with a library group"
            }
            set name [LibraryName $kind $corner $variant]
            if {$stored ne $name} {
                tidemark::fail "file $path holds library $stored, not $name"
            }
            return $path
        }
    }
    set text [tidemark::read_file $path]
    if {![string is list $text] || [llength $text] % 2} {
        tidemark::fail "file $path does not hold a dictionary"
    }
    if {[lindex $text 0] ne "keys"} {
        tidemark::fail "file $path has no key record"
    }
    Match $path [lindex $text 1] $keys
    if {[llength $text] < 4 || [lrange $text end-1 end] ne [list end $kind]} {
        tidemark::fail "file $path is cut short: its last line is not 'end $kind'"
    }
    set data [lrange $text 2 end-2]
    foreach key [dict get $needs $kind] {
        if {![dict exists $data $key]} {
            tidemark::fail "file $path has no key $key, which every $kind file must hold"
        }
    }
    return $data
}

# Cells that the corner table leaves out of a library, while their tables
# stand, go to a library of their own for our checks, which signoff never
# reads.
proc tidemark::store::LibraryName {kind corner variant} {
    set name [tidemark::tables::library_name [dict create name $corner variant $variant]]
    return [expr {$kind eq "left_out" ? "${name}_left_out" : $name}]
}

proc tidemark::store::FirstLine {path} {
    set channel [open $path r]
    try {
        return [gets $channel]
    } finally {
        close $channel
    }
}

# The stored keys must be exactly the four asked for, in any order.
proc tidemark::store::Match {path stored keys} {
    if {![string is list $stored] || [llength $stored] != 8 || [dict size $stored] != 4} {
        tidemark::fail "file $path has a garbled key record '$stored'"
    }
    set found {}
    foreach key {kind cell corner variant} {
        if {![dict exists $stored $key]} {
            tidemark::fail "file $path has a garbled key record '$stored'"
        }
        lappend found $key [dict get $stored $key]
    }
    if {$found ne $keys} {
        tidemark::fail "file $path holds $found, not $keys"
    }
}
