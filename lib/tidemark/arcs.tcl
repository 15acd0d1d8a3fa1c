namespace eval tidemark::arcs {}

# DISCOVERY
proc tidemark::arcs::discover {netlist truth} {
    foreach key {cell inputs outputs} {
        if {![dict exists $netlist $key]} {
            tidemark::fail "netlist has no '$key' entry"
        }
    }
    set cell [dict get $netlist cell]
    set inputs [dict get $netlist inputs]
    set outputs [dict get $netlist outputs]
    set rows [check_truth $cell $truth $inputs $outputs]
    set nodes [switching_nodes $netlist]
    set arcs {}
    set dropped {}

    foreach output $outputs {
        foreach input $inputs {
            set side [lsearch -all -inline -exact -not $inputs $input]
            set position [lsearch -exact $inputs $input]
            set sensitising {}
            set released {}

            # side states
            foreach sideValues [tidemark::logic::assignments [llength $side]] {
                set low [linsert $sideValues $position 0]
                set high [linsert $sideValues $position 1]
                set before [dict get $rows $low $output]
                set after [dict get $rows $high $output]
                set sideDict {}
                foreach name $side value $sideValues {
                    dict set sideDict $name $value
                }
                if {$before ne "Z" && $after ne "Z" && $before != $after} {
                    set sense [expr {$after ? "positive_unate" : "negative_unate"}]
                    lappend sensitising [dict create side $sideDict sense $sense low $low high $high]
                } elseif {($before eq "Z") != ($after eq "Z")} {
                    lappend released [dict create side $sideDict \
                        release_level [expr {$before eq "Z" ? 0 : 1}] \
                        driven [expr {$before eq "Z" ? $after : $before}]]
                }
            }

            # combinational arcs
            if {[llength $sensitising] > 0} {
                set classes [classes $netlist $nodes $sensitising]
                lassign [select $classes] kept left
                if {[llength $classes] == 1} {
                    lappend arcs [arc $output $input [class_sense $sensitising] {} {} single $sensitising]
                } else {
                    foreach class $kept {
                        lappend arcs [arc $output $input [dict get $class sense] \
                            [dict get $class when] [dict get $class sdf_cond] conditional [dict get $class states]]
                    }
                    lappend arcs [arc $output $input [class_sense $sensitising] {} {} default $sensitising]
                }
                if {[llength $left] > 0} {
                    set report {}
                    foreach class $left {
                        lappend report [dict create when [dict get $class when] \
                            sdf_cond [dict get $class sdf_cond] count [dict get $class count] \
                            states [plain_states [dict get $class states]]]
                    }
                    lappend dropped [dict create pin $output related_pin $input classes $report]
                }
            }

            # three-state arcs
            if {[llength $released] > 0} {
                lappend arcs {*}[three_state $cell $output $input $released]
            }
        }
    }
    return [dict create cell $cell arcs $arcs dropped $dropped]
}

proc tidemark::arcs::check_truth {cell truth inputs outputs} {
    set rows {}
    foreach row [tidemark::logic::assignments [llength $inputs]] {
        set key [tidemark::logic::find_row $truth $row]
        if {$key eq ""} {
            tidemark::fail "$cell: truth table has no state {$row} of {$inputs}"
        }
        set entry [dict get $truth $key]
        foreach output $outputs {
            if {![string is list $entry] || [llength $entry] % 2 || ![dict exists $entry $output]} {
                tidemark::fail "$cell: truth table state {$row} has no value for $output"
            }
            set value [dict get $entry $output]
            if {$value ni {0 1 Z}} {
                tidemark::fail "$cell: $output is '$value' in state {$row}, not 0, 1 or Z"
            }
        }
        dict set rows $row $entry
    }
    return $rows
}

# CCC outputs and cell outputs. Stack nodes inside a CCC are left out,
# because a node on a cut-off branch (the mux2_2 A1 branch while S is low)
# still follows the output through its one conducting device.
proc tidemark::arcs::switching_nodes {netlist} {
    set nodes [dict get $netlist outputs]
    foreach ccc [tidemark::switch::cccs $netlist] {
        lappend nodes {*}[dict get $ccc outputs]
    }
    return [lsort -unique $nodes]
}

proc tidemark::arcs::arc {output input sense when sdfCond kind states} {
    dict create pin $output related_pin $input timing_type combinational \
        timing_sense $sense when $when sdf_cond $sdfCond kind $kind \
        states [plain_states $states]
}

proc tidemark::arcs::plain_states {states} {
    set plain {}
    foreach state $states {
        lappend plain [dict create side [dict get $state side] sense [dict get $state sense]]
    }
    return $plain
}

proc tidemark::arcs::class_sense {states} {
    set senses [lsort -unique [lmap state $states {dict get $state sense}]]
    if {[llength $senses] == 1} {
        return [lindex $senses 0]
    }
    return non_unate
}

# CLASSES
# A state's signature is, for every switching node that changes, the
# devices conducting from it to a rail with the input low and with it high.
proc tidemark::arcs::signature {netlist nodes low high inputs} {
    set before [evaluate $netlist $inputs $low]
    set after [evaluate $netlist $inputs $high]
    set signature {}
    foreach node $nodes {
        if {[dict get $before $node] eq [dict get $after $node]} continue
        lappend signature $node \
            [tidemark::switch::conducting $netlist $before $node] \
            [tidemark::switch::conducting $netlist $after $node]
    }
    return $signature
}

proc tidemark::arcs::evaluate {netlist inputs row} {
    set values {}
    foreach name $inputs value $row {
        dict set values $name $value
    }
    return [tidemark::switch::evaluate $netlist $values]
}

proc tidemark::arcs::classes {netlist nodes states} {
    set inputs [dict get $netlist inputs]
    set order {}
    set groups {}
    foreach state $states {
        set key [signature $netlist $nodes [dict get $state low] [dict get $state high] $inputs]
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $state
    }
    set classes {}
    foreach key $order {
        lappend classes [describe [dict get $groups $key]]
    }
    return $classes
}

# The when of a class holds the side inputs that agree over all its states,
# and the count is the number of those held high.
proc tidemark::arcs::common {states} {
    set first [dict get [lindex $states 0] side]
    set names {}
    set values {}
    dict for {name value} $first {
        set shared 1
        foreach state $states {
            if {[dict get $state side $name] != $value} {
                set shared 0
                break
            }
        }
        if {$shared} {
            lappend names $name
            lappend values $value
        }
    }
    if {[llength $names] == 0 && [dict size $first] > 0} {
        set sides [lmap state $states {dict get $state side}]
        tidemark::fail "side states {$sides} of one class share no input, so the class can have no when"
    }
    return [list $names $values]
}

proc tidemark::arcs::describe {states} {
    lassign [common $states] names values
    dict create states $states count [count [dict create states $states]] \
        when [tidemark::logic::minterm_string $values $names] \
        sdf_cond [tidemark::logic::sdf_cond $values $names] \
        sense [class_sense $states]
}

proc tidemark::arcs::count {class} {
    if {![dict exists $class states] || [llength [dict get $class states]] == 0} {
        tidemark::fail "class '$class' has no states"
    }
    lassign [common [dict get $class states]] names values
    set count 0
    foreach value $values {
        incr count $value
    }
    return $count
}

# Kept classes have at most one more high side input than the fewest.
proc tidemark::arcs::select {classes} {
    if {[llength $classes] == 0} {
        tidemark::fail "no classes to select from"
    }
    set counts [lmap class $classes {count $class}]
    set least [tcl::mathfunc::min {*}$counts]
    set kept {}
    set dropped {}
    foreach class $classes number $counts {
        if {$number <= $least + 1} {
            lappend kept $class
        } else {
            lappend dropped $class
        }
    }
    return [list $kept $dropped]
}

# THREE-STATE ARCS
# Disable tables follow the Liberty convention, in which a release from 0 is
# the rise (0 to Z) and a release from 1 the fall.
proc tidemark::arcs::three_state {cell output input states} {
    set levels [lsort -unique [lmap state $states {dict get $state release_level}]]
    if {[llength $levels] > 1} {
        tidemark::fail "$cell: $output is released by both levels of $input"
    }
    if {$levels == 1} {
        set enableSense negative_unate
        set disableSense positive_unate
    } else {
        set enableSense positive_unate
        set disableSense negative_unate
    }
    set enable {}
    set disable {}
    foreach state [lsort -command {apply {{a b} {expr {[dict get $b driven] - [dict get $a driven]}}}} $states] {
        set driven [dict get $state driven]
        lappend enable [dict create side [dict get $state side] sense $enableSense \
            output [expr {$driven ? "rise" : "fall"}]]
    }
    foreach state [lsort -command {apply {{a b} {expr {[dict get $a driven] - [dict get $b driven]}}}} $states] {
        set driven [dict get $state driven]
        lappend disable [dict create side [dict get $state side] sense $disableSense \
            output [expr {$driven ? "fall" : "rise"}]]
    }
    list \
        [dict create pin $output related_pin $input timing_type three_state_enable \
            timing_sense $enableSense when {} sdf_cond {} kind single states $enable] \
        [dict create pin $output related_pin $input timing_type three_state_disable \
            timing_sense $disableSense when {} sdf_cond {} kind single states $disable]
}

# DEFAULT TABLES
proc tidemark::arcs::greatest {tables} {
    if {[llength $tables] == 0} {
        tidemark::fail "no tables to take the greatest of"
    }
    set names [dict keys [lindex $tables 0]]
    set number 0
    foreach table $tables {
        incr number
        foreach name $names {
            if {![dict exists $table $name]} {
                tidemark::fail "table $name is missing from state $number"
            }
        }
        foreach name [dict keys $table] {
            if {$name ni $names} {
                tidemark::fail "table $name is missing from state 1"
            }
        }
    }
    set result {}
    foreach name $names {
        set matrix [dict get [lindex $tables 0] $name]
        set number 0
        foreach table $tables {
            incr number
            set other [dict get $table $name]
            if {[llength $other] != [llength $matrix]} {
                tidemark::fail "table $name of state $number has [llength $other] rows, not [llength $matrix]"
            }
            set merged {}
            foreach row $matrix otherRow $other {
                if {[llength $otherRow] != [llength $row]} {
                    tidemark::fail "table $name of state $number has a row of [llength $otherRow] values, not [llength $row]"
                }
                set mergedRow {}
                foreach value $row otherValue $otherRow {
                    foreach item [list $value $otherValue] {
                        if {![string is double -strict $item]} {
                            tidemark::fail "table $name holds '$item', which is not a number"
                        }
                    }
                    lappend mergedRow [expr {max($value, $otherValue)}]
                }
                lappend merged $mergedRow
            }
            set matrix $merged
        }
        dict set result $name $matrix
    }
    return $result
}

# AGREEMENT WITH THE KIT
proc tidemark::arcs::agree {ours kitArcs cell} {
    if {[dict exists $ours cell] && [dict get $ours cell] ne $cell} {
        tidemark::fail "arcs of [dict get $ours cell] were given for $cell"
    }
    if {![dict exists $ours arcs]} {
        tidemark::fail "$cell: our arcs dictionary has no 'arcs' entry"
    }
    set left [lmap arc [dict get $ours arcs] {key $cell $arc}]
    set lines {}
    foreach kitArc $kitArcs {
        set wanted [key $cell $kitArc]
        set found -1
        set index 0
        foreach candidate $left {
            if {[same $wanted $candidate]} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            lappend lines "[describe_arc $cell $wanted]: missing from ours"
        } else {
            set left [lreplace $left $found $found]
        }
    }
    foreach arc $left {
        lappend lines "[describe_arc $cell $arc]: not in the kit"
    }
    return $lines
}

# A timing group with no timing_type is combinational in Liberty.
proc tidemark::arcs::key {cell arc} {
    foreach name {pin related_pin} {
        if {![dict exists $arc $name] || [dict get $arc $name] eq ""} {
            tidemark::fail "$cell: an arc has no $name"
        }
    }
    set type combinational
    if {[dict exists $arc timing_type] && [dict get $arc timing_type] ne ""} {
        set type [dict get $arc timing_type]
    }
    set sense {}
    if {[dict exists $arc timing_sense]} {
        set sense [dict get $arc timing_sense]
    }
    set when {}
    if {[dict exists $arc when]} {
        set when [string trim [dict get $arc when]]
    }
    if {$when ne ""} {
        try {
            tidemark::logic::parse $when
        } trap TIDEMARK {message} {
            tidemark::fail "$cell: [dict get $arc related_pin] -> [dict get $arc pin]: $message"
        }
    }
    list [dict get $arc pin] [dict get $arc related_pin] $type $sense $when
}

proc tidemark::arcs::same {first second} {
    if {[lrange $first 0 3] ne [lrange $second 0 3]} {
        return 0
    }
    return [same_when [lindex $first 4] [lindex $second 4]]
}

# Two conditions as Boolean functions, where no condition matches only none
proc tidemark::arcs::same_when {first second} {
    set first [string trim $first]
    set second [string trim $second]
    if {$first eq "" || $second eq ""} {
        return [expr {$first eq $second}]
    }
    return [tidemark::logic::equal $first $second]
}

proc tidemark::arcs::describe_arc {cell key} {
    lassign $key pin related type sense when
    set text "$cell: $related -> $pin $type $sense"
    if {$when ne ""} {
        append text " when $when"
    }
    return $text
}
