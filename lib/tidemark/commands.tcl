# Each step takes the options that bin/tidemark parsed and returns its exit
# status. Project errors leave a step as errors, for bin/tidemark to print.

# STEP 1 NETLIST
# The outputs of an earlier run are deleted first, so that a cell that now
# fails leaves nothing a later step would read. Nothing is written for a cell
# until its switch networks are found. The kit's netlist is the fresh one.
proc tidemark::netlist_cmd {options} {
    set corner [dict get $options corner]
    foreach cell [dict get $options cells] {
        file delete [store::path netlist $cell $corner fresh] [store::path spice $cell $corner fresh]
    }
    set lines {}
    foreach cell [dict get $options cells] {
        set netlist [cdl::load $cell]
        set networks [switch::networks $netlist]
        store::write netlist $cell $corner fresh $netlist
        store::write spice $cell $corner fresh [cdl::spice_text $netlist]
        lappend lines "$cell: [llength [dict keys [dict get $netlist devices]]] devices, CDL and SPICE views agree"
        dict for {node network} $networks {
            lappend lines "  $node  pull-up [dict get $network pullup]  pull-down [dict get $network pulldown]"
        }
    }
    puts [join $lines \n]
    return 0
}

# STEP 1 FUNCTION
proc tidemark::function_cmd {options} {
    set corner [dict get $options corner]
    set variant [dict get $options variant]
    set failed 0
    set sessions 0
    set cpu 0.0
    foreach cell [dict get $options cells] {
        set netlist [store::read netlist $cell $corner $variant]
        set path [store::read spice $cell $corner $variant]
        try {
            set result [function::run $netlist $corner $variant $path]
        } trap TIDEMARK {message} {
            puts "$cell: FAILED: $message"
            set failed 1
            continue
        }
        set text {}
        dict for {pin logic} [dict get $result logic] {
            lappend text "$pin = [dict get $logic function]"
            if {[dict exists $logic three_state]} {
                lappend text "three_state $pin = [dict get $logic three_state]"
            }
        }
        puts "$cell: [join $text {, }]; DC and switch level agree in [dict size [dict get $result states]] states"
        incr sessions
        set cpu [expr {$cpu + [dict get $result cpu]}]
    }
    puts [format "function: %d ngspice sessions, %.1f s CPU" $sessions $cpu]
    return $failed
}

# STEP 2 ARCS
proc tidemark::arcs_cmd {options} {
    set corner [dict get $options corner]
    set variant [dict get $options variant]
    set mismatches {}
    if {[dict get $options kit]} {
        set kit [liberty::parse [kit_file liberty $corner]]
    }
    foreach cell [dict get $options cells] {
        file delete [store::path arcs $cell $corner $variant]
        set netlist [store::read netlist $cell $corner $variant]
        set states [store::read states $cell $corner $variant]
        set truth {}
        dict for {values state} [dict get $states states] {
            dict set truth $values [dict get $state outputs]
        }
        set arcs [arcs::discover $netlist $truth]
        store::write arcs $cell $corner $variant $arcs
        foreach arc [dict get $arcs arcs] {
            set when [dict get $arc when]
            puts "$cell: [dict get $arc related_pin] -> [dict get $arc pin] [dict get $arc timing_type]\
                [dict get $arc timing_sense][expr {$when ne {} ? " when $when" : ""}] ([llength [dict get $arc states]] states)"
        }
        foreach entry [dict get $arcs dropped] {
            foreach class [dict get $entry classes] {
                puts "$cell: [dict get $entry related_pin] -> [dict get $entry pin] when [dict get $class when]\
                    (count [dict get $class count]) is covered by the default arc only"
            }
        }
        if {[dict get $options kit]} {
            set lines [arcs::agree $arcs [liberty::arcs $kit $cell] $cell]
            lappend mismatches {*}$lines
            puts "$cell: arc agreement with the kit: [expr {[llength $lines] ? "[llength $lines] mismatches" : "agrees"}]"
        }
    }
    foreach line $mismatches {
        puts "MISMATCH $line"
    }
    return [expr {[llength $mismatches] > 0}]
}

# STEP 4 STRESS MAP
# Reads step 1's fresh operating points. --probability PIN=VALUE sets the
# input of that name in every cell given that has it, over config/bti.tcl.
# Every option and the configuration are checked against the cells'
# netlists before an earlier map is deleted, so a bad option leaves the
# build as it was. The report names the command line that made it.
proc tidemark::stress_cmd {options} {
    set corner [dict get $options corner]
    set cells [dict get $options cells]
    set parameters [bti::parameters]
    set overrides [ProbabilityOptions $options]
    set used {}
    set netlists {}
    set probabilities {}
    foreach cell $cells {
        set netlist [store::read netlist $cell $corner fresh]
        dict set netlists $cell $netlist
        set mine [dict filter $overrides script {pin value} {expr {$pin in [dict get $netlist inputs]}}]
        lappend used {*}[dict keys $mine]
        dict set probabilities $cell \
            [stress::probabilities $netlist [dict get $parameters input_probability] $mine]
    }
    foreach pin [dict keys $overrides] {
        if {$pin ni $used} {
            fail "--probability $pin: no cell given has an input $pin"
        }
    }

    foreach cell $cells {
        file delete [store::path stress $cell $corner fresh]
    }
    set lines {}
    foreach cell $cells {
        set netlist [dict get $netlists $cell]
        set states [store::read states $cell $corner fresh]
        set mine [dict get $probabilities $cell]
        set devices [stress::map $netlist [dict get $states states] [dict get $states vdd] $mine]
        store::write stress $cell $corner fresh [dict create cell $cell corner $corner \
            vdd [dict get $states vdd] probabilities $mine devices $devices]
        lappend lines "$cell: inputs high with probability [join [lmap {pin p} $mine {string cat $pin = $p}]]"
        lappend lines {*}[stress::device_lines $cell $devices] ""
    }
    puts -nonewline [join $lines \n]

    set command [concat bin/tidemark stress --corner $corner \
        {*}[lmap {pin value} $overrides {list --probability $pin=$value}] {*}$cells]
    set text "Stress map at $corner, made by '[join $command]' at commit [CommitId].\n\n"
    append text [BtiAssumptions $parameters [config_name bti]]\n\n
    append text "Duty is the probability that a device is under BTI bias (PMOS Vs - Vg >= VDD/2,\n"
    append text "NMOS Vg - Vs >= VDD/2). A state written 'held at 0' or 'held at 1' is a\n"
    append text "released state of a three-state output at one of its held points, counted\n"
    append text "at half the state's weight.\n\n"
    append text [join $lines \n]
    ProjectReport stress_$corner.txt $text
    return 0
}

proc tidemark::ProbabilityOptions {options} {
    set overrides {}
    if {![dict exists $options probability]} {
        return $overrides
    }
    foreach word [dict get $options probability] {
        if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $word -> pin value]} {
            fail "--probability '$word' is not PIN=VALUE"
        }
        if {![Decimal $value] || $value < 0 || $value > 1} {
            fail "--probability $pin: '$value' is not a number from 0 to 1"
        }
        if {[dict exists $overrides $pin]} {
            fail "--probability $pin is given twice ([dict get $overrides $pin] and $value)"
        }
        dict set overrides $pin $value
    }
    return $overrides
}

proc tidemark::BtiAssumptions {parameters configuration} {
    return "A_nbti = [dict get $parameters A_nbti] V, A_pbti = [dict get $parameters A_pbti] V,\
        T0 = [dict get $parameters T0] s and R = [dict get $parameters R] are assumed values\
        ($configuration), because the kit carries no ageing data."
}

# A report of a step under reports/, written only when the step runs on the
# project's own build store, so that a test's scratch build never rewrites it.
# TIDEMARK_REPORTS names another folder, which is written whatever the store.
proc tidemark::ProjectReport {name text} {
    if {[info exists ::env(TIDEMARK_REPORTS)] && $::env(TIDEMARK_REPORTS) ne ""} {
        write_file [file join $::env(TIDEMARK_REPORTS) $name] $text
        return
    }
    if {[info exists ::env(TIDEMARK_BUILD)]} {
        return
    }
    write_file [file join $::tidemark::home reports $name] $text
}

# STEP 5 THRESHOLD SHIFT
# Reads each cell's fresh stress map and writes, per age, the shift record
# and the aged netlist under the variant of that age (10y). The temperature
# is the corner's. The ages are checked before any earlier output is
# deleted, and two that name one variant fail.
proc tidemark::age_cmd {options} {
    set cornerName [dict get $options corner]
    set celsius [dict get [tidemark::corner $cornerName] temp]
    set ages [AgeOptions [dict get $options years]]
    set parameters [bti::parameters]
    set configuration [config_name bti]
    set model [dict create n $bti::n Ea $bti::Ea k $bti::k year $bti::year]
    set assumptions [BtiAssumptions $parameters $configuration]
    set lines [list $assumptions]
    foreach cell [dict get $options cells] {
        dict for {variant years} $ages {
            file delete [store::path shift $cell $cornerName $variant] [store::path spice $cell $cornerName $variant]
        }
    }
    dict for {variant years} $ages {
        foreach reason [bti::extrapolations $years $celsius] {
            lappend lines "$cornerName $variant: $reason"
        }
    }

    foreach cell [dict get $options cells] {
        set stress [store::read stress $cell $cornerName fresh]
        set path [store::path stress $cell $cornerName fresh]
        set netlist [store::read netlist $cell $cornerName fresh]
        dict for {variant years} $ages {
            set extrapolations [bti::extrapolations $years $celsius]
            set devices {}
            set shifts {}
            dict for {name device} [dict get $stress devices] {
                if {![string is list $device] || [llength $device] % 2
                        || ![dict exists $device type] || ![dict exists $device duty]} {
                    fail "file $path: device $name has no type and duty: '$device'"
                }
                set volts [bti::shift $parameters [dict get $device type] [dict get $device duty] $years $celsius]
                dict set devices $name [dict create type [dict get $device type] \
                    duty [dict get $device duty] shift $volts]
                dict set shifts $name $volts
            }
            store::write shift $cell $cornerName $variant [dict create cell $cell corner $cornerName \
                age $years temperature $celsius configuration $configuration \
                parameters [dict remove $parameters input_probability] model $model \
                extrapolated [expr {[llength $extrapolations] > 0}] extrapolations $extrapolations \
                probabilities [dict get $stress probabilities] devices $devices]
            set notes [list "$years years at $celsius C. $assumptions" {*}$extrapolations]
            set written [store::write spice $cell $cornerName $variant [bti::aged_spice $netlist $shifts $notes]]
            lappend lines "$cell $variant: $written"
            foreach name [lsort -dictionary [dict keys $devices]] {
                set device [dict get $devices $name]
                lappend lines [format "  %-4s %s duty %.6g shift %.3f mV" $name [dict get $device type] \
                    [dict get $device duty] [expr {1000.0 * [dict get $device shift]}]]
            }
        }
    }
    puts [join $lines \n]
    return 0
}

# The --years values as dict VARIANT -> AGE, in the order given
proc tidemark::AgeOptions {values} {
    if {[llength $values] == 0} {
        fail "no age given (--years)"
    }
    set ages {}
    set given {}
    foreach text $values {
        set variant [bti::variant $text --years]
        if {[dict exists $ages $variant]} {
            fail "--years [dict get $given $variant] and --years $text are one age, which names the variant $variant"
        }
        dict set ages $variant [bti::years $variant]
        dict set given $variant $text
    }
    return $ages
}

# Netlist, written netlist and arcs of one cell, as a tables job takes them
proc tidemark::JobInputs {cell corner variant} {
    return [dict create netlist [store::read netlist $cell $corner $variant] \
        path [file normalize [store::read spice $cell $corner $variant]] \
        arcs [store::read arcs $cell $corner $variant]]
}

# STEP 3 TABLES
# Each cell that passes gets its tables.dict, which the library step reads.
proc tidemark::tables_cmd {options} {
    set cornerName [dict get $options corner]
    set variant [dict get $options variant]
    set corner [tidemark::corner $cornerName $variant]
    set kit [liberty::parse [kit_file liberty $cornerName]]
    set header [tables::library_header $kit $corner]
    set started [clock milliseconds]

    # An earlier cell table must never stand in for this run's.
    foreach cell [dict get $options cells] {
        file delete [store::path tables $cell $cornerName $variant]
    }

    set jobs {}
    foreach cell [dict get $options cells] {
        set grid [tables::grid $cell $kit $cornerName]
        if {[dict exists $grid left_out]} {
            puts "$cell: left out of the library: [dict get $grid left_out]"
            continue
        }
        lappend jobs [dict merge [dict create tag $cell] [JobInputs $cell $cornerName $variant] [dict create grid $grid]]
    }
    set simulated [tables::simulate $jobs $corner $header]

    set passed 0
    set failed {}
    set transients 0
    set cpu 0.0
    foreach job $jobs {
        set cell [dict get $job tag]
        set outcome [dict get $simulated $cell]
        if {[dict exists $outcome failed]} {
            puts "$cell: FAILED: [dict get $outcome failed]"
            lappend failed $cell
            continue
        }
        try {
            set states [store::read states $cell $cornerName $variant]
            lassign [liberty::lef_size [kit_file lef] $cell] width height
            set outputs [threestate::output_capacitance $job $states $corner $header]
            set entry [tables::cell_entry [dict get $job netlist] $states [dict get $job arcs] \
                [dict get $outcome states] [dict get $job grid] [expr {$width * $height}] \
                [expr {[dict size $outputs] ? [dict get $outputs pins] : {}}]]
            if {[dict size $outputs]} {
                dict incr outcome transients [dict get $outputs transients]
                dict set outcome cpu [expr {[dict get $outcome cpu] + [dict get $outputs cpu]}]
            }
        } trap TIDEMARK {message} {
            puts "$cell: FAILED: $message"
            lappend failed $cell
            continue
        }
        store::write tables $cell $cornerName $variant [dict create grid [dict get $job grid] \
            simulated [dict get $outcome states] entry $entry \
            transients [dict get $outcome transients] cpu [dict get $outcome cpu]]
        incr passed
        incr transients [dict get $outcome transients]
        set cpu [expr {$cpu + [dict get $outcome cpu]}]
        puts [format "%s: %d transients in %d arc states, %.1f s CPU, %.3f s a transient, grid %s" \
            $cell [dict get $outcome transients] [dict size [dict get $outcome states]] [dict get $outcome cpu] \
            [expr {[dict get $outcome cpu] / max(1, [dict get $outcome transients])}] \
            [GridName [dict get $job grid source]]]
        dict for {key state} [dict get $outcome states] {
            if {![dict exists $state drops]} continue
            foreach drop [dict get $state drops] {
                puts "$cell: [tables::state_name $key]: $drop"
            }
        }
    }
    puts [format "tables: %d transients, %.1f s CPU, %.1f s wall on %d workers" $transients $cpu \
        [expr {([clock milliseconds] - $started) / 1000.0}] [pool::size]]
    if {[llength $jobs] == 0} {
        puts "tables: every cell asked for is left out at [store::library $cornerName $variant]"
        return 0
    }
    if {$passed == 0} {
        puts "tables: no cell passed at [store::library $cornerName $variant]"
        return 1
    }
    if {[llength $failed] > 0} {
        puts "tables: [join $failed {, }] failed and have no tables"
        return 1
    }
    return 0
}

# config/grids/CELL.tcl or config/grids/CORNER/CELL.tcl as grids/CELL.tcl
# or CORNER/CELL.tcl, and kit or refined as they are
proc tidemark::GridName {source} {
    if {$source in {kit refined}} {
        return $source
    }
    return [file join [file tail [file dirname $source]] [file tail $source]]
}

# LIBRARY
# An earlier library is deleted first, so that signoff never judges a library
# of an earlier run. A cell without tables is left out and fails the step. A
# cell in the corner table's left_out list, or whose grid refinement left it
# out, is left out with its reason and stands in signoff/pending under
# signoff's key.
proc tidemark::library_cmd {options} {
    set cornerName [dict get $options corner]
    set variant [dict get $options variant]
    if {$variant ne "fresh"} {
        return [AgedLibrary $cornerName $variant [dict get $options cells]]
    }
    set corner [tidemark::corner $cornerName $variant]
    set name [store::library $cornerName $variant]
    file delete [store::path library {} $cornerName $variant] [store::path left_out {} $cornerName $variant]

    set cells {}
    set aside {}
    set missing {}
    set leftOut [dict get [corner_table] left_out]
    set kit [liberty::parse [kit_file liberty $cornerName]]
    foreach cell [dict get $options cells] {
        set grid [tables::grid $cell $kit $cornerName]
        if {[dict exists $leftOut $cornerName $cell]} {
            puts "$cell: left out of the library at $name: [dict get $leftOut $cornerName $cell]"
            if {[file exists [store::path tables $cell $cornerName $variant]]} {
                dict set aside $cell [dict get [store::read tables $cell $cornerName $variant] entry]
            }
            continue
        }
        if {[dict exists $grid left_out]} {
            puts "$cell: left out of the library at $name by its grid: [dict get $grid left_out]"
            continue
        }
        if {![file exists [store::path tables $cell $cornerName $variant]]} {
            puts "$cell: no tables at $name, so it is left out of the library"
            lappend missing $cell
            continue
        }
        dict set cells $cell [dict get [store::read tables $cell $cornerName $variant] entry]
    }
    if {[dict size $cells] == 0} {
        puts "library: no cell has tables at $name, so no library is written"
        return 1
    }

    set library [dict create name [tables::library_name $corner] \
        comment "Characterised by tide-mark with ngspice from the kit's SPICE view at $name" \
        header [tables::library_header $kit $corner] cells $cells]
    set path [store::write library {} $cornerName $variant $library]
    if {[llength $missing] > 0} {
        puts "library: $path holds [dict size $cells] cells; [join $missing {, }] have no tables and are left out"
    } else {
        puts "library: $path holds [dict size $cells] cells"
    }
    if {[dict size $aside] > 0} {
        set asidePath [store::write left_out {} $cornerName $variant [dict merge $library [dict create \
            name [tables::library_name $corner]_left_out cells $aside]]]
        puts "library: $asidePath holds the left-out [join [dict keys $aside] {, }] for our own checks"
    }
    return [expr {[llength $missing] > 0}]
}

# STEP 6 FIT
# One fit per cell and corner serves every age given. A cell whose fit
# fails keeps its reasons in its fit file and fails the step.
proc tidemark::fit_cmd {options} {
    set started [clock milliseconds]
    set ages [AgeOptions [dict get $options years]]
    lassign [aged::fit_step [dict get $options corner] [dict keys $ages] [dict get $options cells]] lines failed
    puts [join $lines \n]
    set transients 0
    set cpu 0.0
    foreach cell [dict get $options cells] {
        if {![file exists [store::path fit $cell [dict get $options corner] fresh]]} continue
        set fit [store::read fit $cell [dict get $options corner] fresh]
        incr transients [dict get $fit transients]
        set cpu [expr {$cpu + [dict get $fit cpu]}]
    }
    puts [format "fit: %d transients, %.1f s CPU, %.1f s wall on %d workers" $transients $cpu \
        [expr {([clock milliseconds] - $started) / 1000.0}] [pool::size]]
    if {[llength $failed] > 0} {
        puts "fit: [join $failed {, }] failed and will be left out of the aged libraries"
        return 1
    }
    return 0
}

# STEP 6 LIBRARY AT AN AGE
# A cell that misses its held-out check is left out and the step passes, so
# that signoff judges the rest and the cell's row in signoff/pending gives
# its error. A cell whose runs failed fails the step.
proc tidemark::AgedLibrary {cornerName variant cells} {
    set started [clock milliseconds]
    lassign [aged::library_step $cornerName $variant $cells] status lines report derate
    puts [join [concat $report $lines] \n]
    puts [format "library: %.1f s wall on %d workers" [expr {([clock milliseconds] - $started) / 1000.0}] [pool::size]]
    foreach line $lines {
        if {[regexp {: left out of \S+: (a held-out run failed|aged leakage or capacitance failed)} $line]} {
            set status 1
        }
    }
    if {$status == 0} {
        set name [store::library $cornerName $variant]
        set text [join [concat [list "Held-out check of $name, made by\
            'bin/tidemark library --corner $cornerName --variant $variant' at commit [CommitId]." {}] $report {{}} $lines] \n]
        ProjectReport heldout_$name.txt [string map [list $::tidemark::home/ {}] $text]\n
        set shift [store::read shift [lindex $cells 0] $cornerName $variant]
        set text "Derate of $name, made by 'bin/tidemark library --corner $cornerName --variant $variant' at commit\
            [CommitId].\n\n[BtiAssumptions [dict get $shift parameters] [dict get $shift configuration]]\n\n"
        append text "Per arc state and output edge: the delay at the grid centre (the middle index of each axis),\
            fresh and aged, and their ratio; alpha, Vth0 and the bound of the fit of d = K VDD / (VDD - Vth0 - x)^alpha\
            + b x at the sub-grid point nearest the centre, which are fit parameters and not device values (near:\
            VDD - Vth0 held at 1.25 times the largest fitted shift, far: at 10 V); the effective shift x at this age;\
            the state's worst fit residual over its delay and slew of that edge; and its worst held-out error with\
            its share of the bound (5% or 2 ps).\n\n"
        append text [aged::derate_text $derate]\n
        ProjectReport derate_$name.txt $text
    }
    return $status
}

# WHOLE PATHS
# A path past 10% of ngspice fails the step, and the report is written only
# for a step that ran to its end.
proc tidemark::paths_cmd {options} {
    set cornerName [dict get $options corner]
    set variant [dict get $options variant]
    set started [clock milliseconds]
    lassign [paths::run $cornerName $variant [dict get $options cells]] status lines mapped
    set name [store::library $cornerName $variant]
    puts [join $lines \n]
    puts [format "paths: small.v mapped onto %s, chip area %.2f; %.1f s wall" $name [dict get $mapped area] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    ProjectReport paths_$name.txt "Whole paths on $name, made by 'bin/tidemark paths --corner $cornerName --variant\
        $variant' at commit [CommitId].\n\n[join $lines \n]\n"
    return $status
}

# GRID REFINEMENT
# At the default corner, starts from the kit cell's own index, adds midpoints
# for two passes at most, and checks the final grid with one more run. Writes
# config/grids/CELL.tcl and a short report. At another corner it starts from
# the committed typical grid, which serves wherever no centre is past 5% or
# 2 ps, and refines the other cells under the same rule into
# config/grids/CORNER/CELL.tcl.
proc tidemark::grids_cmd {options} {
    set cornerName [dict get $options corner]
    set corner [tidemark::corner $cornerName]
    set kit [liberty::parse [kit_file liberty $cornerName]]
    set header [tables::library_header $kit $corner]
    set typical [dict get [corner_table] default_corner]
    set kitGrids {}
    set grids {}
    set active {}
    set serves {}
    foreach cell [dict get $options cells] {
        if {$cornerName eq $typical} {
            dict set kitGrids $cell [tables::kit_grid $cell $kit]
        } else {
            dict set kitGrids $cell [dict remove [tables::grid $cell $kit] left_out]
        }
        dict set grids $cell [dict get $kitGrids $cell]
        lappend active $cell
    }
    set lines {}
    set transients 0
    set cpu 0.0
    set left {}
    set beyond {}
    set last {}
    for {set pass 0} {[llength $active] > 0} {incr pass} {
        set jobs {}
        foreach cell $active {
            set grid [dict get $grids $cell]
            set common [JobInputs $cell $cornerName fresh]
            lappend jobs {*}[GridJobs $cell $grid $common]

            # Cells past the bound also run the midpoints of each axis alone,
            # so that a later pass refines only the axis that bends.
            if {$pass >= 2 && [dict exists $beyond $cell]} {
                lappend jobs [dict merge $common [dict create tag $cell/loads grid [dict create \
                    index_1 [dict get $grid index_1] index_2 [tables::centres [dict get $grid index_2]]]]]
                lappend jobs [dict merge $common [dict create tag $cell/slews grid [dict create \
                    index_1 [tables::centres [dict get $grid index_1]] index_2 [dict get $grid index_2]]]]
            }
        }
        set simulated [tables::simulate $jobs $corner $header]
        set next {}
        foreach cell $active {
            set grid [dict get $grids $cell]
            if {![GridOutcomes $simulated $cell transients cpu]} {
                return 1
            }
            lassign [GridMisses $simulated $cell $grid] states centres misses
            dict set last $cell $misses
            lappend lines [refine::pass_line $cell $pass $grid $misses]
            set reason [refine::leave_out $grid $states $centres]
            set axes [dict exists $simulated $cell/loads]
            dict unset beyond $cell
            if {$reason ne {}} {
                dict set beyond $cell 1
            }
            if {$pass == 0 && $cornerName ne $typical && $reason eq {}} {
                lappend lines "$cell: the $typical grid serves at $cornerName, every centre within 5% or 2 ps"
                dict set serves $cell 1
                continue
            }
            if {[llength $misses] == 0} {
                dict unset left $cell
                dict unset grids $cell left_out
                continue
            }

            # Two passes chase the target. Later passes add only the midpoints
            # of grid cells past the bound, with room for more points.
            if {$pass < 2} {
                set refined [refine::refine $grid [dict get $kitGrids $cell] $misses]
            } else {
                dict set left $cell [lindex [refine::rank $misses] 0]
                if {$reason eq {}} {
                    dict unset grids $cell left_out
                    continue
                }
                dict set grids $cell left_out $reason
                set far [refine::misses $grid $states $centres 5.0 0.002]
                if {$axes} {
                    set far [refine::miss_axes $grid $states [dict get $simulated $cell/loads states] \
                        [dict get $simulated $cell/slews states] $far]
                }
                set refined [refine::refine $grid [dict get $kitGrids $cell] $far 12]
                dict set refined left_out $reason
            }
            if {[dict get $refined index_1] eq [dict get $grid index_1]
                    && [dict get $refined index_2] eq [dict get $grid index_2]} {
                dict set left $cell [lindex [refine::rank $misses] 0]
                if {$pass < 2 && $reason ne {}} {
                    dict set grids $cell left_out $reason
                }
                continue
            }
            dict set grids $cell $refined
            lappend next $cell
        }
        set active $next
    }

    # FIRST INTERVALS
    # At the typical corner a last pass refines the first slew interval and
    # the first load interval to the target: a centre of the first row or
    # column of grid cells that misses 2.5% or 1 ps adds the midpoint of that
    # interval, and the grid is checked once more. The fastest slews and
    # lightest loads have the smallest values against a bound of 2 ps, and an
    # aged table adds the error of its interpolated difference there.
    set active {}
    if {$cornerName eq $typical} {
        dict for {cell misses} $last {
            if {[dict exists $grids $cell left_out]} continue
            set first [refine::first_intervals $misses]
            if {[llength $first] == 0} continue
            set grid [dict get $grids $cell]
            set refined [refine::refine $grid [dict get $kitGrids $cell] $first 12]
            if {[dict get $refined index_1] eq [dict get $grid index_1]
                    && [dict get $refined index_2] eq [dict get $grid index_2]} continue
            dict set grids $cell $refined
            lappend active $cell
        }
    }
    if {[llength $active] > 0} {
        set jobs {}
        foreach cell $active {
            lappend jobs {*}[GridJobs $cell [dict get $grids $cell] [JobInputs $cell $cornerName fresh]]
        }
        set simulated [tables::simulate $jobs $corner $header]
        foreach cell $active {
            set grid [dict get $grids $cell]
            if {![GridOutcomes $simulated $cell transients cpu]} {
                return 1
            }
            lassign [GridMisses $simulated $cell $grid] states centres misses
            lappend lines "[refine::pass_line $cell $pass $grid $misses], first intervals"
            dict unset left $cell
            if {[llength $misses] > 0} {
                dict set left $cell [lindex [refine::rank $misses] 0]
            }
            set reason [refine::leave_out $grid $states $centres]
            if {$reason ne {}} {
                dict set grids $cell left_out $reason
            }
        }
    }

    foreach cell [dict get $options cells] {
        if {$cornerName eq $typical} {
            write_file [file join [config_dir] grids $cell.tcl] \
                [tables::grid_text $cell [dict get $grids $cell] $cornerName]
        } elseif {[dict exists $serves $cell]} {
            file delete [file join [config_dir] grids $cornerName $cell.tcl]
        } else {
            write_file [file join [config_dir] grids $cornerName $cell.tcl] \
                [tables::grid_text $cell [dict get $grids $cell] $cornerName $typical]
        }
    }
    dict for {cell worst} $left {
        lappend lines [format "%s: above the 2.5%% or 1 ps target after refinement, worst %.2f ps (%.2f%%)" \
            $cell [lindex $worst 2] [lindex $worst 3]]
        if {[dict exists $grids $cell left_out]} {
            lappend lines "$cell: left out of the library: [dict get $grids $cell left_out]"
        }
    }
    lappend lines [format "grids: %d transients, %.1f s CPU on %d workers" $transients $cpu [pool::size]]
    puts [join $lines \n]
    set commit [CommitId]
    write_file [file join $::tidemark::home reports grids_$cornerName.txt] \
        "Grid refinement at $cornerName, made by 'bin/tidemark grids --corner $cornerName [join [dict get $options cells]]' at commit $commit.\n\n[join $lines \n]\n"
    return 0
}

# A grid's own points and the centres of its grid cells
proc tidemark::GridJobs {cell grid common} {
    return [list [dict merge $common [dict create tag $cell/grid grid $grid]] \
        [dict merge $common [dict create tag $cell/centre grid [dict create \
            index_1 [tables::centres [dict get $grid index_1]] index_2 [tables::centres [dict get $grid index_2]]]]]]
}

# Adds a cell's transients and CPU from each of its runs, or prints the
# first failure and returns 0
proc tidemark::GridOutcomes {simulated cell transientsName cpuName} {
    upvar 1 $transientsName transients $cpuName cpu
    foreach part {grid centre loads slews} {
        if {![dict exists $simulated $cell/$part]} continue
        set outcome [dict get $simulated $cell/$part]
        if {[dict exists $outcome failed]} {
            puts "$cell: FAILED: [dict get $outcome failed]"
            return 0
        }
        incr transients [dict get $outcome transients]
        set cpu [expr {$cpu + [dict get $outcome cpu]}]
    }
    return 1
}

# The states of a cell's grid and centre runs, and its missed centres
proc tidemark::GridMisses {simulated cell grid} {
    set states [dict get $simulated $cell/grid states]
    set centres [dict get $simulated $cell/centre states]
    return [list $states $centres [refine::misses $grid $states $centres]]
}

proc tidemark::CommitId {} {
    if {[catch {exec git -C $::tidemark::home rev-parse --short HEAD} hash]} {
        return unknown
    }
    return $hash
}

# PENDING LIST
proc tidemark::pending_cmd {options} {
    set path [dict get $options path]
    set rows [report::pending $path]
    puts "$path: [dict size $rows] rows"
    dict for {key reason} $rows {
        puts "  $key  $reason"
    }
    return 0
}

# KIT ERROR HISTOGRAMS
# Signoff's reference table of the last run gives most arc classes. A class
# it lacks is measured by our own comparison of the written library with the
# kit's Liberty, so no class of the library drops out of the report.
proc tidemark::ArcClasses {corner} {
    set reference [report::reference [store::folder signoff tide-mark models reference.$corner.csv]]
    set measured [report::own_comparison [store::read library {} $corner fresh] \
        [kit_file liberty $corner] [dict keys $reference]]
    return [list $reference $measured]
}

proc tidemark::histograms_cmd {options} {
    set corner [dict get $options corner]
    lassign [ArcClasses $corner] reference measured
    set items [report::signoff_items [store::folder signoff tide-mark report.json] \
        [store::read library {} $corner fresh] $corner]
    set commit [CommitId]
    set text "Error against the kit's tables at $corner, per arc class, made by 'bin/tidemark histograms --corner $corner' at commit $commit.\n\n"
    append text "The classes below come from signoff's reference table (build/signoff/tide-mark/models/reference.$corner.csv).\n\n"
    append text [report::histogram_text $reference]\n\n
    append text [report::own_text $measured build/lib/$corner.lib [file tail [kit_file liberty $corner]]]\n\n
    if {[file exists [store::path left_out {} $corner fresh]]} {
        set aside [report::own_comparison [store::read left_out {} $corner fresh] [kit_file liberty $corner] {}]
        append text [report::left_out_text $aside build/lib/left_out/$corner.lib [file tail [kit_file liberty $corner]]]\n\n
    }
    append text [report::items_text $items]\n
    puts -nonewline $text
    write_file [file join $::tidemark::home reports reference_$corner.txt] $text
    return 0
}

# HISTOGRAM PLOTS
# gnuplot is looked for first, so that a machine without it fails at once.
proc tidemark::plots_cmd {options} {
    set corner [dict get $options corner]
    set gnuplot [report::gnuplot]
    set folder [store::folder plots]
    file delete -force $folder
    lassign [ArcClasses $corner] reference measured
    foreach image [report::plot $gnuplot $reference $measured $folder $corner] {
        puts $image
    }
    return 0
}

# MAPPING
# The top module is named after the design file unless the options give it.
proc tidemark::map_cmd {options} {
    set corner [dict get $options corner]
    set variant [dict get $options variant]
    tidemark::corner $corner $variant
    set result [mapping::run [dict get $options design] [store::read library {} $corner $variant] \
        [store::folder map] [dict get $options top] {apply {{line} {puts "map: $line"}}}]
    dict for {cell count} [dict get $result counts] {
        puts [format "  %-20s %4d" $cell $count]
    }
    puts [format "map: %s written, chip area %.2f" [dict get $result netlist] [dict get $result area]]
    return 0
}

# STEP 5 THRESHOLD SHIFT CHECK
# Every cell runs its own session, all through one worker pool. The report is
# written only once every cell has passed, so a failed run leaves the report
# of the last good one. A cell with no shifted device has nothing to
# extract, and says so.
proc tidemark::vth_cmd {options} {
    set corner [dict get $options corner]
    set variant [dict get $options variant]
    if {$variant eq "fresh"} {
        fail "the fresh cells carry no shift; name an aged variant"
    }
    set lines {}
    set notes {}
    set failed 0
    set jobs {}
    set unshifted {}
    foreach cell [dict get $options cells] {
        try {
            set record [store::read shift $cell $corner $variant]
            set assumptions [BtiAssumptions [dict get $record parameters] [dict get $record configuration]]
            foreach note [list $assumptions {*}[dict get $record extrapolations]] {
                if {$note ni $notes} {
                    lappend notes $note
                }
            }
            set path [file normalize [store::read spice $cell $corner $variant]]
            set job [vth::prepare $cell $corner $variant $path $record]
        } trap TIDEMARK {message} {
            lappend lines "$cell: FAILED: $message"
            set failed 1
            continue
        }
        if {[dict size [dict get $job devices]] == 0} {
            lappend lines "$cell: no device is shifted at $variant, so nothing was extracted"
            lappend unshifted $cell
            continue
        }
        lappend jobs $job
    }

    set measured {}
    set cpu 0.0
    dict for {cell outcome} [vth::simulate $jobs] {
        if {[dict exists $outcome failed]} {
            lappend lines "$cell: FAILED: [dict get $outcome failed]"
            set failed 1
            continue
        }
        dict for {name result} [dict get $outcome devices] {
            set difference [expr {[dict get $result extracted] - [dict get $result applied]}]
            lappend lines [format "%s: %s %s applied %.4f mV, extracted %.4f mV, difference %+.4f mV" \
                $cell [dict get $result type] $name [expr {[dict get $result applied] * 1e3}] \
                [expr {[dict get $result extracted] * 1e3}] [expr {$difference * 1e3}]]
        }
        dict set measured $cell [dict get $outcome devices]
        foreach message [dict get $outcome failures] {
            lappend lines "FAILED $message"
            set failed 1
        }
        set cpu [expr {$cpu + [dict get $outcome cpu]}]
    }
    set worst [vth::worst $measured]
    if {$worst ne {}} {
        lappend lines [format "vth: worst difference %+.4f mV (%s %s)" \
            [expr {[lindex $worst 0] * 1e3}] [lindex $worst 1] [lindex $worst 2]]
    }
    if {[llength $unshifted] == [llength [dict get $options cells]]} {
        lappend lines "vth: no device of any cell is shifted at $variant, so nothing was extracted"
    }
    lappend lines [format "vth: %d ngspice sessions, %.2f s CPU" [llength $jobs] $cpu]
    puts [join [concat $notes $lines] \n]
    if {$failed} {
        return 1
    }

    ProjectReport vth_${corner}_$variant.txt "Threshold shift extraction at $corner $variant, made by\
        'bin/tidemark vth --corner $corner --variant $variant [join [dict get $options cells]]' at commit\
        [CommitId].\n\n[join $notes \n\n]\n\n[join $lines \n]\n"
    return 0
}

# CORNER LIST
# One corner name a line, for make to build every corner of the table
# With ci, one line per corner of the CI sample: its configuration, the
# corner and its cells. With report, the summary of the full sign-off.
proc tidemark::corners_cmd {options} {
    set table [corner_table]
    if {[dict exists $options report] && [dict get $options report]} {
        return [CornersReport $table]
    }
    if {![dict exists $options aged]} {
        dict set options aged 0
    }
    if {(![dict exists $options ci] || ![dict get $options ci]) && ![dict get $options aged]} {
        puts [join [dict keys [dict get $table corners]] \n]
        return 0
    }
    dict for {configuration settings} [dict get $table ci_sample] {
        if {[dict exists $settings ages] != [dict get $options aged]} continue
        foreach corner [dict get $settings corners] {
            if {[dict get $options aged]} {
                puts [join [list $configuration $corner [join [dict get $settings ages] ,] {*}[dict get $settings cells]]]
            } else {
                puts [join [list $configuration $corner {*}[dict get $settings cells]]]
            }
        }
    }
    return 0
}

proc tidemark::CornersReport {table} {
    set path [store::folder signoff tide-mark-full report.json]
    set summaries {}
    set costs {}
    dict for {corner settings} [dict get $table corners] {
        lappend summaries [report::corner_summary $path $corner [dict get $settings unlike_kit]]

        # A cell whose grid leaves it out at the corner has no tables.
        set kit [liberty::parse [kit_file liberty $corner]]
        set cells [lmap cell [dict get $table cells] {
            if {[dict exists [tables::grid $cell $kit $corner] left_out]} continue
            set cell
        }]
        lappend costs [report::corner_cost $corner $cells]
    }
    set text "# Every corner\n\nMade by 'bin/tidemark corners --report' at commit [CommitId] after 'make all'"
    append text ", reading signoff's report of signoff/tide-mark-full.toml ([file tail $path], verdict [report::verdict $path])"
    append text " and each cell's tables at each corner.\n\n"
    append text [report::corners_text $summaries $costs]\n

    # One row per aged library of the full aged configuration
    set configuration [file join $::tidemark::home signoff tide-mark-full-aged.toml]
    set agedPath [store::folder signoff tide-mark-full-aged report.json]
    set rows {}
    foreach line [split [read_file $configuration] \n] {
        if {![regexp {^name = "([A-Za-z0-9_]+)"$} $line -> library]} continue
        set summary [report::corner_summary $agedPath $library aged]
        set file [store::folder aged $library.dict]
        set aged [read_file $file]
        foreach key {worst left_out transients cpu fit_transients fit_cpu} {
            if {![string is list $aged] || [llength $aged] % 2 || ![dict exists $aged $key]} {
                fail "file $file has no $key"
            }
        }
        lappend rows [list $summary $aged]
    }
    append text "\n## Aged libraries\n\n"
    append text "From signoff's report of signoff/tide-mark-full-aged.toml (verdict [report::verdict $agedPath])\
        and each aged library's record of its held-out check under build/aged/.\n\n"
    append text [report::aged_text $rows]\n
    append text "\n## Throughput of the tables step\n\n"
    set bench [file join $::tidemark::home reports bench.txt]
    if {[file exists $bench]} {
        append text "From reports/bench.txt:\n\n```\n[string trimright [read_file $bench]]\n```\n"
    } else {
        append text "reports/bench.txt is missing, so 'make bench' has no figures here.\n"
    }
    puts -nonewline $text
    write_file [file join $::tidemark::home reports corners.md] $text
    return 0
}
