namespace eval tidemark::function {}

# STATE INDEXING
# State k sets the inputs to the bits of k, first input most significant.
proc tidemark::function::state_values {inputs index} {
    set count [llength $inputs]
    set values {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend values [expr {($index >> $bit) & 1}]
    }
    return $values
}

proc tidemark::function::node {netlist net} {
    if {$net eq [dict get $netlist power]} { return vdd }
    if {$net eq [dict get $netlist ground]} { return vss }
    return [string tolower $net]
}

# DECK
proc tidemark::function::deck {netlist corner netlistPath released} {
    set vdd [dict get $corner vdd]
    set inputs [dict get $netlist inputs]
    set outputs [dict get $netlist outputs]

    set sources {}
    foreach pin $inputs {
        lappend sources "VIN_$pin [node $netlist $pin] 0 0"
    }
    foreach pin $outputs {
        set out [node $netlist $pin]
        lappend sources "RTIE_$pin $out mid 10meg"
        lappend sources "RHOLD_$pin $out hold_$out 1e15"
        lappend sources "VHOLD_$pin hold_$out 0 0"
    }

    set ports {}
    foreach port [dict get $netlist ports] {
        lappend ports [node $netlist $port]
    }

    set steps {}
    set count [expr {1 << [llength $inputs]}]
    for {set index 0} {$index < $count} {incr index} {
        foreach pin $inputs value [state_values $inputs $index] {
            lappend steps "alter vin_$pin dc=[expr {$value ? $vdd : 0}]"
        }
        foreach pin $outputs {
            lappend steps "alter rtie_$pin 10meg"
        }
        lappend steps "echo TM start tied state $index" op "echo TM stop" \
            "echo TM begin tied $index" "print all" "echo TM end"
        foreach pin $outputs {
            lappend steps "alter rtie_$pin 1e15"
        }
        lappend steps "echo TM start untied state $index" op "echo TM stop" \
            "echo TM begin untied $index" "print all" "echo TM end"
        if {$index in $released} {
            foreach rail {0 1} {
                foreach pin $outputs {
                    lappend steps "alter rhold_$pin 1k" "alter vhold_$pin dc=[expr {$rail ? $vdd : 0}]"
                }
                lappend steps "echo TM start held$rail state $index" op "echo TM stop" \
                    "echo TM begin held$rail $index" "print all" "echo TM end"
            }
            foreach pin $outputs {
                lappend steps "alter rhold_$pin 1e15"
            }
        }
    }

    return [tidemark::spice::fill [tidemark::spice::template states.sp] [dict create \
        CELL [dict get $netlist cell] CORNER [dict get $corner name] \
        SECTION [dict get $corner section] NETLIST $netlistPath \
        TEMP [dict get $corner temp] VDD $vdd HALF [expr {$vdd / 2.0}] \
        SOURCES [join $sources \n] PORTS [join $ports] STEPS [join $steps \n]]]
}

# OPERATING POINTS
# Returns dict {point index} -> {nets {net volts} idd amps iss amps}, with nets
# under the netlist's own names and the supply currents as drawn from each rail.
proc tidemark::function::points {netlist output} {
    set names {}
    foreach net [concat [dict get $netlist ports] [internal_nets $netlist]] {
        dict set names [node $netlist $net] $net
        dict set names xdut.[string tolower $net] $net
    }
    set points {}
    set current {}
    foreach line [split $output \n] {
        if {[regexp {^TM begin (\S+) (\d+)$} $line -> kind index]} {
            set current [list $kind $index]
            set record {nets {}}
            continue
        }
        if {$current eq {}} continue
        if {$line eq "TM end"} {
            if {![dict exists $record idd] || ![dict exists $record iss]} {
                tidemark::fail "state $index ($kind point) has no supply currents"
            }
            dict set points $current $record
            set current {}
            continue
        }
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            set what "state $index ($kind point): $name"
            if {$name eq "vvdd#branch"} {
                dict set record idd [expr {-[tidemark::spice::number $value $what]}]
            } elseif {$name eq "vvss#branch"} {
                dict set record iss [tidemark::spice::number $value $what]
            } elseif {[regexp {^vin_(.+)#branch$} $name -> input]} {
                dict set record iin $input [expr {-[tidemark::spice::number $value $what]}]
            } elseif {[dict exists $names $name]} {
                dict set record nets [dict get $names $name] [tidemark::spice::number $value $what]
            }
        }
    }
    if {$current ne {}} {
        tidemark::fail "state [lindex $current 1] ([lindex $current 0] point) is cut off"
    }
    return $points
}

proc tidemark::function::internal_nets {netlist} {
    set nets {}
    dict for {name device} [dict get $netlist devices] {
        foreach terminal {d g s} {
            set net [dict get $device $terminal]
            if {$net ni [dict get $netlist ports] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# LOGIC LEVELS
# A tied output within 10% of a rail is driven, within 10% of VDD/2 released.
proc tidemark::function::level {volts vdd} {
    if {$volts >= 0.9 * $vdd} { return 1 }
    if {$volts <= 0.1 * $vdd} { return 0 }
    if {abs($volts - $vdd / 2.0) <= 0.1 * $vdd} { return Z }
    return X
}

# STATES TABLE
# Messages name the run folder dir where one is given, and say so where
# ngspice's output could not be read.
proc tidemark::function::states {netlist corner output {dir {}}} {
    set cell [dict get $netlist cell]
    set where [expr {$dir eq {} ? "$cell: " : "$cell: $dir: "}]
    set unreadable "${where}ngspice's output could not be read: "
    set vdd [dict get $corner vdd]
    set inputs [dict get $netlist inputs]
    try {
        set points [points $netlist $output]
    } trap TIDEMARK {message} {
        tidemark::fail $unreadable$message
    }
    set states {}
    set count [expr {1 << [llength $inputs]}]
    for {set index 0} {$index < $count} {incr index} {
        set values [state_values $inputs $index]
        foreach kind {tied untied} {
            if {![dict exists $points [list $kind $index]]} {
                tidemark::fail "${unreadable}state $index ($inputs = $values) has no $kind operating point"
            }
        }
        set tied [dict get $points [list tied $index]]
        set outputs {}
        foreach pin [dict get $netlist outputs] {
            if {![dict exists $tied nets $pin]} {
                tidemark::fail "${unreadable}state $index ($inputs = $values) has no voltage of $pin at its tied point"
            }
            set volts [dict get $tied nets $pin]
            set value [level $volts $vdd]
            if {$value eq "X"} {
                tidemark::fail "${where}state $index ($inputs = $values): $pin at [format %.4f $volts] V is neither driven nor released"
            }
            dict set outputs $pin $value
        }
        set state [dict create inputs [dict create {*}[join [lmap pin $inputs value $values {list $pin $value}]]] \
            outputs $outputs untied [dict get $points [list untied $index]]]
        if {"Z" in [dict values $outputs]} {
            foreach rail {0 1} {
                if {![dict exists $points [list held$rail $index]]} {
                    tidemark::fail "${unreadable}released state $index ($inputs = $values) has no operating point held at rail $rail"
                }
                dict set state held$rail [dict get $points [list held$rail $index]]
            }
        }
        dict set states $values $state
    }
    return $states
}

# CROSS-CHECK AGAINST SWITCH LEVEL
proc tidemark::function::compare {netlist states truth} {
    set cell [dict get $netlist cell]
    dict for {values state} $states {
        dict for {pin value} [dict get $state outputs] {
            set expected [dict get $truth $values $pin]
            if {$value ne $expected} {
                tidemark::fail "$cell: state [dict get $state inputs]: DC gives $pin = $value, switch level gives $expected"
            }
        }
    }
}

# LIBERTY FUNCTION
proc tidemark::function::liberty {netlist states} {
    set inputs [dict get $netlist inputs]
    set result {}
    foreach pin [dict get $netlist outputs] {
        set driven {}
        set released {}
        dict for {values state} $states {
            set value [dict get $state outputs $pin]
            dict set released $values [expr {$value eq "Z"}]
            if {$value ne "Z"} {
                dict set driven $values $value
            } else {
                dict set driven $values -
            }
        }
        set entry [dict create function [tidemark::logic::sop $driven $inputs]]
        if {1 in [dict values $released]} {
            dict set entry three_state [tidemark::logic::sop $released $inputs]
        }
        dict set result $pin $entry
    }
    return $result
}

# LEAKAGE
# Power delivered by the supply and by every input source, in pW, from the
# untied point, or the mean of the two held points where the output is
# released. The input sources count because gate current is drawn from them.
proc tidemark::function::leakage {state vdd} {
    set points [expr {[dict exists $state held0] ? {held0 held1} : {untied}}]
    set total 0.0
    foreach point $points {
        set record [dict get $state $point]
        set power [expr {$vdd * [dict get $record idd]}]
        dict for {pin value} [dict get $state inputs] {
            if {$value} {
                set power [expr {$power + $vdd * [dict get $record iin [string tolower $pin]]}]
            }
        }
        set total [expr {$total + $power}]
    }
    return [expr {$total / [llength $points] * 1e12}]
}

# STEP
proc tidemark::function::run {netlist cornerName variant netlistPath} {
    set cell [dict get $netlist cell]
    set corner [tidemark::corner $cornerName $variant]
    set truth [tidemark::switch::truth $netlist]
    set released {}
    set index 0
    dict for {values outputs} $truth {
        if {"Z" in [dict values $outputs]} {
            lappend released [expr "0b[join $values {}]"]
        }
    }
    set dir [tidemark::store::run_dir states $corner $cell]
    file delete -force [tidemark::store::path states $cell $cornerName $variant]
    tidemark::spice::prepare $dir [deck $netlist $corner [file normalize $netlistPath] $released]
    try {
        set output [tidemark::spice::run $dir]
    } trap TIDEMARK {message} {
        tidemark::fail "$cell: $message"
    }
    set states [states $netlist $corner $output $dir]
    compare $netlist $states $truth
    set result [dict create cell $cell corner $cornerName vdd [dict get $corner vdd] \
        inputs [dict get $netlist inputs] outputs [dict get $netlist outputs] \
        logic [liberty $netlist $states] states $states]
    tidemark::store::write states $cell $cornerName $variant $result
    return [dict merge $result [dict create cpu [tidemark::spice::cpu $output]]]
}
