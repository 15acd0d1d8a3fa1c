namespace eval tidemark::switch {}

# COMPONENTS
proc tidemark::switch::Root {parents net} {
    while {[dict get $parents $net] ne $net} {
        set net [dict get $parents $net]
    }
    return $net
}

proc tidemark::switch::cccs {netlist} {
    dict with netlist {}
    set rails [list $power $ground]

    # join nets through source and drain
    set parents [dict create]
    dict for {name record} $devices {
        set ends {}
        foreach net [list [dict get $record d] [dict get $record s]] {
            if {$net in $inputs} {
                tidemark::fail "$cell: input $net reaches the source or drain of device $name, which the switch model does not handle"
            }
            if {$net ni $rails} {
                lappend ends $net
                if {![dict exists $parents $net]} {
                    dict set parents $net $net
                }
            }
        }
        if {[llength $ends] == 2} {
            set one [Root $parents [lindex $ends 0]]
            set two [Root $parents [lindex $ends 1]]
            if {$one ne $two} {
                dict set parents $two $one
            }
        }
    }

    # group devices and nets by root
    set groups [dict create]
    dict for {name record} $devices {
        set key ""
        foreach net [list [dict get $record d] [dict get $record s]] {
            if {$net ni $rails} {
                set key [Root $parents $net]
            }
        }
        if {$key eq ""} {
            set key "#$name"
        }
        dict lappend groups $key $name
    }
    set gates [dict create]
    dict for {name record} $devices {
        dict set gates [dict get $record g] 1
    }
    set owner [dict create]
    set components [dict create]
    dict for {key members} $groups {
        set nets {}
        dict for {net -} $parents {
            if {[Root $parents $net] eq $key} {
                lappend nets $net
                dict set owner $net $key
            }
        }
        set drives {}
        foreach net $nets {
            if {$net in $outputs || [dict exists $gates $net]} {
                lappend drives $net
            }
        }
        dict set components $key [dict create devices $members \
            nets [lsort -dictionary $nets] outputs [lsort -dictionary $drives]]
    }

    foreach net $outputs {
        if {![dict exists $owner $net]} {
            tidemark::fail "$cell: output $net is driven by nothing"
        }
    }

    # gate-dependency order
    set needs [dict create]
    dict for {key component} $components {
        set before {}
        foreach name [dict get $component devices] {
            set gate [dict get $devices $name g]
            if {$gate in $rails || $gate in $inputs} continue
            if {![dict exists $owner $gate]} {
                tidemark::fail "$cell: gate net $gate of device $name is driven by nothing"
            }
            lappend before [dict get $owner $gate]
        }
        dict set needs $key [lsort -unique $before]
    }
    set order {}
    set placed [dict create]
    while {[dict size $placed] < [dict size $components]} {
        set progress 0
        dict for {key before} $needs {
            if {[dict exists $placed $key]} continue
            set ready 1
            foreach other $before {
                if {![dict exists $placed $other]} {
                    set ready 0
                }
            }
            if {$ready} {
                dict set placed $key 1
                lappend order [dict get $components $key]
                set progress 1
            }
        }
        if {!$progress} {
            Loop $cell $components $needs $placed
        }
    }
    return $order
}

# Name the components on the loop, leaving out those that only hang behind it
proc tidemark::switch::Loop {cell components needs placed} {
    set left [lmap key [dict keys $components] {
        if {[dict exists $placed $key]} continue
        set key
    }]
    while 1 {
        set kept {}
        foreach key $left {
            foreach other $left {
                if {$key in [dict get $needs $other]} {
                    lappend kept $key
                    break
                }
            }
        }
        if {[llength $kept] == [llength $left]} break
        set left $kept
    }
    set nets {}
    foreach key $left {
        lappend nets {*}[dict get $components $key outputs]
    }
    tidemark::fail "$cell: gates form a loop through nets [join [lsort -dictionary $nets] {, }]"
}

# EXPRESSIONS
proc tidemark::switch::Join {operator terms} {
    set flat {}
    foreach term $terms {
        if {[lindex $term 0] eq $operator} {
            lappend flat {*}[lindex $term 1]
        } else {
            lappend flat $term
        }
    }
    return [list $operator $flat]
}

proc tidemark::switch::Flip {term} {
    lassign $term operator parts
    if {$operator eq "leaf"} {
        return $term
    }
    set flipped [lmap part $parts {Flip $part}]
    if {$operator eq "and"} {
        set flipped [lreverse $flipped]
    }
    return [list $operator $flipped]
}

proc tidemark::switch::Format {term} {
    lassign $term operator parts
    if {$operator eq "leaf"} {
        return $parts
    }
    set texts {}
    foreach part $parts {
        set text [Format $part]
        if {[lindex $part 0] ne "leaf"} {
            set text "($text)"
        }
        lappend texts $text
    }
    if {$operator eq "and"} {
        return [join $texts " & "]
    }
    return [join [lsort -dictionary $texts] " | "]
}

# Edges are {from to term}, with the term read from the first net to the second
proc tidemark::switch::Orient {edge from} {
    lassign $edge one two term
    if {$one eq $from} {
        return $term
    }
    return [Flip $term]
}

proc tidemark::switch::Reduce {cell label from to edges} {
    while 1 {
        set changed 0

        # parallel
        set bundles [dict create]
        foreach edge $edges {
            lassign $edge one two
            dict lappend bundles [lsort [list $one $two]] $edge
        }
        set merged {}
        dict for {pair bundle} $bundles {
            if {[llength $bundle] == 1} {
                lappend merged [lindex $bundle 0]
                continue
            }
            lassign $pair one two
            lappend merged [list $one $two [Join or [lmap edge $bundle {Orient $edge $one}]]]
            set changed 1
        }
        set edges $merged

        set degree [dict create]
        foreach edge $edges {
            dict incr degree [lindex $edge 0]
            dict incr degree [lindex $edge 1]
        }

        # dead ends and series
        dict for {net count} $degree {
            if {$net eq $from || $net eq $to || $count > 2} continue
            set touching {}
            set others {}
            foreach edge $edges {
                if {$net in [lrange $edge 0 1]} {
                    lappend touching $edge
                } else {
                    lappend others $edge
                }
            }
            if {$count == 2} {
                lassign $touching first second
                set near [lindex [lsearch -inline -all -not -exact [lrange $first 0 1] $net] 0]
                set far [lindex [lsearch -inline -all -not -exact [lrange $second 0 1] $net] 0]
                lappend others [list $near $far [Join and [list [Orient $first $near] [Orient $second $net]]]]
            }
            set edges $others
            set changed 1
            break
        }
        if {!$changed} break
    }

    if {[llength $edges] == 0} {
        return 0
    }
    if {[llength $edges] == 1 && [lsort [lrange [lindex $edges 0] 0 1]] eq [lsort [list $from $to]]} {
        return [Format [Orient [lindex $edges 0] $from]]
    }
    set nets {}
    foreach edge $edges {
        lappend nets {*}[lrange $edge 0 1]
    }
    tidemark::fail "$cell: $label is not series-parallel (nets [join [lsort -dictionary -unique $nets] {, }])"
}

proc tidemark::switch::networks {netlist} {
    dict with netlist {}
    set result [dict create]
    foreach component [cccs $netlist] {
        foreach node [dict get $component outputs] {
            set up {}
            set down {}
            foreach name [dict get $component devices] {
                dict with devices $name {
                    if {$d eq $s} continue
                    set edge [list $d $s [list leaf $g]]
                    if {$ground ni [list $d $s]} {
                        lappend up $edge
                    }
                    if {$power ni [list $d $s]} {
                        lappend down $edge
                    }
                }
            }
            dict set result $node [dict create \
                pullup [Reduce $cell "pull-up of $node" $power $node $up] \
                pulldown [Reduce $cell "pull-down of $node" $node $ground $down]]
        }
    }
    return $result
}

# EVALUATION
proc tidemark::switch::Conduction {type gate} {
    switch -- $gate {
        0 { return [expr {$type eq "pmos" ? 1 : 0}] }
        1 { return [expr {$type eq "nmos" ? 1 : 0}] }
    }
    return X
}

# Nets reached from a rail over the given links, never through the other rail
proc tidemark::switch::Reach {links rail other} {
    set reached [dict create $rail 1]
    set queue [list $rail]
    while {[llength $queue]} {
        set queue [lassign $queue net]
        if {$net eq $other || ![dict exists $links $net]} continue
        foreach next [dict get $links $net] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    return $reached
}

proc tidemark::switch::evaluate {netlist assigned} {
    dict with netlist {}
    set values [dict create $power 1 $ground 0]
    dict for {pin value} $assigned {
        if {$pin ni $inputs} {
            tidemark::fail "$cell: $pin is not an input"
        }
    }
    foreach pin $inputs {
        if {![dict exists $assigned $pin] || [dict get $assigned $pin] ni {0 1}} {
            tidemark::fail "$cell: input $pin needs the value 0 or 1"
        }
        dict set values $pin [dict get $assigned $pin]
    }

    foreach component [cccs $netlist] {
        set sure [dict create]
        set maybe [dict create]
        foreach name [dict get $component devices] {
            dict with devices $name {
                set on [Conduction $type [dict get $values $g]]
                if {$on eq "0" || $d eq $s} continue
                foreach {one two} [list $d $s $s $d] {
                    dict lappend maybe $one $two
                    if {$on eq "1"} {
                        dict lappend sure $one $two
                    }
                }
            }
        }
        set upSure [Reach $sure $power $ground]
        set upMaybe [Reach $maybe $power $ground]
        set downSure [Reach $sure $ground $power]
        set downMaybe [Reach $maybe $ground $power]
        foreach net [dict get $component nets] {
            set up [expr {[dict exists $upSure $net] ? 1 : [dict exists $upMaybe $net] ? "X" : 0}]
            set down [expr {[dict exists $downSure $net] ? 1 : [dict exists $downMaybe $net] ? "X" : 0}]
            switch -- $up$down {
                10 { dict set values $net 1 }
                01 { dict set values $net 0 }
                00 { dict set values $net Z }
                default { dict set values $net X }
            }
        }
    }
    return $values
}

proc tidemark::switch::conducting {netlist values node} {
    dict with netlist {}
    set values [dict merge $values [list $power 1 $ground 0]]
    set rails [list $power $ground]
    if {$node in $rails} {
        return {}
    }

    # parallel devices share one link
    set links [dict create]
    dict for {name record} $devices {
        dict with record {
            if {$d eq $s} continue
            if {![dict exists $values $g]} {
                tidemark::fail "$cell: net $g has no value"
            }
            if {[Conduction $type [dict get $values $g]] ne "1"} continue
            dict lappend links $d $s
            dict lappend links $s $d
            dict lappend bundles [lsort [list $d $s]] $name
        }
    }

    # every simple path from the node to a rail
    set found [dict create]
    set stack [list [list $node]]
    while {[llength $stack]} {
        set path [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        set net [lindex $path end]
        if {![dict exists $links $net]} continue
        foreach next [lsort -unique [dict get $links $net]] {
            if {$next in $path} continue
            if {$next in $rails} {
                foreach one [lrange [concat $path [list $next]] 0 end-1] two [lrange [concat $path [list $next]] 1 end] {
                    foreach name [dict get $bundles [lsort [list $one $two]]] {
                        dict set found $name 1
                    }
                }
            } else {
                lappend stack [concat $path [list $next]]
            }
        }
    }
    return [lsort -dictionary [dict keys $found]]
}

proc tidemark::switch::truth {netlist} {
    networks $netlist
    set inputs [dict get $netlist inputs]
    set count [llength $inputs]
    set table [dict create]
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set key {}
        set assigned {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend key [expr {($state >> $bit) & 1}]
        }
        foreach pin $inputs value $key {
            dict set assigned $pin $value
        }
        set values [evaluate $netlist $assigned]
        set row [dict create]
        foreach output [dict get $netlist outputs] {
            dict set row $output [dict get $values $output]
        }
        dict set table $key $row
    }
    return $table
}
