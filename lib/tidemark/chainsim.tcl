namespace eval tidemark::chainsim {
    variable start 100e-12   ;# input edge
    variable wait 1e-9       ;# first allowance after the ramp
    variable step 0.5e-12    ;# largest time step
    variable settle 0.01     ;# output within 1% of VDD at the stop time
    variable doublings 3

    variable unread {inout reg tri supply0 supply1 wand wor parameter localparam defparam genvar integer real
        always initial function task generate specify}
    variable reserved {module endmodule input output wire assign}
}

# VERILOG TEXT
# Comments give way to blanks, so that every token keeps its line.
proc tidemark::chainsim::Uncomment {text path} {
    set result {}
    while {[regexp -indices {//|/\*} $text found]} {
        set from [lindex $found 0]
        append result [string range $text 0 $from-1]
        if {[string index $text $from+1] eq "/"} {
            set end [string first \n $text $from]
            if {$end < 0} {
                set end [string length $text]
            }
        } else {
            set close [string first */ $text [expr {$from + 2}]]
            if {$close < 0} {
                set line [expr {[regexp -all \n $result] + 1}]
                tidemark::fail "$path line $line: the comment is never closed"
            }
            set end [expr {$close + 2}]
            append result [regsub -all {[^\n]} [string range $text $from $end-1] " "]
        }
        set text [string range $text $end end]
    }
    return $result$text
}

# Tokens as {text line}. Any character that starts no word, constant or
# punctuation mark becomes a token of its own, which no statement accepts.
proc tidemark::chainsim::Tokens {text path} {
    set tokens {}
    set number 0
    foreach line [split [Uncomment $text $path] \n] {
        incr number
        foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[A-Za-z][0-9A-Za-z_]*|[().,;=]|\S} $line] {
            lappend tokens [list $token $number]
        }
    }
    return $tokens
}

# Statements end at a semicolon, and endmodule stands alone.
proc tidemark::chainsim::Statements {tokens path} {
    set statements {}
    set current {}
    foreach token $tokens {
        lassign $token text line
        if {$text eq "endmodule"} {
            if {[llength $current] > 0} {
                tidemark::fail "$path line [lindex $current 0 1]: the statement before endmodule has no semicolon"
            }
            lappend statements [list $token]
            continue
        }
        lappend current $token
        if {$text eq ";"} {
            lappend statements $current
            set current {}
        }
    }
    if {[llength $current] > 0} {
        tidemark::fail "$path line [lindex $current 0 1]: the file ends inside a statement"
    }
    return $statements
}

# Takes the next token of a statement, which must match the pattern.
proc tidemark::chainsim::Take {statementVar indexVar pattern what path} {
    upvar 1 $statementVar statement $indexVar index
    if {$index >= [llength $statement]} {
        tidemark::fail "$path line [lindex $statement end 1]: expected $what at the end of the statement"
    }
    lassign [lindex $statement $index] text line
    if {![regexp $pattern $text]} {
        tidemark::fail "$path line $line: expected $what, found '$text'"
    }
    incr index
    return $text
}

# A name that is no keyword of the statements read here
proc tidemark::chainsim::TakeName {statementVar indexVar what path} {
    upvar 1 $statementVar statement $indexVar index
    variable reserved
    set text [Take statement index {^[A-Za-z_][A-Za-z0-9_$]*$} $what $path]
    if {$text in $reserved} {
        tidemark::fail "$path line [lindex $statement $index-1 1]: expected $what, found '$text'"
    }
    return $text
}

proc tidemark::chainsim::Peek {statement index} {
    return [lindex $statement $index 0]
}

# STATEMENTS
proc tidemark::chainsim::Header {statement path} {
    set index 1
    set module [TakeName statement index "a module name" $path]
    set ports {}
    set directions {}
    if {[Peek $statement $index] eq "("} {
        incr index
        set direction {}
        while {[Peek $statement $index] ne ")"} {
            if {[llength $ports] > 0} {
                Take statement index {^,$} "',' or ')'" $path
            }
            if {[Peek $statement $index] in {input output}} {
                set direction [Take statement index {.} "a direction" $path]
                if {[Peek $statement $index] eq "wire"} {
                    incr index
                }
            }
            set port [TakeName statement index "a port name" $path]
            lappend ports [list $port [lindex $statement $index-1 1]]
            if {$direction ne {}} {
                lappend directions $port $direction
            }
        }
        incr index
    }
    Take statement index {^;$} "';'" $path
    if {[llength $directions] > 0 && [llength $directions] != 2 * [llength $ports]} {
        tidemark::fail "$path line [lindex $statement 0 1]: the port list mixes declared and bare ports"
    }
    return [list $module $ports $directions]
}

# Names after input, output or wire, with an optional wire after a direction
proc tidemark::chainsim::Declaration {statement path} {
    set index 1
    if {[lindex $statement 0 0] ne "wire" && [Peek $statement $index] eq "wire"} {
        incr index
    }
    set names {}
    while 1 {
        lappend names [list [TakeName statement index "a net name" $path] [lindex $statement $index-1 1]]
        if {[Take statement index {^[,;]$} "',' or ';'" $path] eq ";"} {
            break
        }
    }
    if {$index != [llength $statement]} {
        tidemark::fail "$path line [lindex $statement $index 1]: unexpected '[Peek $statement $index]'"
    }
    return $names
}

proc tidemark::chainsim::Assign {statement path} {
    set index 1
    set left [TakeName statement index "a net name" $path]
    Take statement index {^=$} "'='" $path
    set right [TakeName statement index "a net name" $path]
    Take statement index {^;$} "';'" $path
    return [list $left $right]
}

# An instance connects every pin by name to a net or to 1'b0 or 1'b1.
proc tidemark::chainsim::Instance {statement path} {
    set index 0
    set cell [TakeName statement index "a cell name" $path]
    set name [TakeName statement index "an instance name" $path]
    Take statement index {^\($} "'('" $path
    set pins {}
    while {[Peek $statement $index] ne ")"} {
        if {[dict size $pins] > 0} {
            Take statement index {^,$} "',' or ')'" $path
        }
        Take statement index {^\.$} "'.' before a pin name (pins are connected by name)" $path
        set pin [TakeName statement index "a pin name" $path]
        set line [lindex $statement $index-1 1]
        Take statement index {^\($} "'(' after pin $pin" $path
        set value [Take statement index {^([A-Za-z_][A-Za-z0-9_$]*|[0-9]+'.*)$} "a net or 1'b0 or 1'b1 on pin $pin" $path]
        if {[regexp {^[0-9]} $value]} {
            if {![regexp {^1'[bB]([01])$} $value -> level]} {
                tidemark::fail "$path line $line: pin $pin of $name is tied to $value, not to 1'b0 or 1'b1"
            }
            set connection [list level $level]
        } else {
            set connection [list net $value]
        }
        Take statement index {^\)$} "')' after pin $pin" $path
        if {[dict exists $pins $pin]} {
            tidemark::fail "$path line $line: pin $pin of $name is connected twice"
        }
        dict set pins $pin $connection
    }
    incr index
    Take statement index {^;$} "';'" $path
    return [list $cell $name $pins]
}

# MODULE
# Returns {module NAME ports {NAME DIRECTION} nets {NAME LINE} joins {{A B
# LINE}} instances {NAME {cell CELL pins PINS line LINE}}}.
proc tidemark::chainsim::parse {path} {
    variable unread
    set statements [Statements [Tokens [tidemark::read_file $path] $path] $path]
    if {[llength $statements] == 0 || [lindex $statements 0 0 0] ne "module"} {
        set line [expr {[llength $statements] ? [lindex $statements 0 0 1] : 1}]
        tidemark::fail "$path line $line: the file does not begin with a module"
    }
    lassign [Header [lindex $statements 0] $path] module header directions
    set ports {}
    set nets {}
    foreach entry $header {
        lassign $entry name line
        if {[dict exists $nets $name]} {
            tidemark::fail "$path line $line: port $name is listed twice"
        }
        dict set nets $name $line
    }
    foreach {name direction} $directions {
        dict set ports $name $direction
    }
    set joins {}
    set instances {}
    set ended 0
    foreach statement [lrange $statements 1 end] {
        lassign [lindex $statement 0] first line
        if {$ended} {
            tidemark::fail "$path line $line: text after endmodule"
        }
        if {$first in $unread} {
            tidemark::fail "$path line $line: '$first' has no place in a chain file"
        }
        switch -- $first {
            endmodule {
                set ended 1
            }
            module {
                tidemark::fail "$path line $line: a second module"
            }
            input - output {
                foreach entry [Declaration $statement $path] {
                    lassign $entry name at
                    if {![dict exists $nets $name] || [dict exists $ports $name]} {
                        tidemark::fail "$path line $at: $name is not a bare port of the module header"
                    }
                    dict set ports $name $first
                }
            }
            wire {
                foreach entry [Declaration $statement $path] {
                    lassign $entry name at
                    if {[dict exists $nets $name] && ![dict exists $ports $name]} {
                        tidemark::fail "$path line $at: net $name is declared twice"
                    }
                    dict set nets $name $at
                }
            }
            assign {
                lappend joins [concat [Assign $statement $path] $line]
            }
            default {
                lassign [Instance $statement $path] cell name pins
                if {[dict exists $instances $name]} {
                    tidemark::fail "$path line $line: instance $name is named twice"
                }
                dict set instances $name [dict create cell $cell pins $pins line $line]
            }
        }
    }
    if {!$ended} {
        tidemark::fail "$path: module $module has no endmodule"
    }
    foreach entry $header {
        lassign $entry name line
        if {![dict exists $ports $name]} {
            tidemark::fail "$path line $line: port $name has no direction"
        }
    }

    # every net a statement names is declared
    foreach join $joins {
        lassign $join left right line
        foreach name [list $left $right] {
            if {![dict exists $nets $name]} {
                tidemark::fail "$path line $line: net $name is not declared"
            }
        }
    }
    dict for {name instance} $instances {
        dict for {pin connection} [dict get $instance pins] {
            if {[lindex $connection 0] eq "net" && ![dict exists $nets [lindex $connection 1]]} {
                tidemark::fail "$path line [dict get $instance line]: net [lindex $connection 1] on pin $pin of $name\
                    is not declared"
            }
        }
    }
    return [dict create module $module ports $ports nets $nets joins $joins instances $instances]
}

# NETS
# Assigns join nets. Each group is named by its port, if it holds one, or
# else by its first declared net.
proc tidemark::chainsim::Groups {design path} {
    set nets [dict get $design nets]
    set ports [dict get $design ports]
    set group {}
    foreach name [dict keys $nets] {
        dict set group $name $name
    }
    foreach join [dict get $design joins] {
        lassign $join left right
        set from [dict get $group $left]
        set to [dict get $group $right]
        if {$from eq $to} continue
        dict for {name owner} $group {
            if {$owner eq $from} {
                dict set group $name $to
            }
        }
    }
    set names {}
    dict for {name owner} $group {
        if {[dict exists $ports $name]} {
            if {[dict exists $names $owner] && [dict exists $ports [dict get $names $owner]]} {
                tidemark::fail "$path: ports [dict get $names $owner] and $name are joined"
            }
            dict set names $owner $name
        } elseif {![dict exists $names $owner]} {
            dict set names $owner $name
        }
    }
    return [dict map {name owner} $group {dict get $names $owner}]
}

# CELLS
# Pin directions and the supply names come from the kit's netlist of each
# cell, read once a call.
proc tidemark::chainsim::Cell {cacheVar cell} {
    upvar 1 $cacheVar cache
    if {![dict exists $cache $cell]} {
        dict set cache $cell [tidemark::cdl::load $cell]
    }
    return [dict get $cache $cell]
}

# STAGES
# Returns the stages from in to out, each {instance NAME cell CELL from PIN
# to PIN sides {PIN LEVEL ...} input NET output NET sense SENSE}, following
# the nets.
proc tidemark::chainsim::stages {path} {
    set design [parse $path]
    set ports [dict get $design ports]
    dict for {name direction} $ports {
        if {$name ni {in out}} {
            tidemark::fail "$path: port $name is neither in nor out"
        }
    }
    foreach {name direction} {in input out output} {
        if {![dict exists $ports $name] || [dict get $ports $name] ne $direction} {
            tidemark::fail "$path: the module has no $direction port $name"
        }
    }
    set groups [Groups $design $path]

    # drivers and loads of each net
    set cells {}
    set drivers [dict create [dict get $groups in] {{port in}}]
    set loads {}
    dict for {name instance} [dict get $design instances] {
        set cell [dict get $instance cell]
        set line [dict get $instance line]
        try {
            set netlist [Cell cells $cell]
        } trap TIDEMARK {message} {
            tidemark::fail "$path line $line: instance $name: $message"
        }
        if {[llength [dict get $netlist outputs]] != 1} {
            tidemark::fail "$path line $line: $cell has [llength [dict get $netlist outputs]] outputs, and a stage has one"
        }
        set pins [dict get $instance pins]
        dict for {pin connection} $pins {
            if {$pin ni [concat [dict get $netlist inputs] [dict get $netlist outputs]]} {
                tidemark::fail "$path line $line: $pin is not an input or output of $cell"
            }
        }
        foreach pin [concat [dict get $netlist inputs] [dict get $netlist outputs]] {
            if {![dict exists $pins $pin]} {
                tidemark::fail "$path line $line: pin $pin of $name is not connected"
            }
            lassign [dict get $pins $pin] kind value
            if {$pin in [dict get $netlist outputs]} {
                if {$kind ne "net"} {
                    tidemark::fail "$path line $line: output $pin of $name is tied to a level"
                }
                dict lappend drivers [dict get $groups $value] [list $name $pin]
            } elseif {$kind eq "net"} {
                dict lappend loads [dict get $groups $value] [list $name $pin]
            }
        }
    }
    dict for {net list} $drivers {
        if {[llength $list] > 1} {
            set times [expr {[llength $list] == 2 ? "twice" : "[llength $list] times"}]
            tidemark::fail "$path: net $net is driven $times, by [join [lmap driver $list {join $driver { }}] { and }]"
        }
    }

    # the path
    set result {}
    set visited {}
    set net [dict get $groups in]
    set last [dict get $groups out]
    while {$net ne $last} {
        set here [expr {[dict exists $loads $net] ? [dict get $loads $net] : {}}]
        if {[llength $here] == 0} {
            tidemark::fail "$path: the path stops at net $net, which drives no input, before it reaches out"
        }
        if {[llength $here] > 1} {
            tidemark::fail "$path: net $net drives [join [lmap load $here {join $load { }}] { and }], and a chain\
                has one path"
        }
        lassign [lindex $here 0] name from
        if {$name in $visited} {
            tidemark::fail "$path: the path comes back to $name at net $net"
        }
        lappend visited $name
        set instance [dict get $design instances $name]
        set cell [dict get $instance cell]
        set netlist [Cell cells $cell]
        set to [lindex [dict get $netlist outputs] 0]
        set sides {}
        foreach pin [dict get $netlist inputs] {
            if {$pin eq $from} continue
            lassign [dict get $instance pins $pin] kind value
            if {$kind ne "level"} {
                tidemark::fail "$path line [dict get $instance line]: side input $pin of $name is on net $value,\
                    not tied to a level"
            }
            dict set sides $pin $value
        }
        set output [dict get $groups [lindex [dict get $instance pins $to] 1]]
        lappend result [dict create instance $name cell $cell from $from to $to sides $sides \
            input $net output $output sense [Sense $netlist $from $to $sides "$path line [dict get $instance line]: $name"]]
        set net $output
    }
    if {[dict exists $loads $last]} {
        tidemark::fail "$path: out also drives [join [lmap load [dict get $loads $last] {join $load { }}] { and }]"
    }
    dict for {name instance} [dict get $design instances] {
        if {$name ni $visited} {
            tidemark::fail "$path line [dict get $instance line]: instance $name is not on the path from in to out"
        }
    }
    if {[llength $result] == 0} {
        tidemark::fail "$path: in reaches out through no stage"
    }
    return $result
}

# The sense of a stage from the switch-level value of its output at both
# levels of its path input. A stage that does not pass the edge fails.
proc tidemark::chainsim::Sense {netlist from to sides what} {
    set values {}
    foreach level {0 1} {
        lappend values [dict get [tidemark::switch::evaluate $netlist [dict merge $sides [list $from $level]]] $to]
    }
    switch -- $values {
        {0 1} { return positive }
        {1 0} { return negative }
    }
    tidemark::fail "$what does not pass an edge from $from to $to with [join [lmap {pin level} $sides {
        string cat $pin " = " $level}] {, }]: $to is [lindex $values 0] for $from = 0 and [lindex $values 1] for $from = 1"
}

# SUBCIRCUIT PORTS
# The port order of a cell as the included file gives it on its .subckt line.
proc tidemark::chainsim::subckt_ports {path cell} {
    set text [regsub -all {\n[ \t]*\+} [tidemark::read_file $path] " "]
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest] && [string equal -nocase $name $cell]} {
            lappend found [regexp -all -inline {\S+} $rest]
        }
    }
    if {[llength $found] != 1} {
        tidemark::fail "$path has [llength $found] .subckt lines of $cell, not one"
    }
    set ports [lindex $found 0]
    foreach port $ports {
        if {![tidemark::plain_name $port]} {
            tidemark::fail "$path: .subckt $cell: '$port' is not a port name"
        }
    }
    return $ports
}

# DECK
# CHAIN is the list of stages, NETLISTS maps each cell to the file to
# include, LEVELS comes from tidemark::tables::levels, SLEW is in seconds as
# the library measures it and LOAD in farads. EDGE is the edge at in.
proc tidemark::chainsim::deck {chain corner netlists levels slew load edge {allowance {}}} {
    variable start
    variable wait
    variable step
    variable settle
    if {$allowance eq {}} {
        set allowance $wait
    }
    if {$edge ni {rise fall}} {
        tidemark::fail "input edge '$edge' is not rise or fall"
    }
    set vdd [dict get $corner vdd]

    # SPICE nodes are case-blind and the supplies are vdd and vss
    set nodes {}
    foreach stage $chain {
        foreach net [list [dict get $stage input] [dict get $stage output]] {
            set node [string tolower $net]
            if {$node in {vdd vss 0 gnd}} {
                tidemark::fail "net $net would be the deck's node $node"
            }
            if {[dict exists $nodes $node] && [dict get $nodes $node] ne $net} {
                tidemark::fail "nets [dict get $nodes $node] and $net differ only in case"
            }
            dict set nodes $node $net
        }
    }

    # netlists and instances
    set cells {}
    set includes {}
    set instances {}
    set measures {}
    set echoes {}
    set netEdge $edge
    set level [expr {$edge eq "rise" ? 0 : 1}]
    set nodesets {}
    set count 0
    foreach stage $chain {
        set cell [dict get $stage cell]
        if {![dict exists $netlists $cell]} {
            tidemark::fail "no netlist is given for $cell"
        }
        set file [file normalize [dict get $netlists $cell]]
        set netlist [Cell cells $cell]
        set ports [subckt_ports $file $cell]
        if {[lsort $ports] ne [lsort [dict get $netlist ports]]} {
            tidemark::fail "$file: the ports of $cell are $ports, not those of the kit's [dict get $netlist ports]"
        }
        if {$file ni $includes} {
            lappend includes $file
        }
        set connected {}
        foreach port $ports {
            if {$port eq [dict get $stage from]} {
                lappend connected [dict get $stage input]
            } elseif {$port eq [dict get $stage to]} {
                lappend connected [dict get $stage output]
            } elseif {[dict exists $stage sides $port]} {
                lappend connected [expr {[dict get $stage sides $port] ? "vdd" : "vss"}]
            } elseif {$port eq [dict get $netlist power]} {
                lappend connected vdd
            } elseif {$port eq [dict get $netlist ground]} {
                lappend connected vss
            } else {
                tidemark::fail "port $port of $cell has no connection in [dict get $stage instance]"
            }
        }
        lappend instances "X[dict get $stage instance] [join $connected] $cell"

        set outEdge [expr {[dict get $stage sense] eq "positive" ? $netEdge : ($netEdge eq "rise" ? "fall" : "rise")}]
        if {[dict get $stage sense] eq "negative"} {
            set level [expr {1 - $level}]
        }
        lappend nodesets "v([dict get $stage output])=[expr {$level * $vdd}]"
        incr count
        lappend measures "meas tran tm_stage_$count trig v([dict get $stage input]) val=[dict get $levels input_$netEdge]\
            $netEdge=1 targ v([dict get $stage output]) val=[dict get $levels output_$outEdge] $outEdge=1"
        lappend echoes "echo TM stage [dict get $stage instance] \$&tm_stage_$count"
        set netEdge $outEdge
    }
    set first [dict get [lindex $chain 0] input]
    set last [dict get [lindex $chain end] output]
    set final [expr {$netEdge eq "rise" ? $vdd : 0.0}]
    set ramp [tidemark::tables::ramp $levels $slew $edge]
    set stop [expr {$start + $ramp + $allowance}]

    set control [list "echo TM start chain $edge" \
        {*}[tidemark::spice::transient $step $stop [expr {2.0 * $stop}]] \
        "meas tran ending find v($last) at=[expr {$stop - $step}]" \
        "if abs(ending - $final) < [expr {$settle * $vdd}]" \
        "meas tran tm_path trig v($first) val=[dict get $levels input_$edge] $edge=1\
            targ v($last) val=[dict get $levels output_$netEdge] $netEdge=1" \
        {*}$measures "echo TM path \$&tm_path" {*}$echoes \
        else "echo TM unsettled $allowance" end "echo TM stop"]

    set from [expr {$edge eq "rise" ? 0.0 : $vdd}]
    return [tidemark::spice::fill [tidemark::spice::template chain.sp] [dict create \
        COUNT [llength $chain] EDGE $edge CORNER [dict get $corner name] \
        SECTION [dict get $corner section] INCLUDES [join [lmap file $includes {string cat ".include " $file}] \n] \
        TEMP [dict get $corner temp] VDD $vdd STAGES [join $instances \n] \
        INPUT $first OUTPUT $last FROM $from TO [expr {$vdd - $from}] START $start END [expr {$start + $ramp}] \
        LOAD $load NODESETS [join $nodesets] CONTROL [join $control \n]]]
}

# RESULTS
# Returns {path S stages {NAME S ...}} in seconds, or {unsettled WAIT}.
# Every stage of the chain must come back once, and no other line.
proc tidemark::chainsim::results {output dir chain} {
    set names [lmap stage $chain {dict get $stage instance}]
    set path {}
    set stages {}
    set unsettled {}
    foreach record [tidemark::spice::records $output] {
        set line "'TM [join $record]'"
        switch -- [lindex $record 0] {
            cpu - start - stop {
                continue
            }
            path {
                if {[llength $record] != 2} {
                    tidemark::fail "$dir: garbled result line $line"
                }
                if {$path ne {}} {
                    tidemark::fail "$dir: the path delay came back twice"
                }
                set path [tidemark::spice::number [lindex $record 1] "$dir: path delay"]
            }
            stage {
                if {[llength $record] != 3} {
                    tidemark::fail "$dir: garbled result line $line"
                }
                set name [lindex $record 1]
                if {$name ni $names} {
                    tidemark::fail "$dir: stage $name came back but is not in the chain"
                }
                if {[dict exists $stages $name]} {
                    tidemark::fail "$dir: stage $name came back twice"
                }
                dict set stages $name [tidemark::spice::number [lindex $record 2] "$dir: delay of $name"]
            }
            unsettled {
                if {[llength $record] != 2 || $unsettled ne {}} {
                    tidemark::fail "$dir: garbled result line $line"
                }
                set unsettled [tidemark::spice::number [lindex $record 1] "$dir: allowance"]
            }
            default {
                tidemark::fail "$dir: unparsed result line $line"
            }
        }
    }
    if {$unsettled ne {}} {
        if {$path ne {} || [dict size $stages] > 0} {
            tidemark::fail "$dir: delays came back from an unsettled run"
        }
        return [dict create unsettled $unsettled]
    }
    if {$path eq {}} {
        tidemark::fail "$dir: the path delay did not come back"
    }
    foreach name $names {
        if {![dict exists $stages $name]} {
            tidemark::fail "$dir: the delay of stage $name did not come back"
        }
    }
    return [dict create path $path stages $stages]
}

# RUN
# One input edge. A run whose output is still off its rail at the stop time
# is run again with twice the allowance after the ramp, at most doublings
# times. Returns {path PS stages {{instance NAME delay PS} ...} cpu S}.
proc tidemark::chainsim::run {dir chain corner netlists levels slew load edge} {
    variable wait
    variable doublings
    variable settle
    file delete -force $dir
    set allowance $wait
    set cpu 0.0
    for {set round 0} {1} {incr round} {
        set folder [file join $dir round$round]
        tidemark::spice::prepare $folder [deck $chain $corner $netlists $levels $slew $load $edge $allowance]
        set output [tidemark::spice::run $folder]
        set cpu [expr {$cpu + [tidemark::spice::cpu $output $folder]}]
        set outcome [results $output $folder $chain]
        if {![dict exists $outcome unsettled]} break
        if {$round >= $doublings} {
            tidemark::fail [format "%s: the output is still more than %g%% of VDD off its rail at the stop time after\
                %d doublings of the time after the ramp (%g s)" $folder [expr {100.0 * $settle}] $doublings $allowance]
        }
        set allowance [expr {2.0 * $allowance}]
    }
    return [dict create path [expr {[dict get $outcome path] * 1e12}] \
        stages [lmap stage $chain {
            set name [dict get $stage instance]
            dict create instance $name delay [expr {[dict get $outcome stages $name] * 1e12}]
        }] cpu $cpu]
}
