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
# goes once the case is mended. A run of part of the suite (whole 0) judges
# only the listed tests that it ran. A listed test named in elsewhere, the
# tests of another folder, is left to that folder's run.
proc tidemark::report::test_misses {rows failed ran {whole 1} {elsewhere {}}} {
    set listed {}
    foreach key [dict keys $rows] {
        if {[regexp {^todo:test:(.+)$} $key -> name] && $name ni $elsewhere} {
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
            if {$whole} {
                lappend stale "$name is listed in the pending list but did not run"
            }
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
    lappend lines [histogram_text $measured] [Skipped $measured]
    return [join $lines \n]
}

proc tidemark::report::Skipped {measured} {
    set skipped {}
    dict for {class entry} $measured {
        if {[dict get $entry skipped] > 0} {
            lappend skipped "$class [dict get $entry skipped]"
        }
    }
    if {[llength $skipped] == 0} {
        return "\nEvery one of our grid points lies inside the kit's index."
    }
    return "\nGrid points outside the kit's index, left out: [join $skipped {, }]."
}

# Cells that the corner table leaves out of the library are compared with the
# kit by the same method, from the left-out library.
proc tidemark::report::left_out_text {measured library kit} {
    set lines [list "The cells that the corner table leaves out of the library stand in $library. Every class of theirs\
        comes from our own comparison with the kit's tables in $kit, by the method above." ""]
    lappend lines [histogram_text $measured] [Skipped $measured]
    return [join $lines \n]
}

# WORST SIGNOFF ITEMS
# signoff's arcs check simulates each delay and slew table at one grid point
# and one point between grid points (and at the grid points about a sharp
# bend), and gives each item the table's figure and the lowest and highest
# ngspice value. Its bound is arc_error_pct and arc_error_ps of
# signoff/tide-mark.limits.toml.
namespace eval tidemark::report {
    variable bound_pct 5
    variable bound_ps 2
    variable item_tables {delay/rise cell_rise delay/fall cell_fall slew/rise rise_transition slew/fall fall_transition}
}

proc tidemark::report::json_package {} {
    try {
        package require json
    } on error {} {
        tidemark::fail "tcllib's json package is missing (Debian package tcllib), so signoff's report cannot be read"
    }
}

# signoff's report.json as nested dicts
proc tidemark::report::load_json {path} {
    json_package
    set text [tidemark::read_file $path]
    try {
        return [json::json2dict $text]
    } on error {message} {
        tidemark::fail "$path: garbled JSON: $message"
    }
}

# A value from nested JSON objects, or a failure naming the file and the keys
proc tidemark::report::member {path value args} {
    if {![dict exists $value {*}$args]} {
        tidemark::fail "$path: no [join $args .]"
    }
    return [dict get $value {*}$args]
}

# Returns the worst grid and between item of each arc class (classes), the
# arcs check's notes (notes) and, per timing type of the library, its
# classes and those that have items (types).
proc tidemark::report::signoff_items {path libraryPath corner} {
    set report [load_json $path]
    set items [member $path $report checks arcs items]
    if {[llength $items] == 0} {
        tidemark::fail "$path: the arcs check has no items"
    }
    set notes {}
    if {[dict exists $report checks arcs notes]} {
        set notes [dict get $report checks arcs notes]
    }

    # Library classes
    set library [tidemark::liberty::parse $libraryPath]
    set tables {}
    set known {}
    foreach cell [tidemark::liberty::cell_names $library] {
        dict set tables $cell [tidemark::liberty::tables $library $cell]
        foreach table [dict get $tables $cell] {
            set type [dict get $table timing_type]
            if {![dict exists $known $type] || [dict get $table table] ni [dict get $known $type]} {
                dict lappend known $type [dict get $table table]
            }
        }
    }

    # Items of this corner
    set worst {}
    set count 0
    foreach item $items {
        if {![dict exists $item name]} {
            tidemark::fail "$path: an item of the arcs check has no name"
        }
        set name [dict get $item name]
        set kind [lindex [split $name /] 2]
        if {$kind ni {delay slew} && ![dict exists $item table_ps]} continue
        set parsed [item_name $path $name]
        if {[dict get $parsed corner] ne $corner} continue
        incr count

        set match [item_table $path $name $parsed $tables $libraryPath]
        set class "[dict get $match timing_type] [dict get $match table]"
        set error [item_error $path $item]
        set point [dict get $parsed point]
        if {![dict exists $worst $class $point]
                || [dict get $error ratio] > [dict get $worst $class $point ratio]} {
            set status -
            if {[dict exists $item status]} {
                set status [dict get $item status]
            }
            dict set worst $class $point [dict merge [list name $name status $status] $error]
        }
    }
    if {$count == 0} {
        tidemark::fail "$path: the arcs check has no delay or slew item at $corner"
    }

    # Classes in library order
    set classes {}
    set types {}
    dict for {type tableNames} $known {
        set simulated {}
        foreach table $tableNames {
            if {[dict exists $worst "$type $table"]} {
                dict set classes "$type $table" [dict get $worst "$type $table"]
                lappend simulated $table
            }
        }
        dict set types $type [dict create classes $tableNames simulated $simulated]
    }
    return [dict create classes $classes notes $notes types $types]
}

# CELL/CORNER/delay|slew/ARC/rise|fall, then /between or /bendN. ARC is
# RELATED-PIN, then @WHEN and ~SEN (the sense's first three letters) where
# signoff needs them to tell arcs apart.
proc tidemark::report::item_name {path name} {
    if {![regexp {^([^/]+)/([^/]+)/(delay|slew)/([^/]+)/(rise|fall)(?:/(between|bend[0-9]+))?$} $name \
            -> cell corner kind arc edge where]} {
        tidemark::fail "$path: item $name is not CELL/CORNER/delay|slew/ARC/rise|fall"
    }
    if {![regexp {^([^-@~]+)-([^-@~]+)(?:@([^~]+))?(~(pos|neg|non|))?$} $arc \
            -> related pin when suffix sense]} {
        tidemark::fail "$path: item $name does not name its arc as RELATED-PIN@WHEN~SENSE"
    }
    set point grid
    if {$where eq "between"} {
        set point between
    }
    return [dict create cell $cell corner $corner kind $kind edge $edge point $point \
        related $related pin $pin when $when sensed [expr {$suffix ne ""}] sense $sense]
}

# Disable arcs are left out of the candidates because signoff never
# simulates them, and an enable and a disable arc of one pin pair can share
# a sense.
proc tidemark::report::item_table {path name parsed tables libraryPath} {
    variable item_tables
    set cell [dict get $parsed cell]
    if {![dict exists $tables $cell]} {
        tidemark::fail "$path: item $name matches no arc of $libraryPath, which has no cell $cell"
    }
    set wanted [dict get $item_tables [dict get $parsed kind]/[dict get $parsed edge]]
    set found {}
    foreach table [dict get $tables $cell] {
        if {[dict get $table table] ne $wanted
                || [string match *disable* [dict get $table timing_type]]
                || [dict get $table pin] ne [dict get $parsed pin]
                || [dict get $parsed related] ni [dict get $table related_pin]} continue
        if {[dict get $parsed sensed]
                && [string range [dict get $table timing_sense] 0 2] ne [dict get $parsed sense]} continue
        try {
            if {![tidemark::arcs::same_when [dict get $parsed when] [dict get $table when]]} continue
        } trap TIDEMARK {message} {
            tidemark::fail "$path: item $name against $libraryPath: $message"
        }
        lappend found $table
    }
    switch -- [llength $found] {
        0 { tidemark::fail "$path: item $name matches no arc of $libraryPath" }
        1 { return [lindex $found 0] }
        default { tidemark::fail "$path: item $name matches [llength $found] arcs of $libraryPath" }
    }
}

# signoff gives the lowest and highest ngspice value over the side states it
# tried. Our default arcs take the greatest over their states, so the error is
# taken at the slowest value, and the bound at that same value.
proc tidemark::report::item_error {path item} {
    variable bound_pct
    variable bound_ps
    set name [dict get $item name]
    if {![dict exists $item table_ps]} {
        tidemark::fail "$path: item $name has no table_ps"
    }
    if {![dict exists $item ngspice_ps] || [llength [dict get $item ngspice_ps]] == 0} {
        tidemark::fail "$path: item $name has table_ps but no ngspice_ps"
    }
    set table [dict get $item table_ps]
    if {![string is double -strict $table]} {
        tidemark::fail "$path: item $name: table_ps '$table' is not a number"
    }
    set slowest {}
    foreach value [dict get $item ngspice_ps] {
        if {![string is double -strict $value]} {
            tidemark::fail "$path: item $name: ngspice_ps value '$value' is not a number"
        }
        if {$slowest eq "" || $value > $slowest} {
            set slowest $value
        }
    }
    if {$slowest == 0} {
        tidemark::fail "$path: item $name: the slowest ngspice value is zero"
    }
    set ps [expr {abs(double($table) - $slowest)}]
    set bound [expr {max($bound_pct / 100.0 * abs($slowest), double($bound_ps))}]
    return [dict create ps $ps pct [expr {100.0 * $ps / abs($slowest)}] ratio [expr {$ps / $bound}]]
}

proc tidemark::report::items_text {result} {
    variable bound_pct
    variable bound_ps
    set lines [list "Worst signoff items per arc class" ""]
    lappend lines "The items come from the arcs check in signoff's report.json. signoff gives the lowest and highest\
        ngspice value over the side states it tried, and an item's error is taken at the highest, the slowest state\
        that a default arc's tables follow. Its bound is $bound_pct% of that value or $bound_ps ps, whichever is larger." ""
    lappend lines [join {"arc class" point item signoff "error ps" "error %" "error / bound"} " | "]
    dict for {class points} [dict get $result classes] {
        foreach point {grid between} {
            if {[dict exists $points $point]} {
                set worst [dict get $points $point]
                lappend lines [join [list $class $point [dict get $worst name] [dict get $worst status] \
                    [format %.2f [dict get $worst ps]] [format %.2f [dict get $worst pct]] \
                    [format %.3f [dict get $worst ratio]]] " | "]
            } else {
                lappend lines [join [list $class $point none - - - -] " | "]
            }
        }
    }
    lappend lines ""

    if {[llength [dict get $result notes]] == 0} {
        lappend lines "signoff gave no notes on the arcs check."
    } else {
        lappend lines "signoff's notes on the arcs check:"
        foreach note [dict get $result notes] {
            lappend lines "- $note"
        }
    }
    lappend lines ""

    lappend lines [join {"timing type" simulated "classes without items"} " | "]
    dict for {type entry} [dict get $result types] {
        set missing {}
        foreach table [dict get $entry classes] {
            if {$table ni [dict get $entry simulated]} {
                lappend missing $table
            }
        }
        if {[llength $missing] == 0} {
            set state yes
        } elseif {[llength [dict get $entry simulated]] == 0} {
            set state no
        } else {
            set state partly
        }
        if {[llength $missing] == 0} {
            set missing -
        }
        lappend lines [join [list $type $state [join $missing {, }]] " | "]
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

# CORNER SUMMARY
# One corner's figures from a signoff report.json: every item of any check
# that names the corner and did not pass, the reference median, and the worst
# grid and between arcs item by error over bound. A corner with no arcs item,
# with no grid or between delay or slew item, or like the kit and without a
# median, fails.
proc tidemark::report::corner_summary {path corner {unlike {}}} {
    set report [load_json $path]
    set result [dict create corner $corner misses {} items 0]
    dict for {check entry} [member $path $report checks] {
        foreach item [member $path $entry items] {
            set name [member $path $item name]
            if {$corner ni [split $name /]} continue
            set status [member $path $item status]
            if {$status ne "pass"} {
                set words {}
                if {[dict exists $item text]} {
                    set words [dict get $item text]
                }
                set open [dict exists $item pending]
                dict lappend result misses [list $check $name $status $words $open]
            }
        }
    }

    # A corner unlike the kit has no median to judge.
    set key kit_median_error_${corner}_plain_pct
    if {[dict exists $report checks reference figures $key value]} {
        dict set result median [dict get $report checks reference figures $key value]
    } elseif {$unlike eq {}} {
        tidemark::fail "$path: the reference check has no figure $key"
    }

    foreach item [member $path $report checks arcs items] {
        set name [member $path $item name]
        if {[lindex [split $name /] 1] ne $corner} continue
        dict incr result items
        if {[lindex [split $name /] 2] ni {delay slew}} continue
        set point [dict get [item_name $path $name] point]
        set error [dict merge [list name $name] [item_error $path $item]]
        if {![dict exists $result worst $point] || [dict get $error ratio] > [dict get $result worst $point ratio]} {
            dict set result worst $point $error
        }
    }
    if {[dict get $result items] == 0} {
        tidemark::fail "$path: the arcs check has no item at $corner"
    }
    foreach point {grid between} {
        if {![dict exists $result worst $point]} {
            tidemark::fail "$path: the arcs check has no $point delay or slew item at $corner"
        }
    }
    return $result
}

proc tidemark::report::verdict {path} {
    return [member $path [load_json $path] verdict]
}

# Transients and CPU seconds of a corner's tables, summed over its cells
proc tidemark::report::corner_cost {corner cells} {
    set transients 0
    set cpu 0.0
    foreach cell $cells {
        set tables [tidemark::store::read tables $cell $corner fresh]
        foreach key {transients cpu} {
            if {![dict exists $tables $key] || ![string is double -strict [dict get $tables $key]]} {
                tidemark::fail "$cell at $corner: tables.dict has no $key figure"
            }
        }
        incr transients [dict get $tables transients]
        set cpu [expr {$cpu + [dict get $tables cpu]}]
    }
    return [list $transients $cpu]
}

proc tidemark::report::corners_text {summaries costs} {
    set lines [list "| Corner | Verdict | Kit median error | Worst grid item, error, error / bound | Worst between item, error, error / bound | Arcs items | Transients | CPU s |" \
        "|---|---|---|---|---|---|---|---|"]
    set misses {}
    foreach summary $summaries cost $costs {
        set corner [dict get $summary corner]
        # A corner whose every miss stands on the pending list is open.
        set verdict pass
        foreach miss [dict get $summary misses] {
            if {![lindex $miss 4]} {
                set verdict fail
                break
            }
            set verdict open
        }
        set median "not judged, unlike the kit"
        if {[dict exists $summary median]} {
            set median [format "%.2f%%" [dict get $summary median]]
        }
        set cells {}
        foreach point {grid between} {
            set worst [dict get $summary worst $point]
            lappend cells [format "%s, %.2f ps (%.2f%%), %.3f" [dict get $worst name] [dict get $worst ps] \
                [dict get $worst pct] [dict get $worst ratio]]
        }
        lappend lines "| $corner | $verdict | $median | [join $cells { | }] | [dict get $summary items]\
            | [lindex $cost 0] | [format %.0f [lindex $cost 1]] |"
        foreach miss [dict get $summary misses] {
            lassign $miss check name status words open
            lappend misses "- $corner, $check: $name $status[expr {$open ? ", on the pending list" : ""}]. $words"
        }
    }
    lappend lines ""
    if {[llength $misses] == 0} {
        lappend lines "Every item that names a corner passed."
    } else {
        lappend lines "Items that did not pass:" "" {*}$misses
    }
    return [join $lines \n]
}

# AGED LIBRARIES
# Verdict, worst held-out point, worst arcs items, cells left out, and the
# transients and CPU of the held-out runs with those of the corner's fit
proc tidemark::report::aged_text {rows} {
    set lines [list "| Library | Verdict | Worst held-out, error, error / bound | Worst grid item, error, error / bound\
        | Worst between item, error, error / bound | Cells left out | Held-out transients | CPU s | Fit transients | Fit CPU s |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row summary aged
        set verdict pass
        foreach miss [dict get $summary misses] {
            if {![lindex $miss 4]} {
                set verdict fail
                break
            }
            set verdict open
        }
        set worst [dict get $aged worst]
        set percent -
        if {[dict get $worst percent] ne ""} {
            set percent [format %+.2f [dict get $worst percent]]
        }
        set cells [list [format "%s %s %s, %+.2f ps (%s%%), %.3f" [dict get $worst cell] [dict get $worst state] \
            [dict get $worst table] [dict get $worst error] $percent [dict get $worst over]]]
        foreach point {grid between} {
            set item [dict get $summary worst $point]
            lappend cells [format "%s, %.2f ps (%.2f%%), %.3f" [dict get $item name] [dict get $item ps] \
                [dict get $item pct] [dict get $item ratio]]
        }
        set left [expr {[dict size [dict get $aged left_out]] ? [join [dict keys [dict get $aged left_out]] {, }] : "none"}]
        lappend lines "| [dict get $summary corner] | $verdict | [join $cells { | }] | $left | [dict get $aged transients]\
            | [format %.0f [dict get $aged cpu]] | [dict get $aged fit_transients] | [format %.0f [dict get $aged fit_cpu]] |"
    }
    return [join $lines \n]
}
