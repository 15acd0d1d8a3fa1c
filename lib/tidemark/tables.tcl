namespace eval tidemark::tables {
    variable start 100e-12   ;# first input edge
    variable settle 0.01     ;# settled within 1% of VDD before each edge
    variable doublings 3
    variable guess 1e-9      ;# settling allowed at the first point of a session
    variable finest 0.2e-12  ;# bounds on the largest time step
    variable coarsest 50e-12
}

# THRESHOLDS
# Volts and ramp lengths from the kit header's percentages.
proc tidemark::tables::levels {header vdd} {
    set result {}
    foreach edge {rise fall} {
        dict set result input_$edge [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}]
        dict set result output_$edge [expr {$vdd * [dict get $header output_threshold_pct_$edge] / 100.0}]
        dict set result lower_$edge [expr {$vdd * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        dict set result upper_$edge [expr {$vdd * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
        dict set result span_$edge [expr {([dict get $header slew_upper_threshold_pct_$edge]
            - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
    }
    dict set result derate [dict get $header slew_derate_from_library]
    return $result
}

# A straight rail-to-rail ramp whose threshold-to-threshold time, times the
# derate, is the index_1 slew.
proc tidemark::tables::ramp {levels slew edge} {
    return [expr {$slew / ([dict get $levels derate] * [dict get $levels span_$edge])}]
}

proc tidemark::tables::edge {sense inputEdge} {
    if {$sense eq "positive_unate"} {
        return $inputEdge
    }
    return [expr {$inputEdge eq "rise" ? "fall" : "rise"}]
}

# POINT CONTROL BLOCKS
# Each point runs two transients, one per input edge, and each starts from
# the DC operating point of its initial input level, so floating stack nodes
# carry no charge left over from an earlier edge. An arc state's grid runs in
# several sessions (see SESSIONS OF AN ARC STATE). The time after the edge
# and the largest time step of a point follow the settling time and output
# slew measured at the point run before it in its session (the lighter load
# in the first session, scaled by the load ratio, and the faster slew in a
# column session), so quiet stretches cost few steps while every output edge
# gets at least fifteen. A column session starts from the settling time and
# slew of its load at the fastest slew, handed to it as numbers. Every point
# is thus sized from the same neighbour as in a single session over the whole
# grid. The output must sit within 1% of its rail at the stop time, and only
# then are the measures run, so an unsettled edge never prints an ngspice
# error and is rerun with the time after the edge doubled. Each point is
# wrapped in 'TM start' and 'TM stop' lines, which place any ngspice warning
# at its point.
#
# Each point sets the ramp and the load with 'alter' on VIN and CLOAD. An
# 'alterparam' takes effect only on a 'reset', which reloads the whole
# circuit, and without one the transient runs the old values.
proc tidemark::tables::session {slews loads levels state vdd part {handed {}} {fixed {}} {before {}}} {
    variable start
    variable settle
    variable guess
    variable finest
    variable coarsest
    set tolerance [expr {$settle * $vdd}]

    # An edge without a settled reference starts from the first point's
    # allowance and the finest step.
    set lines {}
    foreach inputEdge [input_edges $state] {
        if {[dict exists $handed $inputEdge]} {
            lassign [dict get $handed $inputEdge] settling slew
        } else {
            set settling $guess
            set slew [expr {15.0 * $finest}]
        }
        lappend lines "set tm_settle_$inputEdge = $settling" "set tm_slew_$inputEdge = $slew"
    }
    set type [dict get $state type]
    dict for {id wait} [points $slews $loads $fixed $state $part] {
        lassign $id i j inputEdge
        set slew [lindex $slews $i]
        set load [lindex $loads $j]
        set ramp [ramp $levels $slew $inputEdge]
        set resolution [expr {max($finest, min($coarsest, $ramp / 20.0))}]
        set outputEdge [output_edge $state $inputEdge]
        set final [expr {$outputEdge eq "rise" ? $vdd : 0.0}]
        set from [expr {$inputEdge eq "rise" ? 0.0 : $vdd}]
        set to [expr {$vdd - $from}]

        lappend lines "echo TM start point $i $j $inputEdge"
        if {[dict exists $before $id]} {
            lappend lines {*}[dict get $before $id]
        }

        # time after the edge and largest step
        if {$wait ne {}} {
            lappend lines "let tm_wait = $wait" "let tm_step = [expr {min($resolution, 1e-12)}]"
        } elseif {$part eq "first" && $j == 0} {
            lappend lines "let tm_wait = [expr {2.0 * $ramp + $guess}]" "let tm_step = $finest"
        } else {
            set scale 1.0
            if {$part eq "first"} {
                set scale [expr {max(1.0, $load / [lindex $loads $j-1])}]
            }
            lappend lines \
                "let tm_wait = [expr {2.0 * $ramp}] + 3 * \$tm_settle_$inputEdge * $scale + 1e-10" \
                "let tm_step = max($finest, min($resolution, \$tm_slew_$inputEdge / 15))"
        }

        set inputVolts [dict get $levels input_$inputEdge]
        set outputVolts [dict get $levels output_$outputEdge]
        set low [dict get $levels lower_$outputEdge]
        set high [dict get $levels upper_$outputEdge]
        if {$outputEdge eq "rise"} {
            set transition "trig v(out) val=$low rise=1 targ v(out) val=$high rise=1"
        } else {
            set transition "trig v(out) val=$high fall=1 targ v(out) val=$low fall=1"
        }
        lappend lines \
            "let tm_stop = $start + $ramp + tm_wait" \
            "let tm_check = tm_stop - tm_step" \
            "set tm_stop = \"\$&tm_stop\"" "set tm_check = \"\$&tm_check\"" \
            "set tm_step = \"\$&tm_step\"" "set tm_wait = \"\$&tm_wait\"" \
            "alter @vin\[pwl\] = \[ 0 $from $start $from [expr {$start + $ramp}] $to \]" \
            "alter @cload\[capacitance\] = $load" \
            "let tm_end = 2 * tm_stop" "set tm_end = \"\$&tm_end\"" \
            {*}[tidemark::spice::transient \$tm_step \$tm_stop \$tm_end]

        # The disable edge is timed on the driver current into Z held at
        # VDD/2, which must fall below 1% of its value before the edge.
        set measures {}
        if {$type eq "three_state_disable"} {
            lappend measures \
                "let tm_drive = abs(i(vhold))" \
                "meas tran tm_on find tm_drive at=[expr {$start / 2.0}]" \
                "meas tran ending find tm_drive at=\$tm_check" \
                "if ending < $settle * tm_on" \
                "let tm_cut = 0.1 * tm_on" \
                "meas tran delay trig v(in) val=$inputVolts $inputEdge=1 targ tm_drive val=\$&tm_cut fall=1" \
                "let transition = delay"
        } else {
            lappend measures \
                "meas tran ending find v(out) at=\$tm_check" \
                "if abs(ending - $final) < $tolerance" \
                "meas tran delay trig v(in) val=$inputVolts $inputEdge=1 targ v(out) val=$outputVolts $outputEdge=1" \
                "meas tran transition $transition"
        }
        lappend measures \
            "meas tran charge integ i(vin) from=0 to=\$tm_check" \
            "let tm_x = abs(delay) + transition" "set tm_settle_$inputEdge = \"\$&tm_x\"" \
            "set tm_slew_$inputEdge = \"\$&transition\"" \
            "echo TM point $i $j $inputEdge ok \$&delay \$&transition \$&charge" \
            else "echo TM point $i $j $inputEdge unsettled \$tm_wait" end

        # An enable must start from the rail opposite its enabled level.
        if {$type eq "three_state_enable"} {
            set measures [list "meas tran tm_begin find v(out) at=$start" \
                "if abs(tm_begin - [expr {$vdd - $final}]) < $tolerance" {*}$measures \
                else "echo TM point $i $j $inputEdge unheld \$&tm_begin" end]
        }
        lappend lines {*}$measures "echo TM stop"
    }
    return [join $lines \n]
}

# SESSIONS OF AN ARC STATE
# The grid is split the same way at every worker count. The first session
# runs the fastest slew at every load, loads rising, and each load then runs
# its slower slews in a session of its own, slews rising, which starts as
# soon as the first session has passed its load. Sizing a load's first point
# from the lightest load instead costs buf_8, whose first two loads are 1 fF
# and 47.55 fF, more than twice its CPU, because the scaled wait is long and
# the step stays fine. Points takes the part (first or a column number) and
# returns its points and edges, or those of the whole grid when no part is
# named, or those of a rerun, each with its fixed wait. A three-state state
# runs its enabling or releasing edge only, and a disable runs the lightest
# load alone, because Z is held and the load plays no part.
proc tidemark::tables::points {slews loads fixed state {part {}}} {
    if {[dict size $fixed] > 0} {
        return $fixed
    }
    set count [llength $loads]
    if {[dict get $state type] eq "three_state_disable"} {
        set count 1
    }
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        lappend rows $i
    }
    set columns {}
    for {set j 0} {$j < $count} {incr j} {
        lappend columns $j
    }
    if {$part eq "first"} {
        set rows [lrange $rows 0 0]
    } elseif {$part ne {}} {
        set columns [lsearch -all -inline -exact $columns $part]
        set rows [lrange $rows 1 end]
    }
    set result {}
    foreach i $rows {
        foreach j $columns {
            foreach edge [input_edges $state] {
                dict set result [list $i $j $edge] {}
            }
        }
    }
    return $result
}

# EDGES OF A STATE
# The enabling edge of a negative_unate enable is a fall, and a positive_unate
# disable releases on a rise, so the sense alone names a three-state edge.
proc tidemark::tables::input_edges {state} {
    if {[dict get $state type] eq "combinational"} {
        return {rise fall}
    }
    return [expr {[dict get $state sense] eq "positive_unate" ? "rise" : "fall"}]
}

proc tidemark::tables::output_edge {state inputEdge} {
    if {[dict get $state type] eq "combinational"} {
        return [edge [dict get $state sense] $inputEdge]
    }
    return [dict get $state output]
}

# INDEX GRIDS
# A corner's own refined grid (config/grids/CORNER/CELL.tcl) wins over the
# typical one (config/grids/CELL.tcl), and that over the kit cell's own index.
# Values are in the library's units (ns and pF).
proc tidemark::tables::grid {cell kit {corner {}}} {
    set name $cell
    if {$corner ne {} && [file exists [file join [tidemark::config_dir] grids $corner $cell.tcl]]} {
        set name $corner/$cell
    }
    set path [file join [tidemark::config_dir] grids $name.tcl]
    if {![file exists $path]} {
        return [kit_grid $cell $kit]
    }
    set grid [tidemark::config grids/$name]
    foreach key {index_1 index_2} quantity {slew load} {
        if {![dict exists $grid $key]} {
            tidemark::fail "$path: no $key"
        }
        if {![string is list [dict get $grid $key]]} {
            tidemark::fail "$path: $key is not a list"
        }
        if {[llength [dict get $grid $key]] < 2} {
            tidemark::fail "$path: $key has fewer than two values"
        }
        set previous 0.0
        foreach value [dict get $grid $key] {
            if {![string is double -strict $value]} {
                tidemark::fail "$path: $key holds '$value', which is not a number"
            }
            if {!($value > 0.0 && $value < Inf)} {
                tidemark::fail "$path: $key holds $value, which is not a positive $quantity"
            }
            if {$value <= $previous} {
                tidemark::fail "$path: $key is not rising at $value"
            }
            set previous $value
        }
    }
    set result [dict create index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] source $path]
    if {[dict exists $grid left_out]} {
        dict set result left_out [dict get $grid left_out]
    }
    return $result
}

# Our load grid is the load outside the pin, which each point simulates. The
# kit's index of a three-state output starts at its smallest load plus the
# pin's own capacitance (0.0054993 pF for sg13g2_ebufn_2 Z), so the grid
# starts at the output's min_capacitance where that lies below the index.
proc tidemark::tables::kit_grid {cell kit} {
    foreach table [tidemark::liberty::tables $kit $cell] {
        if {[dict get $table table] ne "cell_rise"} continue
        set loads [dict get $table index_2]
        dict for {pin attributes} [tidemark::liberty::pin_attributes $kit $cell] {
            if {![dict exists $attributes min_capacitance]} continue
            set least [dict get $attributes min_capacitance]
            if {![string is double -strict $least] || $least <= 0.0} {
                tidemark::fail "$cell: pin $pin of the kit library has min_capacitance '$least'"
            }
            if {$least < [lindex $loads 0]} {
                set loads [linsert $loads 0 $least]
            }
        }
        return [dict create index_1 [dict get $table index_1] index_2 $loads source kit]
    }
    tidemark::fail "$cell: the kit library has no cell_rise table to take the index from"
}

# Values are written to six digits, as the Liberty writer writes them, so two
# midpoints closer than that would become one index value.
proc tidemark::tables::grid_text {cell grid corner {start {}}} {
    if {$start eq {}} {
        set lines [list "# Generated by 'make grids' (bin/tidemark grids) from ngspice runs at $corner. Do not edit."]
    } else {
        set lines [list "# Generated by 'make grids CORNER=$corner' (bin/tidemark grids --corner $corner) from ngspice runs\
            at $corner, starting from the $start grid. Do not edit."]
    }
    foreach key {index_1 index_2} {
        set values [lmap value [dict get $grid $key] {format %.6g $value}]
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            if {$low >= $high} {
                tidemark::fail "$cell: $key values $low and $high do not rise when written to six digits"
            }
        }
        lappend lines "set $key {[join $values]}"
    }
    if {[dict exists $grid left_out]} {
        lappend lines [list set left_out [dict get $grid left_out]]
    }
    return [join [concat $lines {{}}] \n]
}

# INTERPOLATION
# Bilinear in slew and load, as a timing tool reads the table. Points outside
# the index fail rather than extrapolate.
proc tidemark::tables::bilinear {index1 index2 matrix x y} {
    set i [interval $index1 $x]
    set j [interval $index2 $y]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 $i+1]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 $j+1]
    set u [expr {double($x - $x0) / ($x1 - $x0)}]
    set v [expr {double($y - $y0) / ($y1 - $y0)}]
    set q00 [lindex $matrix $i $j]
    set q01 [lindex $matrix $i $j+1]
    set q10 [lindex $matrix $i+1 $j]
    set q11 [lindex $matrix $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $q00 + (1 - $u) * $v * $q01 + $u * (1 - $v) * $q10 + $u * $v * $q11}]
}

proc tidemark::tables::interval {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1 || $value < [lindex $index 0] || $value > [lindex $index end]} {
        tidemark::fail "$value lies outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set k 0} {$k < $last - 1} {incr k} {
        if {$value < [lindex $index $k+1]} {
            return $k
        }
    }
    return [expr {$last - 1}]
}

proc tidemark::tables::centres {index} {
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# ARC STATES
# One transient session per related pin, side state and timing type, shared
# by every arc that covers the state. Keys are {pin related side type}.
proc tidemark::tables::arc_states {arcs} {
    set result {}
    foreach arc [dict get $arcs arcs] {
        set type [dict get $arc timing_type]
        if {$type ni {combinational three_state_enable three_state_disable}} {
            tidemark::fail "[dict get $arcs cell]: no deck for timing type $type"
        }
        foreach state [dict get $arc states] {
            set key [list [dict get $arc pin] [dict get $arc related_pin] [dict get $state side] $type]
            set entry [dict create sense [dict get $state sense] type $type]
            if {$type ne "combinational"} {
                dict set entry output [dict get $state output]
            }
            dict set result $key $entry
        }
    }
    return $result
}

proc tidemark::tables::state_name {key} {
    lassign $key pin related side type
    set name ${related}_$pin
    dict for {input value} $side {
        append name _$input$value
    }
    switch -- $type {
        three_state_enable { append name _enable }
        three_state_disable { append name _disable }
    }
    return $name
}

# DECK
# The cell's ports in order as deck nodes, and a DC source for every side
# input. The related input, when there is one, is node in.
proc tidemark::tables::connections {netlist pin related side vdd what} {
    set nodes {}
    foreach port [dict get $netlist ports] {
        if {$port eq [dict get $netlist power]} {
            lappend nodes vdd
        } elseif {$port eq [dict get $netlist ground]} {
            lappend nodes vss
        } elseif {$related ne {} && $port eq $related} {
            lappend nodes in
        } elseif {$port eq $pin} {
            lappend nodes out
        } elseif {[dict exists $side $port]} {
            lappend nodes side_[string tolower $port]
        } else {
            tidemark::fail "[dict get $netlist cell]: port $port has no level in $what $side"
        }
    }
    set sides {}
    dict for {input value} $side {
        lappend sides "VSIDE_$input side_[string tolower $input] 0 [expr {$value ? $vdd : 0}]"
    }
    return [list $nodes $sides]
}

proc tidemark::tables::deck {netlist corner netlistPath key state levels slews loads {part first} {handed {}} {fixed {}} {before {}}} {
    lassign $key pin related side
    set vdd [dict get $corner vdd]
    lassign [connections $netlist $pin $related $side $vdd "side state"] nodes sides
    variable start
    switch -- [dict get $state type] {
        combinational {
            set hold "* no hold on the output"
        }
        three_state_enable {
            # The released output starts at the rail opposite its enabled level,
            # held through 1 kohm that lets go in the first picosecond.
            set rail [expr {[dict get $state output] eq "rise" ? 0 : $vdd}]
            set hold "VHOLD hold 0 pwl(0 1 1e-12 0)\nBHOLD out 0 i=v(hold)*(v(out)-$rail)/1000"
        }
        three_state_disable {
            set hold "VHOLD out 0 [expr {$vdd / 2.0}]"
        }
    }
    return [tidemark::spice::fill [tidemark::spice::template arc.sp] [dict create \
        CELL [dict get $netlist cell] RELATED $related \
        SIDE [expr {[dict size $side] ? [join [lmap {k v} $side {string cat $k = $v}]] : "no side inputs"}] \
        CORNER [dict get $corner name] SECTION [dict get $corner section] NETLIST $netlistPath \
        TEMP [dict get $corner temp] VDD $vdd SIDES [join $sides \n] INPUT in OUTPUT out \
        START $start END [expr {$start + [ramp $levels [lindex $slews 0] rise]}] CLOAD [lindex $loads 0] \
        PORTS [join $nodes] HOLD $hold POINTS [session $slews $loads $levels $state $vdd $part $handed $fixed $before]]]
}

# RESULTS
# Returns {done unsettled}: done maps {i j} to {delay transition charge} per
# edge, unsettled maps {i j edge} to the wait it had. Given the points the deck
# asked for (keys {i j edge}), each of them must come back once and no other.
proc tidemark::tables::results {output dir {asked {}}} {
    set done {}
    set unsettled {}
    set seen {}
    foreach record [tidemark::spice::records $output] {
        if {[lindex $record 0] ne "point"} continue
        lassign $record - i j edge status
        if {$edge ni {rise fall}} {
            tidemark::fail "$dir: point $i $j: unparsed edge '$edge'"
        }
        set id [list $i $j $edge]
        if {[dict exists $seen $id]} {
            tidemark::fail "$dir: point $id came back twice"
        }
        if {[dict size $asked] > 0 && ![dict exists $asked $id]} {
            tidemark::fail "$dir: point $id came back but was not asked for"
        }
        dict set seen $id {}
        if {$status eq "ok"} {
            set values [lrange $record 5 end]
            if {[llength $values] != 3} {
                tidemark::fail "$dir: point $id has [llength $values] values, not 3"
            }
            dict set done [list $i $j] $edge [lmap name {delay transition charge} value $values {
                tidemark::spice::number $value "$dir: point $id: $name"
            }]
        } elseif {$status eq "unsettled"} {
            dict set unsettled $id [tidemark::spice::number [lindex $record 5] "$dir: point $id: wait"]
        } elseif {$status eq "unheld"} {
            tidemark::fail "$dir: point $id: the released output sat at [lindex $record 5] V when the enable edge began,\
                not within [expr {100.0 * $::tidemark::tables::settle}]% of VDD of the opposite rail"
        } else {
            tidemark::fail "$dir: point $id: unparsed status '$status'"
        }
    }

    set missing {}
    foreach id [dict keys $asked] {
        if {![dict exists $seen $id]} {
            lappend missing $id
        }
    }
    if {[llength $missing] > 0} {
        tidemark::fail "$dir: point [lindex $missing 0] did not come back ([llength $missing] of [dict size $asked] points missing)"
    }
    return [list $done $unsettled]
}

# SIMULATION
# Runs every arc state of every job over its grid in one pool and returns a
# dict tag -> {states {key -> tables and charges} transients N cpu SECONDS},
# or {failed MESSAGE} for a job with a failed run. A job is a dict {tag
# netlist path arcs grid}. A column session starts as soon as the first
# session has printed both edges of its load at the fastest slew, while the
# first session goes on with the heavier loads. Each session's unsettled
# points go round again with twice the time after each edge, at most three
# times, and a point still unsettled then fails the job. Only project errors
# fail a job, and the first failure in state and session order is reported,
# whatever order the runs ended in. Any other error stops the whole run with
# its trace. One line goes to stderr as each arc state ends.
namespace eval tidemark::tables {
    variable run {}   ;# jobs, sessions and counts of the current simulate
}

proc tidemark::tables::simulate {jobs corner header} {
    variable run
    set queue [begin $jobs $corner $header]
    tidemark::pool::run $queue -line ::tidemark::tables::arrived -finished ::tidemark::tables::finished \
        -length ::tidemark::tables::length

    set levels [dict get $run levels]
    set vdd [dict get $corner vdd]
    set result {}
    dict for {tag entry} [dict get $run info] {
        set failure [first_failure $tag]
        if {$failure ne {}} {
            dict set result $tag [dict create failed $failure]
            continue
        }
        set slews [dict get $entry slews]
        set loads [dict get $entry loads]
        set states {}
        try {
            dict for {key state} [dict get $entry states] {
                set measured {}
                if {[dict exists $entry measured $key]} {
                    set measured [dict get $entry measured $key]
                }
                set expected [llength [lsort -unique [lmap id [dict keys [points $slews $loads {} $state]] {
                    lrange $id 0 1
                }]]]
                if {[dict size $measured] != $expected} {
                    tidemark::fail "[state_name $key] has [dict size $measured] of $expected points"
                }
                dict set states $key [assemble $measured $state $slews $loads $levels $vdd]
            }
        } trap TIDEMARK {message} {
            dict set result $tag [dict create failed "$tag: $message"]
            continue
        }
        dict set result $tag [dict create states $states transients [dict get $entry transients] \
            cpu [dict get $entry cpu]]
    }
    set run {}
    return $result
}

# Sets up the run of a simulate and returns the folders of the first
# sessions, in job and state order.
proc tidemark::tables::begin {jobs corner header} {
    variable run
    set levels [levels $header [dict get $corner vdd]]
    set run [dict create corner $corner levels $levels info {} tasks {} open {} launched {} failed {} \
        heard {} started {} faulted {} planned 0 done 0]
    foreach job $jobs {
        set tag [dict get $job tag]
        set slews [lmap value [dict get $job grid index_1] {expr {$value * 1e-9}}]
        set loads [lmap value [dict get $job grid index_2] {expr {$value * 1e-12}}]
        set states [arc_states [dict get $job arcs]]
        dict set run info $tag [dict create job $job slews $slews loads $loads \
            states $states folders {} measured {} transients 0 cpu 0.0]
        dict for {key state} $states {
            # A folder of an earlier run that went more rounds would stand
            # beside this run's folders, so the state's folder starts empty.
            set folder [tidemark::store::run_dir tables $corner $tag [state_name $key]]
            file delete -force $folder
            dict set run info $tag folders $key $folder
            dict set run open [list $tag $key] 0
            dict set run launched [list $tag $key] 0
            dict incr run planned [dict size [points $slews $loads {} $state]]
        }
    }
    set queue {}
    dict for {tag entry} [dict get $run info] {
        foreach key [dict keys [dict get $entry states]] {
            lappend queue [launch $tag $key first 0 {} {}]
        }
    }
    return $queue
}

# Writes the deck of one session (part first or a column number, round 0 or a
# rerun) under its state's folder and returns the run folder.
proc tidemark::tables::launch {tag key part round handed fixed} {
    variable run
    set entry [dict get $run info $tag]
    set state [dict get $entry states $key]
    set slews [dict get $entry slews]
    set loads [dict get $entry loads]
    set name [expr {$part eq "first" ? "first" : "column$part"}]
    set dir [file join [dict get $entry folders $key] $name round$round]
    tidemark::spice::prepare $dir [deck [dict get $entry job netlist] [dict get $run corner] \
        [dict get $entry job path] $key $state [dict get $run levels] $slews $loads $part $handed $fixed]
    set asked [points $slews $loads $fixed $state $part]
    set length Inf
    if {$part ne "first"} {
        set length [estimate [dict get $run levels] $slews $asked $handed]
    }
    dict set run tasks $dir [list $tag $key $part $round $asked $length]
    set task [list $tag $key]
    dict set run open $task [expr {[dict get $run open $task] + 1}]
    if {$round == 0} {
        dict set run launched $task [expr {[dict get $run launched $task] + [dict size $asked]}]
    }
    return $dir
}

# QUEUE ORDER
# A first session and its reruns start ahead of every column session,
# because the columns wait on them. A column session's length is the count
# of time steps its transients would take at their largest step, from the
# settling time and output slew it was handed, or from the fixed waits of a
# rerun. The output slew sets the largest step, so the lightest load can be
# the longest session (sg13g2_buf_8) although its edges are the fastest.
proc tidemark::tables::length {dir} {
    variable run
    return [lindex [dict get $run tasks $dir] 5]
}

proc tidemark::tables::estimate {levels slews asked handed} {
    variable start
    variable finest
    variable coarsest
    set steps 0.0
    dict for {id wait} $asked {
        lassign $id i j inputEdge
        set ramp [ramp $levels [lindex $slews $i] $inputEdge]
        set resolution [expr {max($finest, min($coarsest, $ramp / 20.0))}]
        if {$wait ne {}} {
            set step [expr {min($resolution, 1e-12)}]
        } else {
            lassign [dict get $handed $inputEdge] settling slew
            set wait [expr {2.0 * $ramp + 3.0 * $settling + 1e-10}]
            set step [expr {max($finest, min($resolution, $slew / 15.0))}]
        }
        set steps [expr {$steps + ($start + $ramp + $wait) / $step}]
    }
    return $steps
}

# STREAMED START
# Called by the pool with each line of a session's output as it arrives. A
# line of the first session at the fastest slew may complete the two edges
# that its load's column session is handed, and that session then starts.
# The values are read as results reads them, so the column's deck is the one
# a start after the whole first session would write. A session that has
# printed a fault line hands nothing on, because it is going to fail.
proc tidemark::tables::arrived {dir line} {
    variable run
    lassign [dict get $run tasks $dir] tag key part
    if {$part ne "first" || [dict exists $run faulted $dir]} {
        return {}
    }
    if {[tidemark::spice::fault $line]} {
        dict set run faulted $dir 1
        return {}
    }
    if {![regexp {^TM point 0 (\d+) (rise|fall) ok (\S+) (\S+) \S+$} $line -> j edge delay transition]} {
        return {}
    }
    try {
        set values [list [tidemark::spice::number $delay] [tidemark::spice::number $transition]]
    } trap TIDEMARK {} {
        return {}
    }
    dict set run heard [list $tag $key] $j $edge $values
    return [follow $tag $key $j]
}

# Starts the column session of load j once, when both its edges at the
# fastest slew have come back and the state's first session has not failed.
proc tidemark::tables::follow {tag key j} {
    variable run
    set task [list $tag $key]
    set entry [dict get $run info $tag]
    set state [dict get $entry states $key]
    if {[dict exists $run failed $task first] || [dict exists $run started $task $j]
            || [dict size [points [dict get $entry slews] [dict get $entry loads] {} $state $j]] == 0} {
        return {}
    }
    set handed {}
    foreach edge [input_edges $state] {
        if {![dict exists $run heard $task $j $edge]} {
            return {}
        }
        lassign [dict get $run heard $task $j $edge] delay transition
        dict set handed $edge [list [format %.6g [expr {abs($delay) + $transition}]] [format %.6g $transition]]
    }
    dict set run started $task $j 1
    return [list [launch $tag $key $j 0 $handed {}]]
}

# Called by the pool as each session ends. Keeps its points and returns a
# rerun of its unsettled points, if any.
proc tidemark::tables::finished {dir code output} {
    variable run
    variable doublings
    variable settle
    lassign [dict get $run tasks $dir] tag key part round asked
    set task [list $tag $key]
    dict set run open $task [expr {[dict get $run open $task] - 1}]
    dict incr run done [dict size $asked]
    set more {}
    try {
        tidemark::spice::check $dir $output $code
        lassign [results $output $dir $asked] done unsettled
        set cpu [tidemark::spice::cpu $output $dir]
        if {[dict size $unsettled] > 0 && $round >= $doublings} {
            set id [lindex [dict keys $unsettled] 0]
            set others [expr {[dict size $unsettled] - 1}]
            tidemark::fail [format "%s: arc state %s, point %s%s: the output is still more than %g%% of VDD\
                off its rail at the stop time after %d doublings of the time after the edge (%g s)" \
                $dir [state_name $key] $id [expr {$others > 0 ? " (and $others more)" : ""}] \
                [expr {100.0 * $settle}] $doublings [dict get $unsettled $id]]
        }
    } trap TIDEMARK {message} {
        dict set run failed $task $part $message
        set done {}
        set unsettled {}
        set cpu 0.0
    }

    set count [dict size $unsettled]
    dict for {id edges} $done {
        incr count [dict size $edges]
        dict for {edge values} $edges {
            dict set run info $tag measured $key $id $edge $values
        }
    }
    dict set run info $tag transients [expr {[dict get $run info $tag transients] + $count}]
    dict set run info $tag cpu [expr {[dict get $run info $tag cpu] + $cpu}]

    if {[dict size $unsettled] > 0} {
        set fixed [dict map {id wait} $unsettled {expr {2.0 * $wait}}]
        dict incr run planned [dict size $fixed]
        lappend more [launch $tag $key $part [expr {$round + 1}] {} $fixed]
    }

    # A state that failed never runs the rest of its grid.
    if {[dict get $run open $task] == 0} {
        set whole [dict size [points [dict get $run info $tag slews] [dict get $run info $tag loads] {} \
            [dict get $run info $tag states $key]]]
        dict incr run planned [expr {[dict get $run launched $task] - $whole}]
        set planned [dict get $run planned]
        set finished [dict get $run done]
        puts stderr [format "tables: %s %s %s, %d of %d transients, %d left" $tag [state_name $key] \
            [expr {[dict exists $run failed $task] ? "failed" : "done"}] $finished $planned [expr {$planned - $finished}]]
    }
    return $more
}

# The first failure of a job in state and session order, or nothing
proc tidemark::tables::first_failure {tag} {
    variable run
    foreach key [dict keys [dict get $run info $tag states]] {
        if {![dict exists $run failed [list $tag $key]]} continue
        set failures [dict get $run failed [list $tag $key]]
        if {[dict exists $failures first]} {
            return [dict get $failures first]
        }
        return [dict get $failures [lindex [lsort -integer [dict keys $failures]] 0]]
    }
    return {}
}

# Delay and slew matrices by output edge, in ns, and input capacitance in pF
# from the charge of each whole edge at the first point (fastest slew,
# lightest load), so the Miller charge that flows after the ramp is counted.
# A disable is measured at the lightest load only and written at every load,
# with its transition equal to its delay, as the kit's disable tables are.
proc tidemark::tables::assemble {measured state slews loads levels vdd} {
    set derate [dict get $levels derate]
    set edges [input_edges $state]
    set disable [expr {[dict get $state type] eq "three_state_disable"}]
    set tables {}
    foreach inputEdge $edges {
        set outputEdge [output_edge $state $inputEdge]
        dict set tables cell_$outputEdge {}
        dict set tables ${outputEdge}_transition {}
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set rows {}
        foreach name [dict keys $tables] {
            dict set rows $name {}
        }
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set point [list $i [expr {$disable ? 0 : $j}]]
            foreach inputEdge $edges {
                if {![dict exists $measured $point $inputEdge]} {
                    tidemark::fail "point $point has no $inputEdge edge"
                }
                lassign [dict get $measured $point $inputEdge] delay transition
                set outputEdge [output_edge $state $inputEdge]
                dict lappend rows cell_$outputEdge [expr {$delay * 1e9}]
                dict lappend rows ${outputEdge}_transition [expr {$transition * $derate * 1e9}]
            }
        }
        dict for {name row} $rows {
            dict lappend tables $name $row
        }
    }
    set result [dict create tables $tables]
    if {$disable} {
        dict set result drops [tidemark::threestate::disable_check $tables [lmap slew $slews {expr {$slew * 1e9}}]]
    }
    foreach inputEdge $edges {
        set charge [lindex [dict get $measured {0 0} $inputEdge] 2]
        dict set result ${inputEdge}_capacitance [expr {abs($charge) / $vdd * 1e12}]
    }
    return $result
}

# LIBERTY CELL
proc tidemark::tables::cell_entry {netlist states arcs simulated grid area {outputs {}}} {
    set vdd [dict get $states vdd]
    set inputs [dict get $netlist inputs]
    set entry [dict create area $area]

    # leakage per state
    set leakage {}
    set total 0.0
    dict for {values state} [dict get $states states] {
        set power [tidemark::function::leakage $state $vdd]
        lappend leakage [dict create when [join [lmap pin $inputs value $values {expr {$value ? $pin : "!$pin"}}] &] value $power]
        set total [expr {$total + $power}]
    }
    dict set entry cell_leakage_power [expr {$total / [dict size [dict get $states states]]}]
    dict set entry leakage $leakage

    # input pins
    set pins {}
    foreach pin $inputs {
        set rise 0.0
        set fall 0.0
        dict for {key result} $simulated {
            if {[lindex $key 1] ne $pin} continue
            foreach edge {rise fall} {
                if {[dict exists $result ${edge}_capacitance]} {
                    set $edge [expr {max([set $edge], [dict get $result ${edge}_capacitance])}]
                }
            }
        }
        if {$rise == 0.0 || $fall == 0.0} {
            tidemark::fail "[dict get $netlist cell]: input $pin has no measured capacitance"
        }
        dict set pins $pin [dict create direction input capacitance [expr {($rise + $fall) / 2.0}] \
            rise_capacitance $rise fall_capacitance $fall]
    }

    # output pins and arcs
    foreach pin [dict get $netlist outputs] {
        set logic [dict get $states logic $pin]
        set attributes [dict create direction output function [dict get $logic function] \
            max_capacitance [lindex [dict get $grid index_2] end]]
        if {[dict exists $logic three_state]} {
            dict set attributes three_state [dict get $logic three_state]
            foreach edge {rise fall} {
                if {![dict exists $outputs $pin ${edge}_capacitance]} {
                    tidemark::fail "[dict get $netlist cell]: three-state output $pin has no measured $edge capacitance"
                }
                dict set attributes ${edge}_capacitance [dict get $outputs $pin ${edge}_capacitance]
            }
            dict set attributes capacitance [expr {([dict get $attributes rise_capacitance]
                + [dict get $attributes fall_capacitance]) / 2.0}]

            # OpenSTA checks max_capacitance on the net load with the pin's
            # own capacitance in it, so the limit is the net load at which
            # both driven tables still hold.
            dict set attributes max_capacitance [expr {[lindex [dict get $grid index_2] end]
                + min([dict get $attributes rise_capacitance], [dict get $attributes fall_capacitance])}]
        }
        set timing {}
        foreach arc [dict get $arcs arcs] {
            if {[dict get $arc pin] ne $pin} continue
            set type [dict get $arc timing_type]
            set tables {}
            foreach state [dict get $arc states] {
                set key [list $pin [dict get $arc related_pin] [dict get $state side] $type]
                lappend tables [dict get $simulated $key tables]
            }
            if {$type eq "combinational"} {
                set tables [tidemark::arcs::greatest $tables]
            } else {
                set tables [tidemark::threestate::three_state_tables $tables "[dict get $netlist cell] $type [dict get $arc related_pin]"]
            }
            set group [dict create related_pin [dict get $arc related_pin] \
                timing_type $type timing_sense [dict get $arc timing_sense] \
                when [dict get $arc when] sdf_cond [dict get $arc sdf_cond] \
                index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] tables $tables]
            if {[dict exists $logic three_state] && $type ne "three_state_disable"} {
                dict set group table_indices [net_load_indices [dict get $grid index_2] $attributes]
            }
            lappend timing $group
        }
        dict set attributes timing $timing
        dict set pins $pin $attributes
    }
    dict set entry pins $pins
    return $entry
}

# NET LOAD OF A THREE-STATE OUTPUT
# OpenSTA looks a driver's table up at the whole net, the load outside the pin
# plus the pin's own rise_capacitance for a rising output and its
# fall_capacitance for a falling one, as the kit's Z index does. Each point
# is simulated with the load outside the pin, so the index of the driven
# tables is that load plus the pin's capacitance of the table's edge. The
# disable tables do not depend on the load and keep the plain index.
proc tidemark::tables::net_load_indices {loads attributes} {
    set result {}
    foreach edge {rise fall} {
        set own [dict get $attributes ${edge}_capacitance]
        if {![string is double -strict $own] || !($own > 0.0 && $own < Inf)} {
            tidemark::fail "three-state output ${edge}_capacitance '$own' is not a positive capacitance"
        }
        set index [lmap load $loads {expr {$load + $own}}]
        dict set result cell_$edge index_2 $index
        dict set result ${edge}_transition index_2 $index
    }
    return $result
}

# LIBRARY HEADER
# The kit's header of the same corner, renamed, with the corner's own
# conditions (typ_1p20V_125C borrows the 25 C file and must not say 25 C).
proc tidemark::tables::library_header {kit corner} {
    set header [tidemark::liberty::header $kit]
    set name [dict get $corner name]
    dict set header nom_temperature [dict get $corner temp]
    dict set header nom_voltage [dict get $corner vdd]
    dict set header operating_conditions name $name
    dict set header operating_conditions temperature [dict get $corner temp]
    dict set header operating_conditions voltage [dict get $corner vdd]
    dict set header default_operating_conditions $name
    return $header
}

proc tidemark::tables::library_name {corner} {
    return tidemark_sg13g2_[tidemark::store::library [dict get $corner name] [dict get $corner variant]]
}
