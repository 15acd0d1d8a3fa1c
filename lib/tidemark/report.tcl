namespace eval tidemark::report {
    # Accuracy gates fail CI when missed and never stand on the pending list.
    variable gates {*:reference *:reference:* *:arcs *median* *held*out* *unseen* *path*delay* *accuracy*}
}

# PENDING LIST
# One row a line: a key, at least two spaces, and the reason. The key is
# words joined by colons. A key and reason that have run together leave no
# such gap, so the row fails rather than reading as a longer key. Returns the
# rows as {key reason} pairs, or fails on a garbled row, a repeated key or an
# accuracy gate.
proc tidemark::report::pending {path} {
    variable gates
    set rows {}
    set number 0
    foreach line [split [tidemark::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+)(?: {2,}|\t)\s*(\S.*)$} $line -> key reason]} {
            tidemark::fail "$path line $number: a row needs a key, two spaces and a reason: '$line'"
        }
        if {![regexp {^[A-Za-z0-9_.*/+-]+(?::[A-Za-z0-9_.*/+-]+)+$} $key]} {
            tidemark::fail "$path line $number: key '$key' is not words joined by colons"
        }
        foreach pattern $gates {
            if {[string match -nocase $pattern $key]} {
                tidemark::fail "$path line $number: $key is an accuracy gate and cannot stand on the pending list"
            }
        }
        if {[dict exists $rows $key]} {
            tidemark::fail "$path line $number: $key is listed twice"
        }
        dict set rows $key [string trimright $reason]
    }
    return $rows
}

# LISTED TEST MISSES
# A failing test named by a todo:test:NAME row is a listed miss and does not
# fail the suite. A listed test that passed or never ran fails it, so the row
# goes once the case is mended.
proc tidemark::report::test_misses {rows failed ran} {
    set listed {}
    foreach key [dict keys $rows] {
        if {[regexp {^todo:test:(.+)$} $key -> name]} {
            lappend listed $name
        }
    }
    set misses {}
    set unlisted {}
    foreach name $failed {
        if {$name in $listed} {
            lappend misses $name
        } else {
            lappend unlisted $name
        }
    }
    set stale {}
    foreach name $listed {
        if {$name ni $ran} {
            lappend stale "$name is listed in the pending list but did not run"
        } elseif {$name ni $failed} {
            lappend stale "$name is listed in the pending list but passed"
        }
    }
    return [dict create misses $misses unlisted $unlisted stale $stale]
}

# KIT ERROR HISTOGRAMS
# Reads signoff's reference table (cell, arc, timing_type, table, index,
# own_ps, kit_ps) and returns, per arc class (timing type and table), the
# count, median and histogram of the relative error against the kit.
namespace eval tidemark::report {
    variable edges {1 2 5 10 25}
}

proc tidemark::report::reference {path} {
    set lines [split [string trim [tidemark::read_file $path]] \n]
    set columns [split [lindex $lines 0] ,]
    foreach name {cell timing_type table own_ps kit_ps} {
        if {$name ni $columns} {
            tidemark::fail "$path: no column '$name'"
        }
    }
    set errors {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            tidemark::fail "$path line $number: [llength $fields] fields, not [llength $columns]"
        }
        foreach name $columns value $fields {
            set row($name) $value
        }
        foreach name {own_ps kit_ps} {
            if {![string is double -strict $row($name)]} {
                tidemark::fail "$path line $number: $name '$row($name)' is not a number"
            }
        }
        if {$row(kit_ps) == 0} {
            tidemark::fail "$path line $number: kit value is zero"
        }
        dict lappend errors "$row(timing_type) $row(table)" \
            [expr {100.0 * abs($row(own_ps) - $row(kit_ps)) / abs($row(kit_ps))}]
    }
    if {[dict size $errors] == 0} {
        tidemark::fail "$path: no rows"
    }
    set result {}
    dict for {class values} $errors {
        dict set result $class [summary $values]
    }
    return $result
}

proc tidemark::report::summary {values} {
    variable edges
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set bin [llength $edges]
        foreach edge $edges position [lsearch -all $edges *] {
            if {$value < $edge} {
                set bin $position
                break
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return [dict create count [llength $values] median [median $values] histogram $counts]
}

proc tidemark::report::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        tidemark::fail "median of no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc tidemark::report::bin_labels {} {
    variable edges
    set labels {}
    set previous 0
    foreach edge $edges {
        lappend labels "$previous-$edge%"
        set previous $edge
    }
    lappend labels ">=$previous%"
    return $labels
}

proc tidemark::report::histogram_text {classes} {
    set heading [list "arc class" rows "median %" {*}[bin_labels]]
    set lines [list [join $heading " | "]]
    dict for {class entry} $classes {
        lappend lines [join [concat [list $class [dict get $entry count] [format %.2f [dict get $entry median]]] \
            [dict get $entry histogram]] " | "]
    }
    return [join $lines \n]
}

# OWN COMPARISON WITH THE KIT
# Signoff's reference table has no rows of a timing type it does not
# simulate (three_state_disable). Every class of our library that the table
# lacks is measured here instead: each of our grid points inside the kit
# table's index against the kit table interpolated bilinearly at that point.
# Points outside the kit's index are counted, never extrapolated. Returns,
# per class, the errors, the skipped count and the summary.
proc tidemark::report::own_comparison {ownPath kitPath known} {
    set ours [tidemark::liberty::parse $ownPath]
    set kit {}
    set kitTables {}
    set measured {}
    foreach cell [tidemark::liberty::cell_names $ours] {
        foreach table [tidemark::liberty::tables $ours $cell] {
            set class "[dict get $table timing_type] [dict get $table table]"
            if {$class in $known} continue
            if {$kit eq ""} {
                set kit [tidemark::liberty::parse $kitPath]
                same_measure $ours $kit
            }
            if {![dict exists $kitTables $cell]} {
                dict set kitTables $cell [tidemark::liberty::tables $kit $cell]
            }
            set what "[tidemark::arcs::describe_arc $cell [tidemark::arcs::key $cell $table]] [dict get $table table]"
            set match [kit_table $what $table [dict get $kitTables $cell] $cell $kitPath]
            lassign [compare_table $what $table $match] points outside
            if {![dict exists $measured $class]} {
                dict set measured $class [dict create errors {} skipped 0]
            }
            dict with measured $class {
                lappend errors {*}$points
                incr skipped $outside
            }
        }
    }
    dict for {class entry} $measured {
        dict set measured $class [dict merge $entry [summary [dict get $entry errors]]]
    }
    return $measured
}

# Index values only mean the same slew and load, and delays the same
# crossing, where units and thresholds agree.
proc tidemark::report::same_measure {ours kit} {
    set names [list time_unit capacitive_load_unit {*}$::tidemark::liberty::thresholds]
    set ownHeader [tidemark::liberty::header $ours]
    set kitHeader [tidemark::liberty::header $kit]
    foreach name $names {
        set own [dict get $ownHeader $name]
        set theirs [dict get $kitHeader $name]
        if {[string is double -strict $own] && [string is double -strict $theirs]} {
            set differ [expr {$own != $theirs}]
        } else {
            set differ [expr {$own ne $theirs}]
        }
        if {$differ} {
            tidemark::fail "$name is '$own' in [dict get $ours file] but '$theirs' in [dict get $kit file]"
        }
    }
}

proc tidemark::report::kit_table {what table candidates cell kitPath} {
    set wanted [tidemark::arcs::key $cell $table]
    set found {}
    foreach candidate $candidates {
        if {[dict get $candidate table] eq [dict get $table table]
                && [tidemark::arcs::same $wanted [tidemark::arcs::key $cell $candidate]]} {
            lappend found $candidate
        }
    }
    switch -- [llength $found] {
        0 { tidemark::fail "$what is missing from the kit's $kitPath" }
        1 { return [lindex $found 0] }
        default { tidemark::fail "$what stands [llength $found] times in the kit's $kitPath" }
    }
}

proc tidemark::report::check_shape {what whose table} {
    foreach name {index_1 index_2} {
        set index [dict get $table $name]
        if {[llength $index] < 2} {
            tidemark::fail "$what: $whose $name has [llength $index] values, not two or more"
        }
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            if {!($low < $high)} {
                tidemark::fail "$what: $whose $name ($index) is not increasing"
            }
        }
    }
    set rows [dict get $table values]
    set size [llength [dict get $table index_1]]x[llength [dict get $table index_2]]
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        tidemark::fail "$what: $whose table has [llength $rows] rows for a $size index"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            tidemark::fail "$what: $whose table has a row of [llength $row] values for a $size index"
        }
    }
}

# Returns the percent errors in our table's row order and the number of our
# points outside the kit's index.
proc tidemark::report::compare_table {what own kit} {
    check_shape $what our $own
    check_shape $what "the kit's" $kit
    set index1 [dict get $kit index_1]
    set index2 [dict get $kit index_2]
    set errors {}
    set outside 0
    foreach x [dict get $own index_1] row [dict get $own values] {
        foreach y [dict get $own index_2] value $row {
            if {$x < [lindex $index1 0] || $x > [lindex $index1 end]
                    || $y < [lindex $index2 0] || $y > [lindex $index2 end]} {
                incr outside
                continue
            }
            set reference [tidemark::tables::bilinear $index1 $index2 [dict get $kit values] $x $y]
            if {$reference == 0} {
                tidemark::fail "$what: the kit's table is zero at $x, $y"
            }
            lappend errors [expr {100.0 * abs($value - $reference) / abs($reference)}]
        }
    }
    if {[llength $errors] == 0} {
        tidemark::fail "$what: none of our $outside grid points lies inside the kit's index"
    }
    return [list $errors $outside]
}

# Report lines for the measured classes; library and kit are the names to
# print for the two files.
proc tidemark::report::own_text {measured library kit} {
    if {[dict size $measured] == 0} {
        return "Every class of $library is in signoff's reference table, so no class is added from our own comparison."
    }
    set lines [list "The classes below are not in signoff's reference table. They come from our own comparison of $library\
        with the kit's tables in $kit: each of our grid points inside the kit table's index is compared with the kit\
        table interpolated bilinearly there." ""]
    lappend lines [histogram_text $measured] ""
    set skipped {}
    dict for {class entry} $measured {
        if {[dict get $entry skipped] > 0} {
            lappend skipped "$class [dict get $entry skipped]"
        }
    }
    if {[llength $skipped] == 0} {
        lappend lines "Every one of our grid points lies inside the kit's index."
    } else {
        lappend lines "Grid points outside the kit's index, left out: [join $skipped {, }]."
    }
    return [join $lines \n]
}

# HISTOGRAM PLOTS
proc tidemark::report::gnuplot {} {
    set path [auto_execok gnuplot]
    if {$path eq ""} {
        tidemark::fail "gnuplot is not on PATH (Debian package gnuplot-nox), so the histograms cannot be drawn"
    }
    return [lindex $path 0]
}

# One PNG per class, each from a data file and a gnuplot script of its own
# in folder. Returns the PNG paths.
proc tidemark::report::plot {gnuplot reference measured folder corner} {
    set images {}
    foreach {classes source} [list $reference "signoff's reference table" $measured "our own comparison with the kit's tables"] {
        dict for {class entry} $classes {
            set name [string map {" " _} $class]
            if {![tidemark::plain_name $name]} {
                tidemark::fail "arc class '$class' does not make a plain file name"
            }
            set data [file join $folder $name.dat]
            set script [file join $folder $name.gp]
            set image [file join $folder $name.png]

            set lines {}
            foreach label [bin_labels] count [dict get $entry histogram] {
                lappend lines "\"$label\" $count"
            }
            tidemark::write_file $data "[join $lines \n]\n"

            set title [format "%s at %s, from %s\\n%d points, median %.2f%%" \
                $class $corner $source [dict get $entry count] [dict get $entry median]]
            tidemark::write_file $script [join [list \
                "set terminal pngcairo size 800,500 noenhanced" \
                "set output '$image'" \
                "set title \"$title\"" \
                "set style data histograms" \
                "set style fill solid 0.6 border -1" \
                "set xlabel 'error against the kit'" \
                "set ylabel 'table points'" \
                "set yrange \[0:*\]" \
                "set grid ytics" \
                "plot '$data' using 2:xtic(1) notitle linecolor rgb '#3060a0'" ""] \n]

            # gnuplot 6.0 crashes at start when HOME is set but empty, as in
            # the tests, so it runs without HOME. A user's ~/.gnuplot then
            # stays out of the plots as well.
            file delete $image
            if {[catch {exec env -u HOME $gnuplot $script 2>@1} output]} {
                tidemark::fail "gnuplot failed on $script: $output"
            }
            if {![file isfile $image] || [file size $image] == 0} {
                tidemark::fail "gnuplot wrote no $image from $script"
            }
            lappend images $image
        }
    }
    return $images
}
