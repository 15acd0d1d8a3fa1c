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
    variable edges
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
        dict set result $class [dict create count [llength $values] median [median $values] histogram $counts]
    }
    return $result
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

proc tidemark::report::histogram_text {classes} {
    variable edges
    set heading [list "arc class" rows "median %"]
    set previous 0
    foreach edge $edges {
        lappend heading "$previous-$edge%"
        set previous $edge
    }
    lappend heading ">=$previous%"
    set lines [list [join $heading " | "]]
    dict for {class entry} $classes {
        lappend lines [join [concat [list $class [dict get $entry count] [format %.2f [dict get $entry median]]] \
            [dict get $entry histogram]] " | "]
    }
    return [join $lines \n]
}
