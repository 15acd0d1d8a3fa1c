namespace eval tidemark::aged {
    variable passes 2   ;# denser sub-grid passes after a held-out miss
    variable run {}     ;# sessions of the current run
}

# SHIFT PATTERN
# Every age written at a corner scales one pattern, each device's shift over
# the cell's largest. Two ages whose patterns differ, or whose probabilities
# or parameter file differ, cannot share a fit.
proc tidemark::aged::pattern {cell corner variants} {
    if {[llength $variants] == 0} {
        tidemark::fail "$cell: no age to fit at $corner"
    }
    set ages {}
    set weights {}
    foreach variant $variants {
        set record [tidemark::store::read shift $cell $corner $variant]
        set path [tidemark::store::path shift $cell $corner $variant]
        set shifts {}
        dict for {name device} [dict get $record devices] {
            if {![dict exists $device shift] || ![string is double -strict [dict get $device shift]]} {
                tidemark::fail "file $path: device $name has no shift"
            }
            dict set shifts $name [expr {abs([dict get $device shift])}]
        }
        set largest [tcl::mathfunc::max 0.0 {*}[dict values $shifts]]
        if {!($largest > 0.0)} {
            tidemark::fail "file $path: no device of $cell is shifted, so there is no pattern to fit"
        }
        set own [dict map {name volts} $shifts {expr {$volts / $largest}}]
        if {[dict size $ages] == 0} {
            set weights $own
            set first $variant
            set probabilities [dict get $record probabilities]
            set configuration [dict get $record configuration]
            set parameters [dict get $record parameters]
            set temperature [dict get $record temperature]
        } else {
            if {[lsort [dict keys $own]] ne [lsort [dict keys $weights]]} {
                tidemark::fail "$cell at $corner: $variant and $first shift different devices"
            }
            dict for {name weight} $own {
                if {abs($weight - [dict get $weights $name]) > 1e-9} {
                    tidemark::fail "$cell at $corner: the shift pattern of $variant differs from that of $first at\
                        $name ([format %.6g $weight] against [format %.6g [dict get $weights $name]] of the largest)"
                }
            }
            foreach {key value} [list probabilities $probabilities configuration $configuration \
                    parameters $parameters temperature $temperature] {
                if {[dict get $record $key] ne $value} {
                    tidemark::fail "$cell at $corner: $variant and $first differ in $key"
                }
            }
        }
        dict set ages $variant [dict create years [dict get $record age] scale $largest]
    }
    return [dict create weights $weights ages $ages probabilities $probabilities \
        configuration $configuration parameters $parameters temperature $temperature]
}

# SWITCHING COMPONENTS
# The channel-connected components of an arc state are those holding the
# output pin or a net that swings by more than VDD/2 between the related
# input's two levels at the state's side levels. Both networks of each count,
# because the opposing devices shift too.
proc tidemark::aged::switching {netlist states key} {
    lassign $key pin related side
    set cell [dict get $netlist cell]
    set vdd [dict get $states vdd]
    set points {}
    foreach level {0 1} {
        set values {}
        foreach input [dict get $netlist inputs] {
            if {$input eq $related} {
                lappend values $level
            } elseif {[dict exists $side $input]} {
                lappend values [dict get $side $input]
            } else {
                tidemark::fail "$cell: input $input has no level in state $side"
            }
        }
        if {![dict exists $states states $values]} {
            tidemark::fail "$cell: no DC state [join $values {}]"
        }
        set state [dict get $states states $values]
        lappend points [dict get $state [expr {[dict exists $state untied] ? "untied" : "held0"}] nets]
    }
    lassign $points low high
    set devices {}
    foreach component [tidemark::switch::cccs $netlist] {
        set nets [dict get $component nets]
        set swings [expr {$pin in $nets}]
        foreach net $nets {
            if {![dict exists $low $net] || ![dict exists $high $net]} {
                tidemark::fail "$cell: net $net has no voltage in the DC states of [tidemark::tables::state_name $key]"
            }
            if {abs([dict get $low $net] - [dict get $high $net]) > $vdd / 2.0} {
                set swings 1
            }
        }
        if {$swings} {
            lappend devices {*}[dict get $component devices]
        }
    }
    return [lsort -dictionary $devices]
}

# The effective weight of a state is the largest weight of its switching
# devices. Where none of them shifts, the cell's largest (1) stands, so the
# fit still has a scale, and the record says so.
proc tidemark::aged::effective {devices weights} {
    set largest 0.0
    foreach name $devices {
        if {[dict exists $weights $name]} {
            set largest [expr {max($largest, [dict get $weights $name])}]
        }
    }
    if {$largest > 0.0} {
        return [list $largest switching]
    }
    return [list 1.0 cell]
}

# GRID AXES
# Slews in ns and loads in pF as written, seconds and farads for the decks
proc tidemark::aged::axes {grid} {
    return [list [dict get $grid index_1] [dict get $grid index_2] \
        [lmap value [dict get $grid index_1] {expr {$value * 1e-9}}] \
        [lmap value [dict get $grid index_2] {expr {$value * 1e-12}}]]
}

# The time from the start of the input ramp to the input threshold, in ps
proc tidemark::aged::lead {levels vdd slew inputEdge} {
    set ramp [tidemark::tables::ramp $levels $slew $inputEdge]
    set threshold [dict get $levels input_$inputEdge]
    if {$inputEdge eq "rise"} {
        return [expr {$ramp * $threshold / $vdd * 1e12}]
    }
    return [expr {$ramp * ($vdd - $threshold) / $vdd * 1e12}]
}

# A table's value at a slew and load (ns and pF), bilinear as a timing tool
# reads it. An axis of one value takes that value only.
proc tidemark::aged::lookup {index1 index2 matrix slew load} {
    if {[llength $index1] == 1 || [llength $index2] == 1} {
        if {[llength $index1] == 1 && [llength $index2] == 1} {
            if {$slew != [lindex $index1 0] || $load != [lindex $index2 0]} {
                tidemark::fail "$slew ns, $load pF lies off a table of one point"
            }
            return [lindex $matrix 0 0]
        }
        if {[llength $index1] == 1} {
            if {$slew != [lindex $index1 0]} {
                tidemark::fail "$slew ns lies off a table of one slew"
            }
            return [tidemark::tables::bilinear {0 1} $index2 [list [lindex $matrix 0] [lindex $matrix 0]] 0 $load]
        }
        if {$load != [lindex $index2 0]} {
            tidemark::fail "$load pF lies off a table of one load"
        }
        set column [lmap row $matrix {list [lindex $row 0] [lindex $row 0]}]
        return [tidemark::tables::bilinear $index1 {0 1} $column $slew 0]
    }
    return [tidemark::tables::bilinear $index1 $index2 $matrix $slew $load]
}

# SESSIONS
# A session is a dict {dir netlist path key state slews loads handed asked
# before}: one deck of the tables step whose points are the keys of asked
# ({i j edge}, each with an empty wait), run on the netlist at path. Lines in
# before go ahead of each point's transient. Unsettled points go round again
# with twice their wait, as in the tables step, and a point still unsettled
# after the last doubling fails its session. Returns dict dir -> {done
# {i j} -> edge -> {delay transition charge} transients N cpu S}, or {failed
# MESSAGE}.
proc tidemark::aged::sessions {specs corner header} {
    variable run
    set levels [tidemark::tables::levels $header [dict get $corner vdd]]
    set run [dict create corner $corner levels $levels tasks {} results {}]
    set queue {}
    foreach spec $specs {
        set dir [dict get $spec dir]
        file delete -force $dir
        dict set run results $dir [dict create done {} transients 0 cpu 0.0]
        lappend queue [Launch $spec 0 [dict get $spec asked]]
    }
    tidemark::pool::run $queue -finished ::tidemark::aged::Finished
    set results [dict get $run results]
    set run {}
    return $results
}

proc tidemark::aged::Launch {spec round asked} {
    variable run
    set dir [file join [dict get $spec dir] round$round]
    tidemark::spice::prepare $dir [tidemark::tables::deck [dict get $spec netlist] [dict get $run corner] \
        [dict get $spec path] [dict get $spec key] [dict get $spec state] [dict get $run levels] \
        [dict get $spec slews] [dict get $spec loads] given [dict get $spec handed] $asked [dict get $spec before]]
    dict set run tasks $dir [list $spec $round $asked]
    return $dir
}

proc tidemark::aged::Finished {dir code output} {
    variable run
    lassign [dict get $run tasks $dir] spec round asked
    set top [dict get $spec dir]
    if {[dict exists $run results $top failed]} {
        return {}
    }
    try {
        tidemark::spice::check $dir $output $code
        lassign [tidemark::tables::results $output $dir $asked] done unsettled
        set cpu [tidemark::spice::cpu $output $dir]
        if {[dict size $unsettled] > 0 && $round >= $tidemark::tables::doublings} {
            set id [lindex [dict keys $unsettled] 0]
            tidemark::fail [format "%s: point %s: the output is still more than %g%% of VDD off its rail at the stop\
                time after %d doublings of the time after the edge (%g s)" $dir $id \
                [expr {100.0 * $tidemark::tables::settle}] $tidemark::tables::doublings [dict get $unsettled $id]]
        }
    } trap TIDEMARK {message} {
        dict set run results $top [dict create failed $message]
        return {}
    }
    set count [dict size $unsettled]
    dict for {point edges} $done {
        incr count [dict size $edges]
        dict for {edge values} $edges {
            dict set run results $top done $point $edge $values
        }
    }
    dict set run results $top transients [expr {[dict get $run results $top transients] + $count}]
    dict set run results $top cpu [expr {[dict get $run results $top cpu] + $cpu}]
    if {[dict size $unsettled] == 0} {
        return {}
    }
    return [list [Launch $spec [expr {$round + 1}] [dict map {id wait} $unsettled {expr {2.0 * $wait}}]]]
}

# Settling time and output slew of a point before its transient, from the
# fresh table, so each point of a session is sized from its own neighbourhood.
proc tidemark::aged::sizing {inputEdge delay transition} {
    return [list "set tm_settle_$inputEdge = [format %.6g [expr {abs($delay) + $transition}]]" \
        "set tm_slew_$inputEdge = [format %.6g $transition]"]
}

# The gate sources of a written netlist and their volts, which the fit
# sessions scale, so the sign is the writer's own.
proc tidemark::aged::sources {path} {
    set result {}
    foreach line [split [tidemark::read_file $path] \n] {
        if {[regexp -nocase {^VBTI_(\S+) \S+ \S+ dc (\S+)$} $line -> name volts]} {
            dict set result $name [tidemark::spice::number $volts "$path: source of $name"]
        }
    }
    if {[dict size $result] == 0} {
        tidemark::fail "$path has no gate source to scale"
    }
    return $result
}

# The fit netlist: the aged netlist at the largest age's shifts, and a
# source of its own whose breakpoints each fit point sets
proc tidemark::aged::fit_netlist {netlist shifts largest} {
    set text [tidemark::bti::aged_spice $netlist $shifts [list "fit netlist at the largest age's shifts\
        ([format %.3f [expr {$largest * 1e3}]] mV), whose gate sources each fit session alters"]]
    return "${text}VBREAK fit_break 0 pwl(0 0 1 0)\nRBREAK fit_break 0 1k\n"
}

# FIT SESSIONS
# One session per arc state and sub-grid point runs the fresh netlist and the
# shift pattern at the four fit scales, in rising order, by altering the gate
# sources of the fit netlist (written at the largest age's shifts). Points
# are {r 0 edge} with r the scale's place, 0 for the fresh run. Each point
# takes the largest time step that the tables step took there, and a
# breakpoint every fortieth of the output slew around the output edge. With
# the tables step alone, the .meas interpolation moves by up to 0.1 ps as the
# edge slides over the time grid with the shift (sg13g2_inv_1, 0.6408 ns and
# 0.0234 pF at typ_1p20V_125C), enough to put a pole into the fit.
proc tidemark::aged::fit_specs {job levels} {
    set netlist [dict get $job netlist]
    set cell [dict get $netlist cell]
    lassign [axes [dict get $job grid]] - - slews loads
    set specs {}
    dict for {key plan} [dict get $job plan] {
        set state [dict get $plan state]
        set fresh [dict get $job fresh $key tables]
        dict for {point -} [dict get $plan todo] {
            lassign $point i j
            set handed {}
            set sizing {}
            foreach inputEdge [tidemark::tables::input_edges $state] {
                set outputEdge [tidemark::tables::output_edge $state $inputEdge]
                set delay [expr {[lindex [dict get $fresh cell_$outputEdge] $i $j] * 1e-9}]
                set transition [expr {[lindex [dict get $fresh ${outputEdge}_transition] $i $j] * 1e-9
                    / [dict get $levels derate]}]
                dict set handed $inputEdge [list [format %.6g [expr {abs($delay) + $transition}]] \
                    [format %.6g $transition]]
                set threshold [expr {$tidemark::tables::start
                    + [lead $levels [dict get $job vdd] [lindex $slews $i] $inputEdge] * 1e-12}]
                dict set sizing $inputEdge [list "set tm_settle_$inputEdge = [format %.6g [expr {abs($delay) + $transition}]]" \
                    "set tm_slew_$inputEdge = [format %.6g [tables_slew $fresh $levels $outputEdge $i $j]]" \
                    [breakpoints [expr {$threshold + $delay}] $transition]]
            }
            set asked {}
            set before {}
            set place 0
            foreach scale [list 0 {*}[dict get $job scales]] {
                set alters {}
                dict for {name volts} [dict get $job sources] {
                    lappend alters "alter @v.xdut.vbti_[string tolower $name]\[dc\] = [format %.6g [expr {$scale * $volts}]]"
                }
                foreach inputEdge [tidemark::tables::input_edges $state] {
                    dict set asked [list $place 0 $inputEdge] {}
                    dict set before [list $place 0 $inputEdge] [concat $alters [dict get $sizing $inputEdge]]
                }
                incr place
            }
            lappend specs [dict create dir [tidemark::store::run_dir fit [dict get $job corner] $cell \
                    [tidemark::tables::state_name $key] [format "point%d_%d" $i $j]] \
                netlist $netlist path [dict get $job fitPath] key $key state $state \
                slews [lrepeat [expr {[llength [dict get $job scales]] + 1}] [lindex $slews $i]] \
                loads [list [lindex $loads $j]] handed $handed asked $asked before $before \
                cell $cell point $point]
        }
    }
    return $specs
}

# Breakpoints of the fit netlist's own source, every fortieth of the output
# slew from one and a half slews before the fresh output edge to two slews
# after it, and later by a sixth of the edge's time from the ramp's start,
# because the shifts slow it, at most 300 of them
proc tidemark::aged::breakpoints {centre transition} {
    set first [expr {max(0.0, $centre - 1.5 * $transition)}]
    set last [expr {$centre + 2.0 * $transition + ($centre - $tidemark::tables::start) / 6.0}]
    set step [expr {max($transition / 40.0, ($last - $first) / 300.0)}]
    set points {0 0}
    set level 0
    for {set k 0} {$first + $k * $step <= $last} {incr k} {
        set level [expr {1 - $level}]
        lappend points [format %.6g [expr {$first + $k * $step}]] $level
    }
    return "alter @vbreak\[pwl\] = \[ [join $points] \]"
}

# The output slew (s) that sized the largest step of the tables step at a
# point: that of the lighter load at the fastest slew, or of the faster slew
# at the same load. The first point ran at the finest step, which a slew of
# fifteen finest steps gives again. A rerun point's step is not kept.
proc tidemark::aged::tables_slew {fresh levels outputEdge i j} {
    if {$i == 0 && $j == 0} {
        return [expr {15.0 * $tidemark::tables::finest}]
    }
    set before [expr {$i == 0 ? [list 0 [expr {$j - 1}]] : [list [expr {$i - 1}] $j]}]
    return [expr {[lindex [dict get $fresh ${outputEdge}_transition] {*}$before] * 1e-9 / [dict get $levels derate]}]
}

# FITTING
# At each sub-grid point a delay is fitted from the start of the input ramp
# (the measured delay plus the lead), and a slew as it stands. The fresh
# point is the session's own fresh run, measured as the aged ones are. Returns per table name a dict {i j} ->
# fit, with the five points fitted, and the failures, one for each fit.
proc tidemark::aged::fit_state {cell key state plan measured scaleVolts levels vdd slews} {
    set weight [dict get $plan weight]
    set xs [list 0.0 {*}[lmap scale $scaleVolts {expr {$scale * $weight}}]]
    set result {}
    set failures {}
    set derate [dict get $levels derate]
    foreach inputEdge [tidemark::tables::input_edges $state] {
        set outputEdge [tidemark::tables::output_edge $state $inputEdge]
        foreach name [list cell_$outputEdge ${outputEdge}_transition] {
            foreach point [dict get $plan points] {
                lassign $point i j
                set source [expr {[dict get $state type] eq "three_state_disable" ? [list $i 0] : $point}]
                set offset 0.0
                if {[string match cell_* $name]} {
                    set offset [lead $levels $vdd [lindex $slews $i] $inputEdge]
                }
                set values {}
                for {set place 0} {$place <= [llength $scaleVolts]} {incr place} {
                    if {![dict exists $measured $source $place $inputEdge]} {
                        tidemark::fail "$cell [tidemark::tables::state_name $key]: point $source has no run at fit scale $place"
                    }
                    lassign [dict get $measured $source $place $inputEdge] delay transition
                    if {[string match cell_* $name]} {
                        lappend values [expr {$delay * 1e12 + $offset}]
                    } else {
                        lappend values [expr {$transition * $derate * 1e12}]
                    }
                }
                try {
                    set fit [tidemark::alpha::fit $xs $values $vdd {} $offset]
                } trap TIDEMARK {message} {
                    lappend failures "$cell [tidemark::tables::state_name $key] $name at slew\
                        [format %.6g [expr {[lindex $slews $i] * 1e9}]] ns, point $i $j: $message"
                    continue
                }
                dict set fit values $values
                dict set fit offset $offset
                dict set result $name $point $fit
            }
        }
    }
    return [list $result $failures]
}

# AGED TABLES
# At an age with scale S, each sub-grid point's fit gives its aged-minus-fresh
# difference in ps at x = S times the state's weight, interpolated over the
# whole grid in log slew and log load and added to the fresh table (ns).
proc tidemark::aged::aged_tables {grid fitState fresh scale} {
    set index1 [dict get $grid index_1]
    set index2 [dict get $grid index_2]
    set rows [dict get $fitState rows]
    set columns [dict get $fitState columns]
    set x [expr {$scale * [dict get $fitState weight]}]
    set result {}
    dict for {name fits} [dict get $fitState tables] {
        set matrix [lmap i $rows {
            lmap j $columns {
                if {![dict exists $fits [list $i $j]]} {
                    tidemark::fail "$name has no fit at sub-grid point $i $j"
                }
                tidemark::alpha::difference [dict get $fits [list $i $j]] $x
            }
        }]
        set difference [tidemark::alpha::difference_grid $index1 $index2 $rows $columns $matrix]
        dict set result $name [lmap freshRow [dict get $fresh $name] row $difference {
            lmap value $freshRow change $row {expr {$value + $change / 1e3}}
        }]
    }
    return $result
}

# HELD-OUT SESSIONS
# One session per arc state runs its held-out points on the aged netlist of
# the library, each point sized from the fresh table there. Points are
# {k k edge} with k the point's place in the list.
proc tidemark::aged::heldout_specs {job levels} {
    set netlist [dict get $job netlist]
    set cell [dict get $netlist cell]
    set grid [dict get $job grid]
    set index1 [dict get $grid index_1]
    set index2 [dict get $grid index_2]
    set specs {}
    dict for {key points} [dict get $job heldout] {
        set state [dict get $job fit states $key state]
        set fresh [dict get $job fresh $key tables]
        set slews {}
        set loads {}
        set asked {}
        set before {}
        set handed {}
        set place 0
        foreach point $points {
            lappend slews [expr {[dict get $point slew] * 1e-9}]
            lappend loads [expr {[dict get $point load] * 1e-12}]
            foreach inputEdge [tidemark::tables::input_edges $state] {
                set outputEdge [tidemark::tables::output_edge $state $inputEdge]
                set delay [expr {[lookup $index1 $index2 [dict get $fresh cell_$outputEdge] \
                    [dict get $point slew] [dict get $point load]] * 1e-9}]
                set transition [expr {[lookup $index1 $index2 [dict get $fresh ${outputEdge}_transition] \
                    [dict get $point slew] [dict get $point load]] * 1e-9 / [dict get $levels derate]}]
                if {$place == 0} {
                    dict set handed $inputEdge [list [format %.6g [expr {abs($delay) + $transition}]] \
                        [format %.6g $transition]]
                }
                dict set asked [list $place $place $inputEdge] {}
                dict set before [list $place $place $inputEdge] [sizing $inputEdge $delay $transition]
            }
            incr place
        }
        lappend specs [dict create dir [tidemark::store::run_dir heldout [dict get $job corner] $cell \
                [tidemark::tables::state_name $key]] \
            netlist $netlist path [dict get $job agedPath] key $key state $state \
            slews $slews loads $loads handed $handed asked $asked before $before cell $cell]
    }
    return $specs
}

# Judges every held-out point of a state: the aged table read there against
# the direct run, per table. Returns the judged points, each with its table
# and point.
proc tidemark::aged::judge_state {grid state points aged done levels} {
    set index1 [dict get $grid index_1]
    set index2 [dict get $grid index_2]
    set derate [dict get $levels derate]
    set judged {}
    set place 0
    foreach point $points {
        foreach inputEdge [tidemark::tables::input_edges $state] {
            set outputEdge [tidemark::tables::output_edge $state $inputEdge]
            if {![dict exists $done [list $place $place] $inputEdge]} {
                tidemark::fail "held-out point $place ($inputEdge) has no direct run"
            }
            lassign [dict get $done [list $place $place] $inputEdge] delay transition
            foreach name [list cell_$outputEdge ${outputEdge}_transition] \
                    direct [list [expr {$delay * 1e12}] [expr {$transition * $derate * 1e12}]] {
                set predicted [expr {1e3 * [lookup $index1 $index2 [dict get $aged $name] \
                    [dict get $point slew] [dict get $point load]]}]
                lappend judged [dict merge [tidemark::alpha::judge $direct $predicted] \
                    [dict create table $name point $point direct $direct predicted $predicted]]
            }
        }
        incr place
    }
    return $judged
}

# The input capacitance of a state's related pin from the charge of each
# whole edge at the fastest slew and lightest load, as the tables step takes
# it, from the held-out corner point there
proc tidemark::aged::capacitance {state points done vdd} {
    set place 0
    foreach point $points {
        if {[dict get $point kind] eq "corner" && [dict get $point i] == 0 && [dict get $point j] == 0} {
            set result {}
            foreach inputEdge [tidemark::tables::input_edges $state] {
                set charge [lindex [dict get $done [list $place $place] $inputEdge] 2]
                dict set result ${inputEdge}_capacitance [expr {abs($charge) / $vdd * 1e12}]
            }
            return $result
        }
        incr place
    }
    tidemark::fail "no held-out point lies at the fastest slew and lightest load"
}

# PLAN OF A FIT
# Per arc state: its switching devices and weight, the sub-grid and the
# points still to run. A disable is measured at the lightest load only, so
# its points run there and serve every load of the sub-grid.
proc tidemark::aged::plan {netlist states arcs grid weights} {
    set result {}
    dict for {key state} [tidemark::tables::arc_states $arcs] {
        set devices [switching $netlist $states $key]
        lassign [effective $devices $weights] weight source
        set rows [tidemark::alpha::subgrid_axis [llength [dict get $grid index_1]]]
        set columns [tidemark::alpha::subgrid_axis [llength [dict get $grid index_2]]]
        dict set result $key [dict create state $state devices $devices weight $weight source $source \
            rows $rows columns $columns]
    }
    return $result
}

# Points of a state's sub-grid, and those whose runs are still to come
proc tidemark::aged::todo {plan measured} {
    set points {}
    set todo {}
    set disable [expr {[dict get $plan state type] eq "three_state_disable"}]
    foreach i [dict get $plan rows] {
        foreach j [dict get $plan columns] {
            lappend points [list $i $j]
            set run [list $i [expr {$disable ? 0 : $j}]]
            if {![dict exists $measured $run] && ![dict exists $todo $run]} {
                dict set todo $run {}
            }
        }
    }
    return [dict replace $plan points $points todo $todo]
}

# STEP 6 FIT
# Writes each cell's fit at a corner for the ages given, whose shift
# records the age step wrote. A cell whose fit fails has its reasons in the
# file and no fitted tables, and the library step leaves it out.
proc tidemark::aged::fit_step {cornerName variants cells} {
    set corner [tidemark::corner $cornerName]
    set kit [tidemark::liberty::parse [tidemark::kit_file liberty $cornerName]]
    set header [tidemark::tables::library_header $kit $corner]
    set levels [tidemark::tables::levels $header [dict get $corner vdd]]
    set vdd [dict get $corner vdd]
    foreach cell $cells {
        file delete [tidemark::store::path fit $cell $cornerName fresh]
    }

    # jobs, but none for a cell whose grid leaves it out, which has no tables
    set jobs {}
    set lines {}
    foreach cell $cells {
        set grid [tidemark::tables::grid $cell $kit $cornerName]
        if {[dict exists $grid left_out]} {
            lappend lines "$cell: left out by its grid at $cornerName, so it has no tables to fit: [dict get $grid left_out]"
            continue
        }
        set pattern [pattern $cell $cornerName $variants]
        set scaleVolts [tidemark::alpha::scales [lmap {variant age} [dict get $pattern ages] {dict get $age scale}]]
        set largest [tcl::mathfunc::max {*}[lmap {variant age} [dict get $pattern ages] {dict get $age scale}]]
        set netlist [tidemark::store::read netlist $cell $cornerName fresh]
        set tables [tidemark::store::read tables $cell $cornerName fresh]
        set states [tidemark::store::read states $cell $cornerName fresh]
        set arcs [tidemark::store::read arcs $cell $cornerName fresh]
        set shifts [dict map {name weight} [dict get $pattern weights] {expr {$weight * $largest}}]
        set fitPath [tidemark::store::write spice $cell $cornerName fit [fit_netlist $netlist $shifts $largest]]
        set sources [sources $fitPath]
        set plan [plan $netlist $states $arcs [dict get $tables grid] [dict get $pattern weights]]
        dict set jobs $cell [dict create netlist $netlist grid [dict get $tables grid] \
            fresh [dict get $tables simulated] corner $corner vdd $vdd fitPath [file normalize $fitPath] sources $sources \
            scales [lmap volts $scaleVolts {expr {$volts / $largest}}] scaleVolts $scaleVolts largest $largest \
            pattern $pattern plan $plan measured {} transients 0 cpu 0.0]
    }

    set jobs [Measure $jobs $corner $header]

    # fits
    set failed {}
    dict for {cell job} $jobs {
        set failures [dict get $job failures]
        set fitted {}
        set residual 0.0
        if {[llength $failures] == 0} {
            lassign [axes [dict get $job grid]] - - slews
            dict for {key plan} [dict get $job plan] {
                lassign [fit_state $cell $key [dict get $plan state] $plan \
                    [dict get $job measured $key] [dict get $job scaleVolts] $levels $vdd $slews] fitTables own
                lappend failures {*}$own
                dict for {name fits} $fitTables {
                    dict for {point fit} $fits {
                        set residual [expr {max($residual, [dict get $fit residual])}]
                    }
                }
                dict set fitted $key [dict merge [dict remove $plan todo] \
                    [dict create tables $fitTables measured [dict get $job measured $key]]]
            }
        }
        if {[llength $failures] > 0} {
            lappend failed $cell
        }
        set pattern [dict get $job pattern]
        tidemark::store::write fit $cell $cornerName fresh [dict create cell $cell corner $cornerName vdd $vdd \
            weights [dict get $pattern weights] ages [dict get $pattern ages] largest [dict get $job largest] \
            scales [dict get $job scaleVolts] probabilities [dict get $pattern probabilities] \
            configuration [dict get $pattern configuration] parameters [dict get $pattern parameters] \
            temperature [dict get $pattern temperature] grid [dict get $job grid] states $fitted \
            failures $failures residual $residual passes 0 \
            transients [dict get $job transients] cpu [dict get $job cpu]]
        if {[llength $failures] > 0} {
            lappend lines "$cell: FAILED: [lindex $failures 0][expr {[llength $failures] > 1 ? " ([llength $failures] failures)" : ""}]"
        } else {
            set bounds [Sides $fitted]
            lappend lines [format "%s: %d arc states fitted, worst residual %.3f ps, %d of %d fits on the near\
                bound and %d on the far, %d transients, %.1f s CPU" $cell [dict size $fitted] $residual \
                [dict get $bounds near] [dict get $bounds fits] [dict get $bounds far] \
                [dict get $job transients] [dict get $job cpu]]
        }
    }
    return [list $lines $failed]
}

# Runs the points still to come of every job's plan, in one pool, and
# gathers them into each job's measured values, {i j} -> place -> edge.
# A failed session fails its cell's fit.
proc tidemark::aged::Measure {jobs corner header} {
    set levels [tidemark::tables::levels $header [dict get $corner vdd]]
    set specs {}
    dict for {cell job} $jobs {
        dict set jobs $cell failures {}
        set plan [dict map {key entry} [dict get $job plan] {
            set measured [expr {[dict exists $job measured $key] ? [dict get $job measured $key] : {}}]
            todo $entry $measured
        }]
        dict set jobs $cell plan $plan
        lappend specs {*}[fit_specs [dict get $jobs $cell] $levels]
    }
    set results [sessions $specs $corner $header]
    foreach spec $specs {
        set cell [dict get $spec cell]
        set outcome [dict get $results [dict get $spec dir]]
        if {[dict exists $outcome failed]} {
            dict lappend jobs $cell failures "[tidemark::tables::state_name [dict get $spec key]]: [dict get $outcome failed]"
            continue
        }
        set key [dict get $spec key]
        dict for {id edges} [dict get $outcome done] {
            lassign $id place
            dict for {edge values} $edges {
                dict set jobs $cell measured $key [dict get $spec point] $place $edge $values
            }
        }
        dict set jobs $cell transients [expr {[dict get $jobs $cell transients] + [dict get $outcome transients]}]
        dict set jobs $cell cpu [expr {[dict get $jobs $cell cpu] + [dict get $outcome cpu]}]
    }
    return $jobs
}

# AGED LIBRARY
# The age's shift record must scale the fit's pattern, and its scale must lie
# inside the fitted range.
proc tidemark::aged::age_scale {cell cornerName variant fit} {
    set pattern [pattern $cell $cornerName [list $variant]]
    dict for {name weight} [dict get $pattern weights] {
        if {![dict exists $fit weights $name] || abs($weight - [dict get $fit weights $name]) > 1e-9} {
            tidemark::fail "$cell: the shift pattern of $variant at $cornerName differs from the fit's at $name"
        }
    }
    foreach key {probabilities configuration parameters temperature} {
        if {[dict get $pattern $key] ne [dict get $fit $key]} {
            tidemark::fail "$cell: $variant at $cornerName and the fit differ in $key"
        }
    }
    set scale [dict get $pattern ages $variant scale]
    set top [lindex [dict get $fit scales] end]
    if {$scale > $top} {
        tidemark::fail [format "%s: the largest shift of %s, %.3f mV, lies past the fitted range (up to %.3f mV)" \
            $cell $variant [expr {$scale * 1e3}] [expr {$top * 1e3}]]
    }
    return [list $scale $pattern]
}

# Aged tables of every state of a fitted cell at a scale
proc tidemark::aged::cell_tables {fit fresh scale} {
    set result {}
    dict for {key fitState} [dict get $fit states] {
        dict set result $key [aged_tables [dict get $fit grid] $fitState [dict get $fresh $key tables] $scale]
    }
    return $result
}

# Denser sub-grid of a state after misses, or nothing when it can grow no
# further
proc tidemark::aged::denser {grid fitState misses} {
    set index1 [dict get $grid index_1]
    set index2 [dict get $grid index_2]
    set slewPlaces {}
    set loadPlaces {}
    foreach miss $misses {
        set point [dict get $miss point]
        if {[dict get $point kind] ni {corner grid}} {
            set k [tidemark::tables::interval $index1 [dict get $point slew]]
            lappend slewPlaces [list $k [expr {$k + 1}]]
            set k [tidemark::tables::interval $index2 [dict get $point load]]
            lappend loadPlaces [list $k [expr {$k + 1}]]
        } else {
            lappend slewPlaces [dict get $point i]
            lappend loadPlaces [dict get $point j]
        }
    }
    set rows [tidemark::alpha::denser [llength $index1] [dict get $fitState rows] $slewPlaces]
    set columns [tidemark::alpha::denser [llength $index2] [dict get $fitState columns] $loadPlaces]
    if {$rows eq [dict get $fitState rows] && $columns eq [dict get $fitState columns]} {
        return {}
    }
    return [list $rows $columns]
}

# LISTED HELD-OUT POINTS
# The rows of config/heldout.tcl for one library, by cell. Each row gets the
# state keys of the arc it names and its point, which joins the held-out
# points of every one of those states. A row that names no arc of its cell,
# or a point outside the grid, fails.
namespace eval tidemark::aged {
    variable listed_keys {library cell related_pin when table slew load}
}

proc tidemark::aged::listed_rows {name jobs} {
    variable listed_keys
    set path [file join [tidemark::config_dir] heldout.tcl]
    set config [tidemark::config heldout]
    if {![dict exists $config listed] || ![string is list [dict get $config listed]]} {
        tidemark::fail "$path: no list named listed"
    }
    set result {}
    set number 0
    foreach row [dict get $config listed] {
        incr number
        set what "$path row $number"
        if {![string is list $row] || [llength $row] % 2 || [lsort [dict keys $row]] ne [lsort $listed_keys]} {
            tidemark::fail "$what: a row holds exactly the keys [join $listed_keys {, }]"
        }
        if {[dict get $row table] ni {cell_rise rise_transition cell_fall fall_transition}} {
            tidemark::fail "$what: '[dict get $row table]' is not a delay or transition table"
        }
        foreach {key quantity} {slew slew load load} {
            set value [dict get $row $key]
            if {![string is double -strict $value] || !($value > 0.0 && $value < Inf)} {
                tidemark::fail "$what: $key '$value' is not a positive $quantity"
            }
        }
        if {[dict get $row library] ne $name} continue
        set cell [dict get $row cell]
        if {![dict exists $jobs $cell]} {
            dict lappend result $cell [dict merge $row [dict create number $number keys {}]]
            continue
        }
        set job [dict get $jobs $cell]
        set found {}
        foreach arc [dict get $job arcs arcs] {
            if {[dict get $arc related_pin] eq [dict get $row related_pin] && [dict get $arc timing_type] eq "combinational"
                    && [tidemark::arcs::same_when [dict get $arc when] [dict get $row when]]} {
                lappend found $arc
            }
        }
        if {[llength $found] != 1} {
            tidemark::fail "$what: $cell has [llength $found] combinational arcs from [dict get $row related_pin] with\
                when '[dict get $row when]', not one"
        }
        set arc [lindex $found 0]
        set keys [lmap state [dict get $arc states] {
            list [dict get $arc pin] [dict get $arc related_pin] [dict get $state side] combinational
        }]
        set grid [dict get $job grid]
        foreach {axis index value} [list slew [dict get $grid index_1] [dict get $row slew] \
                load [dict get $grid index_2] [dict get $row load]] {
            if {$value < [lindex $index 0] || $value > [lindex $index end]} {
                tidemark::fail "$what: $axis $value lies outside $cell's grid, [lindex $index 0] to [lindex $index end]"
            }
        }
        dict lappend result $cell [dict merge $row [dict create number $number keys $keys]]
    }
    return $result
}

proc tidemark::aged::listed_point {grid row} {
    set positions {}
    foreach index [list [dict get $grid index_1] [dict get $grid index_2]] value [list [dict get $row slew] [dict get $row load]] {
        set k [lsearch -exact -real $index $value]
        if {$k < 0} {
            set k [tidemark::tables::interval $index $value]
            set k [list $k [expr {$k + 1}]]
        }
        lappend positions $k
    }
    return [dict create kind listed slew [dict get $row slew] load [dict get $row load] \
        position1 [lindex $positions 0] position2 [lindex $positions 1]]
}

# A row's table as a timing tool reads it, the greatest over the arc's states
# at each grid point read bilinearly, against the slowest direct run there.
proc tidemark::aged::judge_listed {grid row aged direct heldout fitStates levels} {
    set name [dict get $row table]
    set scale [expr {[string match *_transition $name] ? 1e12 * [dict get $levels derate] : 1e12}]
    set column [expr {[string match *_transition $name] ? 1 : 0}]
    set edge [expr {[string match *rise* $name] ? "rise" : "fall"}]
    set matrix {}
    set slowest {}
    foreach key [dict get $row keys] {
        set table [dict get $aged $key $name]
        if {$matrix eq {}} {
            set matrix $table
        } else {
            set matrix [lmap mine $matrix other $table {lmap a $mine b $other {expr {max($a, $b)}}}]
        }
        set place [lsearch -exact [lmap point [dict get $heldout $key] {
            expr {[dict get $point kind] eq "listed" ? [list [dict get $point slew] [dict get $point load]] : {}}
        }] [list [dict get $row slew] [dict get $row load]]]
        set state [dict get $fitStates $key state]
        set inputEdge {}
        foreach candidate {rise fall} {
            if {[tidemark::tables::output_edge $state $candidate] eq $edge} {
                set inputEdge $candidate
            }
        }
        if {$place < 0 || ![dict exists $direct $key [list $place $place] $inputEdge]} {
            tidemark::fail "listed point [dict get $row number] has no direct run on [tidemark::tables::state_name $key]"
        }
        set value [expr {[lindex [dict get $direct $key [list $place $place] $inputEdge] $column] * $scale}]
        if {$slowest eq {} || $value > $slowest} {
            set slowest $value
        }
    }
    set predicted [expr {1e3 * [lookup [dict get $grid index_1] [dict get $grid index_2] $matrix \
        [dict get $row slew] [dict get $row load]]}]
    return [dict merge [tidemark::alpha::judge $slowest $predicted] [dict create direct $slowest predicted $predicted]]
}

proc tidemark::aged::listed_text {cell row judged} {
    set arc "[dict get $row related_pin] to [lindex [dict get $row keys] 0 0]"
    if {[dict get $row when] ne ""} {
        append arc " when [dict get $row when]"
    }
    return [format "%s: listed point %d, %s %s at %.4g ns, %.4g pF: table %.2f ps, slowest direct %.2f ps (%+.2f ps, %.2f of\
        the bound)%s" $cell [dict get $row number] $arc [dict get $row table] [dict get $row slew] [dict get $row load] \
        [dict get $judged predicted] [dict get $judged direct] [dict get $judged error] [dict get $judged over] \
        [expr {[dict get $judged miss] ? ", past 5% or 2 ps" : ""}]]
}

# STEP 6 LIBRARY AT AN AGE
# Aged tables from each cell's fit, held-out points run on the aged netlist,
# a denser sub-grid for a state that misses (at most passes times), and
# leakage and pin capacitance measured again on the aged netlist. A cell that
# still misses is left out with its worst error. A cell left out of the
# fresh library is checked and reported, and left out too. A missing fit
# fails the step and writes no library.
proc tidemark::aged::library_step {cornerName variant cells} {
    variable passes
    set corner [tidemark::corner $cornerName $variant]
    set fresh [tidemark::corner $cornerName]
    set vdd [dict get $corner vdd]
    set name [tidemark::store::library $cornerName $variant]
    file delete [tidemark::store::path library {} $cornerName $variant] \
        [tidemark::store::path left_out {} $cornerName $variant]
    set kit [tidemark::liberty::parse [tidemark::kit_file liberty $cornerName]]
    set header [tidemark::tables::library_header $kit $fresh]
    set levels [tidemark::tables::levels $header $vdd]
    set leftOut [dict get [tidemark::corner_table] left_out]
    set lines {}
    set report {}

    # inputs, all read before any run
    set jobs {}
    set dropped {}
    foreach cell $cells {
        set grid [tidemark::tables::grid $cell $kit $cornerName]
        if {[dict exists $grid left_out]} {
            dict set dropped $cell "left out by its grid at $cornerName: [dict get $grid left_out]"
            continue
        }
        if {![file exists [tidemark::store::path fit $cell $cornerName fresh]]} {
            tidemark::fail "$cell has no fit at $cornerName ([tidemark::store::path fit $cell $cornerName fresh] is\
                missing), so no aged library of $cornerName can be written"
        }
        set fit [tidemark::store::read fit $cell $cornerName fresh]
        lassign [age_scale $cell $cornerName $variant $fit] scale pattern
        if {[llength [dict get $fit failures]] > 0} {
            dict set dropped $cell "its fit failed: [lindex [dict get $fit failures] 0]"
            continue
        }
        set tables [tidemark::store::read tables $cell $cornerName fresh]
        set netlist [tidemark::store::read netlist $cell $cornerName fresh]
        set agedPath [file normalize [tidemark::store::read spice $cell $cornerName $variant]]
        set grid [dict get $fit grid]
        if {$grid ne [dict get $tables grid]} {
            tidemark::fail "$cell: the fit's grid at $cornerName is not that of the fresh tables"
        }
        set heldout {}
        dict for {key fitState} [dict get $fit states] {
            dict set heldout $key [tidemark::alpha::heldout_points [dict get $grid index_1] [dict get $grid index_2] \
                [dict get $fitState rows] [dict get $fitState columns]]
        }
        dict set jobs $cell [dict create netlist $netlist grid $grid fresh [dict get $tables simulated] \
            fit $fit scale $scale pattern $pattern corner $corner agedPath $agedPath heldout $heldout \
            arcs [tidemark::store::read arcs $cell $cornerName fresh] transients 0 cpu 0.0]
    }

    # listed points join the held-out points of their arc's states
    set listed [listed_rows $name $jobs]
    dict for {cell rows} $listed {
        if {![dict exists $jobs $cell]} continue
        foreach row $rows {
            set point [listed_point [dict get $jobs $cell grid] $row]
            foreach key [dict get $row keys] {
                set points [dict get $jobs $cell heldout $key]
                dict set jobs $cell heldout $key [linsert $points end $point]
            }
        }
    }

    # held-out runs
    set specs {}
    dict for {cell job} $jobs {
        lappend specs {*}[heldout_specs $job $levels]
    }
    set results [sessions $specs $corner $header]
    foreach spec $specs {
        set cell [dict get $spec cell]
        set outcome [dict get $results [dict get $spec dir]]
        if {[dict exists $outcome failed]} {
            dict set dropped $cell "a held-out run failed: [dict get $outcome failed]"
            dict unset jobs $cell
            continue
        }
        if {![dict exists $jobs $cell]} continue
        dict set jobs $cell direct [dict get $spec key] [dict get $outcome done]
        dict set jobs $cell transients [expr {[dict get $jobs $cell transients] + [dict get $outcome transients]}]
        dict set jobs $cell cpu [expr {[dict get $jobs $cell cpu] + [dict get $outcome cpu]}]
    }

    # judge, and fit denser where a state misses
    set fitRuns {}
    for {set pass 0} {1} {incr pass} {
        set denser {}
        dict for {cell job} $jobs {
            set aged [cell_tables [dict get $job fit] [dict get $job fresh] [dict get $job scale]]
            dict set jobs $cell aged $aged
            set judged {}
            set missing {}
            dict for {key points} [dict get $job heldout] {
                set fitState [dict get $job fit states $key]
                set state [dict get $fitState state]
                set own [judge_state [dict get $job grid] $state $points [dict get $aged $key] \
                    [dict get $job direct $key] $levels]
                set own [lmap item $own {dict merge $item [dict create key $key cell $cell]}]
                lappend judged {*}$own
                set misses [lmap item $own {if {![dict get $item miss]} continue; set item}]
                if {[llength $misses] == 0 || $pass >= $passes} continue
                set grown [denser [dict get $job grid] $fitState $misses]
                if {[llength $grown] > 0} {
                    dict set denser $cell $key $grown
                }
            }
            dict set jobs $cell judged $judged
        }
        if {[dict size $denser] == 0} break
        set refit [Denser $jobs $denser $corner $header $levels $vdd]
        set jobs [dict get $refit jobs]
        lappend fitRuns {*}[dict get $refit lines]
    }

    # listed points, judged on the arc's table
    set listedMiss {}
    dict for {cell rows} $listed {
        foreach row $rows {
            if {![dict exists $jobs $cell]} {
                set why [expr {[dict exists $dropped $cell] ? [dict get $dropped $cell] : "not given to this run"}]
                lappend report "$cell: listed point [dict get $row number] not judged, the cell is left out: $why"
                continue
            }
            set job [dict get $jobs $cell]
            set judged [judge_listed [dict get $job grid] $row [dict get $job aged] [dict get $job direct] \
                [dict get $job heldout] [dict get $job fit states] $levels]
            lappend report [listed_text $cell $row $judged]
            if {[dict get $judged miss] && ![dict exists $listedMiss $cell]} {
                dict set listedMiss $cell [string range [listed_text $cell $row $judged] [string length "$cell: "] end]
            }
        }
    }

    # aged leakage, pin capacitance and the library entries. A cell that the
    # corner table leaves out goes to the left-out library when it passes.
    set entries {}
    set aside {}
    set transients 0
    set cpu 0.0
    set derate {}
    dict for {cell job} $jobs {
        set worst [tidemark::alpha::worst [dict get $job judged]]
        lappend report [Worst $cell $worst [dict get $job fit]]
        lappend derate {*}[Derate $cell $job]
        set target entries
        if {[dict exists $leftOut $cornerName $cell]} {
            dict set dropped $cell "left out of the fresh library at $cornerName: [dict get $leftOut $cornerName $cell]"
            set target aside
        }
        if {[dict exists $listedMiss $cell]} {
            dict set dropped $cell [dict get $listedMiss $cell]
            continue
        }
        if {[dict get $worst miss]} {
            dict set dropped $cell [format "held-out %s %s at %.4g ns, %.4g pF: aged table %.2f ps, direct run %.2f ps\
                (%+.2f ps, %+.1f%%, %.2f of the bound)" [tidemark::tables::state_name [dict get $worst key]] \
                [dict get $worst table] [dict get $worst point slew] [dict get $worst point load] \
                [dict get $worst predicted] [dict get $worst direct] [dict get $worst error] [dict get $worst percent] \
                [dict get $worst over]]
            continue
        }
        try {
            set entry [Entry $cell $job $corner $header $levels]
        } trap TIDEMARK {message} {
            dict set dropped $cell "aged leakage or capacitance failed: $message"
            continue
        }
        dict set $target $cell [dict get $entry entry]
        incr transients [expr {[dict get $job transients] + [dict get $entry transients]}]
        set cpu [expr {$cpu + [dict get $job cpu] + [dict get $entry cpu]}]
    }

    dict for {cell reason} $dropped {
        lappend lines "$cell: left out of $name: $reason"
    }
    if {[dict size $entries] == 0} {
        lappend lines "library: no cell passed at $name, so no library is written"
        return [list 1 $lines $report $derate]
    }
    set overall [tidemark::alpha::worst [concat {*}[lmap {cell job} $jobs {dict get $job judged}]]]
    set fitCpu 0.0
    set fitTransients 0
    dict for {cell job} $jobs {
        set fitCpu [expr {$fitCpu + [dict get $job fit cpu]}]
        incr fitTransients [dict get $job fit transients]
    }
    tidemark::write_file [tidemark::store::folder aged $name.dict] [list library $name \
        worst [list cell [dict get $overall cell] state [tidemark::tables::state_name [dict get $overall key]] \
            table [dict get $overall table] error [dict get $overall error] percent [dict get $overall percent] \
            over [dict get $overall over]] \
        left_out $dropped transients $transients cpu $cpu fit_transients $fitTransients fit_cpu $fitCpu]\n
    set shift [tidemark::store::read shift [lindex [dict keys $entries] 0] $cornerName $variant]
    set library [dict create name [tidemark::tables::library_name $corner] comment [Comment $shift $entries $cornerName $variant] \
        header [Header $header $corner] cells $entries]
    set path [tidemark::store::write library {} $cornerName $variant $library]
    lappend lines {*}$fitRuns [format "library: %s holds %d cells; held-out and aged runs %d transients, %.1f s CPU" \
        $path [dict size $entries] $transients $cpu]
    if {[dict size $aside] > 0} {
        set asidePath [tidemark::store::write left_out {} $cornerName $variant [dict merge $library [dict create \
            name [tidemark::tables::library_name $corner]_left_out cells $aside]]]
        lappend lines "library: $asidePath holds the left-out [join [dict keys $aside] {, }] for our own checks"
    }
    return [list 0 $lines $report $derate]
}

# DERATE REPORT
# Per arc state and output edge: fresh and aged delay at the grid centre
# (the middle index of each axis, the lower of two), their ratio, the fit of
# the sub-grid point nearest the centre with the effective shift at this
# age, the state's worst fit residual and its worst held-out point. Alpha
# and Vth0 are fit parameters, and a fit on a bound of its box says so.
proc tidemark::aged::Derate {cell job} {
    set grid [dict get $job grid]
    set centre [list [expr {([llength [dict get $grid index_1]] - 1) / 2}] \
        [expr {([llength [dict get $grid index_2]] - 1) / 2}]]
    set lines {}
    dict for {key fitState} [dict get $job fit states] {
        set state [dict get $fitState state]
        set nearest [Nearest $grid $fitState $centre]
        set x [expr {[dict get $job scale] * [dict get $fitState weight]}]
        set judged [lmap item [dict get $job judged] {
            if {[dict get $item key] ne $key} continue
            set item
        }]
        foreach inputEdge [tidemark::tables::input_edges $state] {
            set outputEdge [tidemark::tables::output_edge $state $inputEdge]
            set name cell_$outputEdge
            set fresh [expr {1e3 * [lindex [dict get $job fresh $key tables $name] {*}$centre]}]
            set aged [expr {1e3 * [lindex [dict get $job aged $key $name] {*}$centre]}]
            set fit [dict get $fitState tables $name $nearest]
            set residual 0.0
            foreach table [list $name ${outputEdge}_transition] {
                dict for {point one} [dict get $fitState tables $table] {
                    set residual [expr {max($residual, [dict get $one residual])}]
                }
            }
            set own [lmap item $judged {
                if {[dict get $item table] ni [list $name ${outputEdge}_transition]} continue
                set item
            }]
            set worst [tidemark::alpha::worst $own]
            lappend lines [list $cell [tidemark::tables::state_name $key] $outputEdge \
                [format %.2f $fresh] [format %.2f $aged] \
                [expr {$fresh == 0.0 ? "-" : [format %.4f [expr {$aged / $fresh}]]}] \
                [format %.4g [dict get $fit alpha]] [format %.4f [dict get $fit Vth0]] \
                [format %.3f [expr {1e3 * $x}]] [expr {[dict get $fit bound] eq "" ? "-" : [dict get $fit bound]}] \
                [format %.3f $residual] [format %+.2f [dict get $worst error]] [format %.2f [dict get $worst over]]]
        }
    }
    return $lines
}

# Fits of the states in all, and those on the near and far bounds
proc tidemark::aged::Sides {states} {
    set counts {fits 0 near 0 far 0}
    dict for {key entry} $states {
        dict for {name fits} [dict get $entry tables] {
            dict for {point one} $fits {
                dict incr counts fits
                if {[dict get $one bound] ne ""} {
                    dict incr counts [dict get $one bound]
                }
            }
        }
    }
    return $counts
}

# The sub-grid point nearest a grid point in index position, scaled to 0..1
# on each axis, ties going to the lower indices
proc tidemark::aged::Nearest {grid fitState point} {
    set spans [list [expr {max(1, [llength [dict get $grid index_1]] - 1)}] \
        [expr {max(1, [llength [dict get $grid index_2]] - 1)}]]
    set best {}
    foreach i [dict get $fitState rows] {
        foreach j [dict get $fitState columns] {
            set distance [expr {(($i - [lindex $point 0]) / double([lindex $spans 0])) ** 2
                + (($j - [lindex $point 1]) / double([lindex $spans 1])) ** 2}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance [list $i $j]]
            }
        }
    }
    return [lindex $best 1]
}

# Derate report text, one line per arc state and output edge
proc tidemark::aged::derate_text {rows} {
    set lines [list [format "%-16s %-28s %-4s %10s %10s %7s %8s %8s %8s %5s %8s %9s %6s" cell "arc state" edge \
        "fresh ps" "aged ps" ratio alpha "Vth0 V" "dVth mV" bound "resid ps" "held ps" "/bound"]]
    foreach row $rows {
        lappend lines [format "%-16s %-28s %-4s %10s %10s %7s %8s %8s %8s %5s %8s %9s %6s" {*}$row]
    }
    return [join $lines \n]
}

# The fresh header under the aged library's own condition name
proc tidemark::aged::Header {header corner} {
    set name [tidemark::store::library [dict get $corner name] [dict get $corner variant]]
    dict set header operating_conditions name $name
    dict set header default_operating_conditions $name
    return $header
}

proc tidemark::aged::Comment {shift entries cornerName variant} {
    set parameters [dict get $shift parameters]
    set model [dict get $shift model]
    set probabilities {}
    foreach cell [dict keys $entries] {
        set record [tidemark::store::read shift $cell $cornerName $variant]
        dict for {pin value} [dict get $record probabilities] {
            if {$value != 0.5} {
                lappend probabilities "$cell $pin $value"
            }
        }
    }
    set text [format "Aged by tide-mark at %s: BTI reaction-diffusion model, dVth = A (C t)^n exp(-R (1 - duty) / duty),\
        C = exp(-Ea / kT) / T0, n = %s, Ea = %s eV; A_nbti = %s V, A_pbti = %s V, T0 = %s s and R = %s are assumed values,\
        because the kit carries no ageing data; age %s years at %s C; input probability %s;\
        extrapolated: %s. Delays and slews are the fresh tables plus the difference of a fit per arc of the\
        alpha-power law with a linear term, checked against direct runs on the aged netlist at held-out points." \
        $cornerName [format %.6g [dict get $model n]] [dict get $model Ea] [dict get $parameters A_nbti] [dict get $parameters A_pbti] \
        [dict get $parameters T0] [dict get $parameters R] [dict get $shift age] [dict get $shift temperature] \
        [expr {[llength $probabilities] ? "0.5 except [join $probabilities {, }]" : "0.5 on every input"}] \
        [expr {[dict get $shift extrapolated] ? "yes ([join [dict get $shift extrapolations] {; }])" : "no"}]]
    return $text
}

# A fit on a bound of its box is counted, because its Vth0 and alpha are
# fit parameters there and not device properties.
proc tidemark::aged::Worst {cell worst fit} {
    set bounds [Sides [dict get $fit states]]
    return [format "%s: worst held-out %s %s at %.4g ns, %.4g pF: aged table %.2f ps, direct %.2f ps (%+.2f ps, %+.2f%%,\
        %.2f of the bound); worst fit residual %.3f ps; fits on the near bound %d, on the far %d; sub-grid passes %d" \
        $cell [tidemark::tables::state_name [dict get $worst key]] [dict get $worst table] [dict get $worst point slew] \
        [dict get $worst point load] [dict get $worst predicted] [dict get $worst direct] [dict get $worst error] \
        [dict get $worst percent] [dict get $worst over] [dict get $fit residual] [dict get $bounds near] \
        [dict get $bounds far] [dict get $fit passes]]
}

# Runs the new sub-grid points of the states that missed, fits them and
# writes the grown fit. Returns the jobs with their fits and aged tables
# renewed, and a line per cell.
proc tidemark::aged::Denser {jobs denser corner header levels vdd} {
    set cornerName [dict get $corner name]
    set fresh [tidemark::corner $cornerName]
    set fitJobs {}
    dict for {cell grown} $denser {
        set job [dict get $jobs $cell]
        set fit [dict get $job fit]
        set largest [dict get $fit largest]
        set fitPath [tidemark::store::read spice $cell $cornerName fit]
        set plan {}
        set measured {}
        dict for {key sizes} $grown {
            lassign $sizes rows columns
            set entry [dict get $fit states $key]
            dict set plan $key [dict create state [dict get $entry state] weight [dict get $entry weight] \
                rows $rows columns $columns]
            dict set measured $key [dict get $entry measured]
        }
        dict set fitJobs $cell [dict create netlist [dict get $job netlist] grid [dict get $fit grid] \
            fresh [dict get $job fresh] corner $fresh vdd $vdd \
            fitPath [file normalize $fitPath] sources [sources $fitPath] \
            scales [lmap volts [dict get $fit scales] {expr {$volts / $largest}}] plan $plan measured $measured \
            transients 0 cpu 0.0]
    }
    set fitJobs [Measure $fitJobs $fresh $header]

    set lines {}
    dict for {cell fitJob} $fitJobs {
        set job [dict get $jobs $cell]
        set fit [dict get $job fit]
        set failures [dict get $fitJob failures]
        lassign [axes [dict get $fit grid]] - - slews
        if {[llength $failures] == 0} {
            dict for {key plan} [dict get $fitJob plan] {
                lassign [fit_state $cell $key [dict get $plan state] $plan \
                    [dict get $fitJob measured $key] [dict get $fit scales] $levels $vdd $slews] fitTables own
                lappend failures {*}$own
                dict set fit states $key rows [dict get $plan rows]
                dict set fit states $key columns [dict get $plan columns]
                dict set fit states $key tables $fitTables
                dict set fit states $key measured [dict get $fitJob measured $key]
            }
        }
        if {[llength $failures] > 0} {
            tidemark::fail "$cell: the denser fit failed: [lindex $failures 0]"
        }
        set residual 0.0
        dict for {key entry} [dict get $fit states] {
            dict for {name fits} [dict get $entry tables] {
                dict for {point one} $fits {
                    set residual [expr {max($residual, [dict get $one residual])}]
                }
            }
        }
        dict set fit residual $residual
        dict incr fit passes
        dict set fit transients [expr {[dict get $fit transients] + [dict get $fitJob transients]}]
        dict set fit cpu [expr {[dict get $fit cpu] + [dict get $fitJob cpu]}]
        tidemark::store::write fit $cell $cornerName fresh $fit
        dict set jobs $cell fit $fit
        lappend lines [format "%s: denser sub-grid for %s, %d transients, %.1f s CPU" $cell \
            [join [lmap key [dict keys [dict get $denser $cell]] {tidemark::tables::state_name $key}] {, }] \
            [dict get $fitJob transients] [dict get $fitJob cpu]]
    }
    return [dict create jobs $jobs lines $lines]
}

# The aged cell: DC states and leakage of the aged netlist, the related
# pins' capacitance from the held-out corner runs, a three-state output's
# capacitance from its own decks on the aged netlist, and the aged tables.
proc tidemark::aged::Entry {cell job corner header levels} {
    set netlist [dict get $job netlist]
    set vdd [dict get $corner vdd]
    set result [tidemark::function::run $netlist [dict get $corner name] [dict get $corner variant] [dict get $job agedPath]]
    set states [dict remove $result cpu]
    set cpu [dict get $result cpu]
    set simulated {}
    dict for {key points} [dict get $job heldout] {
        set state [dict get $job fit states $key state]
        set tables [dict get $job aged $key]
        if {[dict get $state type] eq "three_state_disable"} {
            tidemark::threestate::disable_check $tables [dict get $job grid index_1]
        }
        dict set simulated $key [dict merge [dict create tables $tables] \
            [capacitance $state $points [dict get $job direct $key] $vdd]]
    }
    set outputs [tidemark::threestate::output_capacitance [dict create netlist $netlist path [dict get $job agedPath] \
        grid [dict get $job grid]] $states $corner $header]
    set transients 0
    if {[dict size $outputs]} {
        set transients [dict get $outputs transients]
        set cpu [expr {$cpu + [dict get $outputs cpu]}]
    }
    lassign [tidemark::liberty::lef_size [tidemark::kit_file lef] $cell] width height
    set entry [tidemark::tables::cell_entry $netlist $states [dict get $job arcs] $simulated [dict get $job grid] \
        [expr {$width * $height}] [expr {[dict size $outputs] ? [dict get $outputs pins] : {}}]]
    return [dict create entry $entry transients $transients cpu $cpu]
}
