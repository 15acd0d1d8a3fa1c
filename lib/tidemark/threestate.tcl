namespace eval tidemark::threestate {}

# THREE-STATE TABLES
# A disable delay must be positive. Where it falls as the slew grows, the
# circuit does so (ebufn_2 with A = 1 at fast TE_B, where P2 turns off along
# the ramp), so each fall is returned for the step to print and is never
# smoothed over.
proc tidemark::threestate::disable_check {tables slews} {
    set drops {}
    dict for {name rows} $tables {
        set previous {}
        foreach row $rows slew $slews {
            set value [lindex $row 0]
            if {!($value > 0.0)} {
                tidemark::fail "$name holds $value ns at slew $slew ns, which is not a positive delay"
            }
            if {$previous ne {} && $value < [lindex $previous 0]} {
                lappend drops "$name falls from [lindex $previous 0] to $value ns between slews [lindex $previous 1] and $slew ns"
            }
            set previous [list $value $slew]
        }
    }
    return $drops
}

# The rise tables of a three-state arc come from the state whose output
# rises and the fall tables from the one whose output falls.
proc tidemark::threestate::three_state_tables {tables what} {
    set result {}
    foreach state $tables {
        dict for {name matrix} $state {
            if {[dict exists $result $name]} {
                tidemark::fail "$what: two states give $name"
            }
            dict set result $name $matrix
        }
    }
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        if {![dict exists $result $name]} {
            tidemark::fail "$what: no state gives $name"
        }
    }
    return $result
}

# RELEASED OUTPUT CAPACITANCE
# Another driver ramps the released output rail to rail at the fastest slew,
# once per edge and each from a DC point. The charge counts until the current
# has fallen below 1% of its peak for the last time, which takes in the
# internal nodes that follow the pin through a conducting device and leaves
# out their subthreshold creep (net2 of sg13g2_ebufn_2 with A = 1 moves for
# tens of nanoseconds). The current at the stop time must already be below
# that level, or the state fails.
namespace eval tidemark::threestate {
    variable pin_window 2e-9
}

proc tidemark::threestate::released_states {states pin} {
    set result {}
    dict for {values state} [dict get $states states] {
        if {[dict get $state outputs $pin] eq "Z"} {
            lappend result [dict create {*}[concat {*}[lmap input [dict get $states inputs] value $values {
                list $input $value
            }]]]
        }
    }
    return $result
}

proc tidemark::threestate::pin_deck {netlist corner netlistPath pin side levels slew} {
    namespace upvar ::tidemark::tables start start settle settle
    variable pin_window
    set vdd [dict get $corner vdd]
    lassign [tidemark::tables::connections $netlist $pin {} $side $vdd "released state"] nodes sides
    set lines {}
    foreach edge {rise fall} {
        set ramp [tidemark::tables::ramp $levels $slew $edge]
        set stop [expr {$start + $ramp + $pin_window}]
        set step [expr {min($ramp / 20.0, 1e-12)}]
        set from [expr {$edge eq "rise" ? 0.0 : $vdd}]
        lappend lines "echo TM start pin $edge" \
            "alterparam from = $from" "alterparam to = [expr {$vdd - $from}]" reset \
            {*}[tidemark::spice::transient $step $stop [expr {2.0 * $stop}]] \
            "let tm_current = abs(i(vpin))" \
            "meas tran tm_peak max tm_current" \
            "let tm_floor = $settle * tm_peak" \
            "meas tran ending find tm_current at=[expr {$stop - $step}]" \
            "if ending < tm_floor" \
            "meas tran tm_end when tm_current=\$&tm_floor fall=last" \
            "meas tran charge integ i(vpin) from=0 to=\$&tm_end" \
            "echo TM pin $edge ok \$&charge" \
            else "echo TM pin $edge unsettled" end "echo TM stop"
    }
    return [tidemark::spice::fill [tidemark::spice::template pin.sp] [dict create \
        CELL [dict get $netlist cell] PIN $pin \
        SIDE [join [lmap {k v} $side {string cat $k = $v}]] \
        CORNER [dict get $corner name] SECTION [dict get $corner section] NETLIST $netlistPath \
        TEMP [dict get $corner temp] VDD $vdd SIDES [join $sides \n] \
        START $start END [expr {$start + [tidemark::tables::ramp $levels $slew rise]}] \
        PORTS [join $nodes] EDGES [join $lines \n]]]
}

# Charges per edge, in C, from one released state's output.
proc tidemark::threestate::pin_results {output dir} {
    set result {}
    foreach record [tidemark::spice::records $output] {
        if {[lindex $record 0] ne "pin"} continue
        lassign $record - edge status value
        if {$edge ni {rise fall}} {
            tidemark::fail "$dir: unparsed edge '$edge'"
        }
        if {[dict exists $result $edge]} {
            tidemark::fail "$dir: the $edge edge came back twice"
        }
        if {$status eq "unsettled"} {
            tidemark::fail "$dir: the current into the released output is still above [expr {100.0 * $::tidemark::tables::settle}]%\
                of its peak at the stop time of the $edge edge"
        }
        if {$status ne "ok"} {
            tidemark::fail "$dir: $edge edge: unparsed status '$status'"
        }
        dict set result $edge [tidemark::spice::number $value "$dir: $edge charge"]
    }
    foreach edge {rise fall} {
        if {![dict exists $result $edge]} {
            tidemark::fail "$dir: the $edge edge did not come back"
        }
    }
    return $result
}

# Rise and fall capacitance in pF of every three-state output of a job, the
# largest over the released states, or nothing for a cell without one.
proc tidemark::threestate::output_capacitance {job states corner header} {
    set netlist [dict get $job netlist]
    set cell [dict get $netlist cell]
    set vdd [dict get $corner vdd]
    set levels [tidemark::tables::levels $header $vdd]
    set slew [expr {[lindex [dict get $job grid index_1] 0] * 1e-9}]
    set dirs {}
    foreach pin [dict get $netlist outputs] {
        if {![dict exists $states logic $pin three_state]} continue
        set released [released_states $states $pin]
        if {[llength $released] == 0} {
            tidemark::fail "$cell: $pin has a three_state condition but no released state"
        }
        foreach side $released {
            set name ${pin}[join [lmap {k v} $side {string cat _ $k $v}] ""]
            set dir [tidemark::store::run_dir tables $corner $cell pin_$name]
            tidemark::spice::prepare $dir [pin_deck $netlist $corner [dict get $job path] $pin $side $levels $slew]
            dict set dirs $dir $pin
        }
    }
    if {[dict size $dirs] == 0} {
        return {}
    }
    set outcomes [tidemark::pool::run [dict keys $dirs]]
    set measured {}
    set cpu 0.0
    dict for {dir pin} $dirs {
        lassign [dict get $outcomes $dir] code output
        tidemark::spice::check $dir $output $code
        set cpu [expr {$cpu + [tidemark::spice::cpu $output $dir]}]
        set values {}
        dict for {edge charge} [pin_results $output $dir] {
            dict set values $edge [expr {abs($charge) / $vdd * 1e12}]
        }
        dict lappend measured $pin $values
    }
    set result {}
    dict for {pin values} $measured {
        dict set result $pin [largest_capacitance $values "$cell $pin"]
    }
    return [dict create pins $result transients [expr {2 * [dict size $dirs]}] cpu $cpu]
}

# Largest rise and fall capacitance over the released states, each given
# as {rise VALUE fall VALUE} in pF
proc tidemark::threestate::largest_capacitance {values what} {
    if {[llength $values] == 0} {
        tidemark::fail "$what: no released state to take a capacitance from"
    }
    set result {}
    foreach state $values {
        foreach edge {rise fall} {
            if {![dict exists $state $edge]} {
                tidemark::fail "$what: a released state has no $edge capacitance"
            }
            set value [tidemark::spice::number [dict get $state $edge] "$what $edge capacitance"]
            if {![dict exists $result ${edge}_capacitance] || $value > [dict get $result ${edge}_capacitance]} {
                dict set result ${edge}_capacitance $value
            }
        }
    }
    return $result
}
