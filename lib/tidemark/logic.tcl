namespace eval tidemark::logic {}

# PARSER
# Liberty precedence: inversion first, then XOR, then AND, then OR. Parsed
# expressions are nested lists: {var NAME}, {const 0|1}, {not E}, and
# {and|or|xor E E}.
proc tidemark::logic::parse {text} {
    variable tokens
    variable position
    variable source $text
    set tokens [tokenize $text]
    set position 0
    if {[llength $tokens] == 0} {
        garbled "it is empty"
    }
    set tree [parse_or]
    if {$position < [llength $tokens]} {
        garbled "unexpected '[lindex $tokens $position 1]'"
    }
    return $tree
}

proc tidemark::logic::garbled {reason} {
    variable source
    tidemark::fail "garbled Boolean expression '$source': $reason"
}

proc tidemark::logic::tokenize {text} {
    variable source $text
    set tokens {}
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {[string is space $char]} {
            incr index
            continue
        }
        if {[regexp -start $index {\A[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?} $text name]} {
            lappend tokens [list name $name]
            incr index [string length $name]
            continue
        }
        if {[regexp -start $index {\A[0-9]+} $text number]} {
            if {$number ne "0" && $number ne "1"} {
                garbled "constant '$number' is neither 0 nor 1"
            }
            lappend tokens [list const $number]
            incr index [string length $number]
            continue
        }
        switch -- $char {
            ! - ' - ( - ) - ^ {
                lappend tokens [list $char $char]
            }
            * - & {
                lappend tokens [list and $char]
            }
            + - | {
                lappend tokens [list or $char]
            }
            default {
                garbled "unexpected character '$char'"
            }
        }
        incr index
    }
    return $tokens
}

proc tidemark::logic::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position 0]
}

proc tidemark::logic::parse_or {} {
    variable position
    set tree [parse_and]
    while {[peek] eq "or"} {
        incr position
        set tree [list or $tree [parse_and]]
    }
    return $tree
}

# A space between two operands is an AND, as is any other adjacency.
proc tidemark::logic::parse_and {} {
    variable position
    set tree [parse_xor]
    while 1 {
        set kind [peek]
        if {$kind eq "and"} {
            incr position
        } elseif {$kind ni {name const ( !}} {
            break
        }
        set tree [list and $tree [parse_xor]]
    }
    return $tree
}

proc tidemark::logic::parse_xor {} {
    variable position
    set tree [parse_unary]
    while {[peek] eq "^"} {
        incr position
        set tree [list xor $tree [parse_unary]]
    }
    return $tree
}

proc tidemark::logic::parse_unary {} {
    variable tokens
    variable position
    if {[peek] eq "!"} {
        incr position
        return [list not [parse_unary]]
    }
    set token [lindex $tokens $position]
    switch -- [lindex $token 0] {
        name {
            incr position
            set tree [list var [lindex $token 1]]
        }
        const {
            incr position
            set tree [list const [lindex $token 1]]
        }
        ( {
            incr position
            set tree [parse_or]
            if {[peek] ne ")"} {
                garbled "missing ')'"
            }
            incr position
        }
        {} {
            garbled "an operand is missing at the end"
        }
        default {
            garbled "an operand is missing before '[lindex $token 1]'"
        }
    }
    while {[peek] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

# EVALUATION
proc tidemark::logic::evaluate {tree values} {
    lassign $tree kind first second
    switch -- $kind {
        const { return $first }
        var {
            if {![dict exists $values $first]} {
                tidemark::fail "no value for '$first' in the Boolean expression"
            }
            set value [dict get $values $first]
            if {$value ni {0 1}} {
                tidemark::fail "value '$value' of '$first' is neither 0 nor 1"
            }
            return $value
        }
        not { return [expr {1 - [evaluate $first $values]}] }
        and { return [expr {[evaluate $first $values] & [evaluate $second $values]}] }
        or  { return [expr {[evaluate $first $values] | [evaluate $second $values]}] }
        xor { return [expr {[evaluate $first $values] ^ [evaluate $second $values]}] }
    }
    tidemark::fail "'$tree' is not a parsed Boolean expression"
}

proc tidemark::logic::variables {tree} {
    lassign $tree kind first second
    switch -- $kind {
        const { return {} }
        var { return [list $first] }
        not { return [variables $first] }
        and - or - xor {
            return [lsort -unique [concat [variables $first] [variables $second]]]
        }
    }
    tidemark::fail "'$tree' is not a parsed Boolean expression"
}

# Every assignment of the index bits, first variable most significant
proc tidemark::logic::assignments {count} {
    set rows {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set row {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($index >> $bit) & 1}]
        }
        lappend rows $row
    }
    return $rows
}

proc tidemark::logic::equal {first second} {
    set treeA [parse $first]
    set treeB [parse $second]
    set names [lsort -unique [concat [variables $treeA] [variables $treeB]]]
    foreach row [assignments [llength $names]] {
        set values {}
        foreach name $names value $row {
            dict set values $name $value
        }
        if {[evaluate $treeA $values] != [evaluate $treeB $values]} {
            return 0
        }
    }
    return 1
}

# SUM OF PRODUCTS
# Rows marked - are don't-cares: they help form primes but need no cover.
proc tidemark::logic::sop {truth vars} {
    set count [llength $vars]
    set ones {}
    set cares {}
    foreach row [assignments $count] {
        set key [find_row $truth $row]
        if {$key eq ""} {
            tidemark::fail "truth table over {$vars} has no row {$row}"
        }
        set value [dict get $truth $key]
        set cube [join $row ""]
        switch -- $value {
            1 { lappend ones $cube; lappend cares $cube }
            0 {}
            - { lappend cares $cube }
            default { tidemark::fail "truth table row {$row} holds '$value', not 0, 1 or -" }
        }
    }
    if {[dict size $truth] != (1 << $count)} {
        tidemark::fail "truth table over {$vars} has [dict size $truth] rows, not [expr {1 << $count}]"
    }
    if {[llength $ones] == 0} {
        return 0
    }
    set primes [primes $cares]
    if {[lsearch -exact $primes [string repeat - $count]] >= 0} {
        return 1
    }
    set terms {}
    foreach cube [cover $primes $ones] {
        set literals {}
        foreach name $vars bit [split $cube ""] {
            switch -- $bit {
                1 { lappend literals $name }
                0 { lappend literals !$name }
            }
        }
        lappend terms [join $literals *]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    set text {}
    foreach term $terms {
        if {[string first * $term] >= 0} {
            set term ($term)
        }
        lappend text $term
    }
    return [join $text +]
}

# Row keys may be written with any spacing, so they are matched as lists.
proc tidemark::logic::find_row {truth row} {
    if {[dict exists $truth $row]} {
        return $row
    }
    foreach key [dict keys $truth] {
        if {[llength $key] == [llength $row] && [join $key ""] eq [join $row ""]} {
            return $key
        }
    }
    return ""
}

proc tidemark::logic::primes {cubes} {
    set primes {}
    set current [lsort -unique $cubes]
    while {[llength $current] > 0} {
        set next {}
        set used {}
        foreach first $current {
            foreach second $current {
                if {[string compare $first $second] >= 0} continue
                set merged [merge $first $second]
                if {$merged ne ""} {
                    lappend next $merged
                    dict set used $first 1
                    dict set used $second 1
                }
            }
        }
        foreach cube $current {
            if {![dict exists $used $cube]} {
                lappend primes $cube
            }
        }
        set current [lsort -unique $next]
    }
    return [lsort -unique $primes]
}

proc tidemark::logic::merge {first second} {
    set differ -1
    set length [string length $first]
    for {set index 0} {$index < $length} {incr index} {
        set a [string index $first $index]
        set b [string index $second $index]
        if {$a eq $b} continue
        if {$a eq "-" || $b eq "-" || $differ >= 0} {
            return ""
        }
        set differ $index
    }
    if {$differ < 0} {
        return ""
    }
    return [string replace $first $differ $differ -]
}

proc tidemark::logic::covers {cube minterm} {
    foreach bit [split $cube ""] value [split $minterm ""] {
        if {$bit ne "-" && $bit ne $value} {
            return 0
        }
    }
    return 1
}

# Essential primes first, then the prime that covers most of the rest, the
# one with fewer literals on a tie.
proc tidemark::logic::cover {primes minterms} {
    set chosen {}
    foreach minterm $minterms {
        set covering {}
        foreach prime $primes {
            if {[covers $prime $minterm]} {
                lappend covering $prime
            }
        }
        if {[llength $covering] == 1} {
            lappend chosen [lindex $covering 0]
        }
    }
    set chosen [lsort -unique $chosen]
    set left {}
    foreach minterm $minterms {
        set covered 0
        foreach prime $chosen {
            if {[covers $prime $minterm]} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            lappend left $minterm
        }
    }
    while {[llength $left] > 0} {
        set best ""
        set bestScore {-1 0}
        foreach prime $primes {
            set hits 0
            foreach minterm $left {
                incr hits [covers $prime $minterm]
            }
            set score [list $hits [regexp -all -- - $prime]]
            if {[lindex $score 0] > [lindex $bestScore 0]
                || ([lindex $score 0] == [lindex $bestScore 0] && [lindex $score 1] > [lindex $bestScore 1])} {
                set best $prime
                set bestScore $score
            }
        }
        lappend chosen $best
        set rest {}
        foreach minterm $left {
            if {![covers $best $minterm]} {
                lappend rest $minterm
            }
        }
        set left $rest
    }
    return [lsort -decreasing $chosen]
}

# SIDE STATES
proc tidemark::logic::check_state {values vars} {
    if {[llength $values] != [llength $vars]} {
        tidemark::fail "state {$values} does not give one value for each of {$vars}"
    }
    foreach value $values name $vars {
        if {$value ni {0 1}} {
            tidemark::fail "value '$value' of '$name' is neither 0 nor 1"
        }
    }
}

proc tidemark::logic::minterm_string {values vars} {
    check_state $values $vars
    set literals {}
    foreach value $values name $vars {
        lappend literals [expr {$value ? $name : "!$name"}]
    }
    if {[llength $literals] == 1} {
        return [lindex $literals 0]
    }
    if {[llength $literals] == 0} {
        return ""
    }
    return "([join $literals { * }])"
}

proc tidemark::logic::sdf_cond {values vars} {
    check_state $values $vars
    set terms {}
    foreach value $values name $vars {
        lappend terms "$name == 1'b$value"
    }
    return [join $terms { && }]
}
