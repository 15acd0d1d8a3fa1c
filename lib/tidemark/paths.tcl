namespace eval tidemark::paths {
    variable bound 10.0     ;# percent of the ngspice path delay

    # Each chain under designs/ with the slew at in (ns, as the library
    # measures slew) and the load on out (pF). The short one holds the
    # ebufn_2 stage at a light load, where Z's own capacitance counts most.
    variable chains {
        chain.v       {slew 0.1 load 0.01}
        chain_ebufn.v {slew 0.05 load 0.005}
    }
}

# REDUCED CHAIN
# A stage whose cell the library lacks is removed and its output net joined
# to its input net, which keeps every other stage's connections. absent is
# the list of such cells. Returns the chain text and the removed instances.
proc tidemark::paths::reduce {path absent} {
    set design [tidemark::chainsim::parse $path]
    set removed {}
    set joins {}
    set drop {}
    foreach stage [tidemark::chainsim::stages $path] {
        if {[dict get $stage cell] ni $absent} continue
        set name [dict get $stage instance]
        lappend removed $name
        lappend drop [dict get $design instances $name line]
        dict set joins [dict get $stage output] [dict get $stage input]
    }

    # Two removed stages in a row join through each other.
    dict for {out in} $joins {
        while {[dict exists $joins $in]} {
            set in [dict get $joins $in]
        }
        dict set joins $out $in
    }
    set text [split [tidemark::read_file $path] \n]
    foreach number $drop {
        if {[string match "//*" [string trim [lindex $text $number-2]]]} {
            lappend drop [expr {$number - 1}]
        }
    }
    set lines {}
    set number 0
    foreach line $text {
        incr number
        if {$number in $drop} continue
        dict for {out in} $joins {
            set line [regsub -all "\\m$out\\M" $line $in]
        }
        if {[regexp {^(\s*wire\s+)(.*);\s*$} $line -> head names]} {
            set line "$head[join [lsort -unique -dictionary [lmap net [split $names ,] {string trim $net}]] {, }];"
        }
        lappend lines $line
    }
    return [list [join $lines \n] $removed]
}

# THE GATE
# The OpenSTA path delay must lie within 10% of ngspice's, both in ps.
# Returns {sta ps spice ps error ps percent P miss 0|1}.
proc tidemark::paths::judge {sta spice} {
    variable bound
    foreach {what value} [list OpenSTA $sta ngspice $spice] {
        if {![tidemark::Decimal $value]} {
            tidemark::fail "the $what path delay '$value' is not a number"
        }
    }
    if {!($spice > 0)} {
        tidemark::fail "the ngspice path delay $spice ps is not positive"
    }
    set error [expr {$sta - $spice}]
    set percent [expr {100.0 * $error / $spice}]
    return [dict create sta $sta spice $spice error $error percent $percent miss [expr {abs($percent) > $bound}]]
}

# CELLS THE LIBRARY MAY LACK
# A chain cell may be missing from a library when the run was not given it
# (the CI sample builds four cells at its slow and fast corners), when the
# corner table or its grid leaves it out at the corner, or when the aged
# library step left it out. Any other missing cell fails, naming it.
proc tidemark::paths::absent {chainCells present cornerName variant cells} {
    set kit [tidemark::liberty::parse [tidemark::kit_file liberty $cornerName]]
    set leftOut [dict get [tidemark::corner_table] left_out]
    set aged {}
    if {$variant ne "fresh"} {
        set record [tidemark::store::folder aged [tidemark::store::library $cornerName $variant].dict]
        set aged [dict get [tidemark::read_file $record] left_out]
    }
    set result {}
    foreach cell $chainCells {
        if {$cell in $present} continue
        if {$cell ni $cells} {
            set why "not built in this run"
        } elseif {[dict exists $aged $cell]} {
            set why "left out of the aged library: [dict get $aged $cell]"
        } elseif {[dict exists $leftOut $cornerName $cell]} {
            set why "left out at $cornerName"
        } elseif {[dict exists [tidemark::tables::grid $cell $kit $cornerName] left_out]} {
            set why "left out by its grid at $cornerName"
        } else {
            tidemark::fail "library [tidemark::store::library $cornerName $variant] lacks $cell of the chain, which is not\
                left out at $cornerName"
        }
        dict set result $cell $why
    }
    return $result
}

# THE PATH STEP
# Maps designs/small.v onto the library with Yosys, then links each chain to
# it, times the chain with OpenSTA and simulates it with ngspice on the
# library's own netlists, for a rising and a falling input. Returns {status
# lines mapped}: status 1 when a path misses its bound.
proc tidemark::paths::run {cornerName variant cells} {
    variable chains
    set name [tidemark::store::library $cornerName $variant]
    set library [file normalize [tidemark::store::read library {} $cornerName $variant]]
    set folder [tidemark::store::folder paths $name]
    file delete -force $folder
    file mkdir $folder
    set mapped [tidemark::mapping::run [file join $::tidemark::home designs small.v] $library [file join $folder map] \
        {} {apply {{line} {}}}]

    set status 0
    set lines {}
    dict for {design settings} $chains {
        lassign [Chain $cornerName $variant $cells $library $design [dict get $settings slew] [dict get $settings load] \
            [file join $folder [file rootname $design]]] miss text
        set status [expr {$status || $miss}]
        if {[llength $lines] > 0} {
            lappend lines ""
        }
        lappend lines {*}$text
    }
    return [list $status $lines $mapped]
}

# One chain on one library. Returns {miss lines}.
proc tidemark::paths::Chain {cornerName variant cells library design slew load folder} {
    set name [tidemark::store::library $cornerName $variant]
    set corner [tidemark::corner $cornerName $variant]
    file mkdir $folder

    # Cells that the corner table leaves out are timed from the left-out
    # library, where their tables stand.
    set full [file join $::tidemark::home designs $design]
    set chainCells [lmap stage [tidemark::chainsim::stages $full] {dict get $stage cell}]
    set tree [tidemark::liberty::parse $library]
    set present [tidemark::liberty::cell_names $tree]
    set libraries [list $library]
    set aside {}
    if {[file exists [tidemark::store::path left_out {} $cornerName $variant]]} {
        set other [file normalize [tidemark::store::read left_out {} $cornerName $variant]]
        lappend libraries $other
        foreach cell [tidemark::liberty::cell_names [tidemark::liberty::parse $other]] {
            if {$cell in $chainCells} {
                lappend aside $cell
            }
            lappend present $cell
        }
    }
    set absent [absent $chainCells $present $cornerName $variant $cells]
    lassign [reduce $full [dict keys $absent]] text removed
    set chain [file join $folder $design]
    tidemark::write_file $chain $text\n
    set stages [tidemark::chainsim::stages $chain]

    # Yosys, OpenSTA and ngspice
    tidemark::timing::link $libraries $chain $folder
    set sta [tidemark::timing::sta_path $libraries $chain [file join $folder sta] $slew $load]
    set levels [tidemark::tables::levels [tidemark::liberty::header $tree] [dict get $corner vdd]]
    set netlists {}
    foreach stage $stages {
        dict set netlists [dict get $stage cell] \
            [file normalize [tidemark::store::read spice [dict get $stage cell] $cornerName $variant]]
    }
    set miss 0
    set report {}
    foreach edge {rise fall} {
        set spice [tidemark::chainsim::run [file join $folder spice_$edge] $stages $corner $netlists $levels \
            [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $edge]
        set judged [judge [dict get $sta $edge path] [dict get $spice path]]
        if {[dict get $judged miss]} {
            set miss 1
        }
        dict set report $edge [dict create judged $judged sta [dict get $sta $edge stages] spice [dict get $spice stages]]
    }
    set lines [report_text $name $design $report $absent $removed $slew $load]
    if {[llength $aside] > 0} {
        lappend lines "Timed from the left-out library [tidemark::store::library $cornerName $variant]_left_out:\
            [join $aside {, }], which the corner table leaves out of $name."
    }
    return [list $miss $lines]
}

# Per edge, the path delays and their difference, then each stage's
# OpenSTA and ngspice delay and their difference, with the worst stage
proc tidemark::paths::report_text {name design report absent removed slew load} {
    set lines {}
    foreach edge {rise fall} {
        set judged [dict get $report $edge judged]
        lappend lines [format "%s input at in: OpenSTA %.2f ps, ngspice %.2f ps, %+.2f ps (%+.2f%%)%s" \
            [string totitle $edge] [dict get $judged sta] [dict get $judged spice] [dict get $judged error] \
            [dict get $judged percent] [expr {[dict get $judged miss] ? ", past 10%" : ""}]]
        set spice {}
        foreach stage [dict get $report $edge spice] {
            dict set spice [dict get $stage instance] [dict get $stage delay]
        }
        set worst {}
        lappend lines [format "  %-6s %-16s %-10s %11s %11s %9s" stage cell edges "OpenSTA ps" "ngspice ps" "diff ps"]
        foreach stage [dict get $report $edge sta] {
            set instance [dict get $stage instance]
            if {![dict exists $spice $instance]} {
                tidemark::fail "ngspice has no delay for stage $instance, which OpenSTA times"
            }
            set difference [expr {[dict get $stage delay] - [dict get $spice $instance]}]
            if {$worst eq {} || abs($difference) > abs([lindex $worst 1])} {
                set worst [list $instance $difference]
            }
            lappend lines [format "  %-6s %-16s %-10s %11.2f %11.2f %+9.2f" $instance [dict get $stage cell] \
                "[dict get $stage input_edge]/[dict get $stage edge]" [dict get $stage delay] [dict get $spice $instance] \
                $difference]
        }
        if {[dict size $spice] != [llength [dict get $report $edge sta]]} {
            tidemark::fail "ngspice times [dict size $spice] stages and OpenSTA [llength [dict get $report $edge sta]]"
        }
        lappend lines [format "  worst stage %s, %+.2f ps" {*}$worst] ""
    }
    if {[dict size $absent] > 0} {
        lappend lines "Timed without [join $removed {, }]: [join [lmap {cell why} $absent {string cat $cell ", " $why}] {; }]."
    } else {
        lappend lines "Every stage of designs/$design is timed."
    }
    return [concat [list "Whole path on $name: designs/$design from in to out, $slew ns input slew as the library\
        measures slew, $load pF on out, OpenSTA against ngspice on the library's own netlists. A path must lie\
        within 10% of ngspice." {}] $lines]
}
