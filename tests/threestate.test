package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

# SET-UP
# One scratch build with the netlist of sg13g2_ebufn_2 at typ_1p20V_25C, and
# one-point jobs over a chosen arc of the cell.
set scratch [scratch threestate]
set ::env(TIDEMARK_BUILD) $scratch
set corner [tidemark::corner typ_1p20V_25C]
set header [tidemark::liberty::header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]]
set netlist [tidemark::cdl::load sg13g2_ebufn_2]
set netlistPath [tidemark::store::write spice sg13g2_ebufn_2 typ_1p20V_25C fresh [tidemark::cdl::spice_text $netlist]]
set arcs [tidemark::arcs::discover $netlist [tidemark::switch::truth $netlist]]
set levels [tidemark::tables::levels $header 1.2]

proc one_arc {type slew load} {
    set only [lsearch -all -inline -index 5 [dict get $::arcs arcs] $type]
    set job [dict create tag ebufn netlist $::netlist path $::netlistPath \
        arcs [dict replace $::arcs arcs $only] grid [list index_1 $slew index_2 $load]]
    set outcome [dict get [tidemark::tables::simulate [list $job] $::corner $::header] ebufn]
    if {[dict exists $outcome failed]} {
        error [dict get $outcome failed]
    }
    return [dict get $outcome states]
}

proc second_deck {name} {
    set dir [file join $::scratch $name]
    set deck [string map [list @NETLIST@ $::netlistPath] [tidemark::read_file [file join $::here cases $name.sp]]]
    tidemark::spice::prepare $dir $deck
    set values {}
    foreach record [tidemark::spice::records [tidemark::spice::run $dir]] {
        dict set values [lrange $record 0 1] [lrange $record 2 end]
    }
    return $values
}

# ENABLE
test threestate-enable-1 {both enable states start from the opposite rail and time a positive delay} -body {
    set states [one_arc three_state_enable 0.0186 0.0054993]
    list [dict keys $states] \
        [expr {[dict get $states {Z TE_B {A 1} three_state_enable} tables cell_rise] > 0}] \
        [expr {[dict get $states {Z TE_B {A 0} three_state_enable} tables cell_fall] > 0}] \
        [dict keys [dict get $states {Z TE_B {A 1} three_state_enable} tables]]
} -result {{{Z TE_B {A 1} three_state_enable} {Z TE_B {A 0} three_state_enable}} 1 1 {cell_rise rise_transition}}

# The hold moved to the enabled rail must stop the point, not time an edge
# that never left its rail.
test threestate-enable-2 {a hold on the wrong rail fails the point as unheld} -body {
    set key {Z TE_B {A 1} three_state_enable}
    set state {sense negative_unate type three_state_enable output rise}
    set deck [tidemark::tables::deck $netlist $corner $netlistPath $key $state $levels {1.86e-11} {5.4993e-15}]
    set planted [string map {{(v(out)-0)/1000} {(v(out)-1.2)/1000}} $deck]
    set dir [file join $scratch unheld]
    tidemark::spice::prepare $dir $planted
    set output [tidemark::spice::run $dir]
    list [expr {$planted ne $deck}] [catch {tidemark::tables::results $output $dir} message] \
        [string match "*point 0 0 fall: the released output sat at 1.* V when the enable edge began*" $message]
} -result {1 1 1}

# DISABLE
# The product times the cut of the driver current into Z held at VDD/2. The
# deck in tests/cases/disable_ebufn_2.sp holds Z through 100 ohm instead,
# reads the current as the drop across it, takes the 50% time of TE_B from
# its literal ramp and runs with ngspice's default integration. The two
# must agree within 5% or 2 ps at 0.3294 ns and at 2.5074 ns. The edges
# differ by more than 60 ps at both slews, so a swapped edge or a factor of
# 2 lies far past the limit.
test threestate-disable-1 {rise (A = 0) and fall (A = 1) against a separately written deck} -body {
    set states [one_arc three_state_disable {0.3294 2.5074} 0.0054993]
    set second [second_deck disable_ebufn_2]
    set within {{value check} {expr {abs($value - $check) <= max(0.05 * $check, 2.0)}}}
    set result {}
    foreach row {0 1} name {disable slow} {
        set rise [expr {[lindex [dict get $states {Z TE_B {A 0} three_state_disable} tables cell_rise] $row 0] * 1e3}]
        set fall [expr {[lindex [dict get $states {Z TE_B {A 1} three_state_disable} tables cell_fall] $row 0] * 1e3}]
        set riseCheck [expr {[lindex [dict get $second [list $name A0]] 0] * 1e12}]
        set fallCheck [expr {[lindex [dict get $second [list $name A1]] 0] * 1e12}]
        lappend result [list [apply $within $rise $riseCheck] [apply $within $fall $fallCheck] \
            [apply $within $rise $fallCheck] [apply $within $fall $riseCheck] \
            [apply $within [expr {2 * $rise}] $riseCheck] [apply $within [expr {2 * $fall}] $fallCheck]]
    }
    set result
} -result {{1 1 0 0 0 0} {1 1 0 0 0 0}}

test threestate-disable-2 {a disable runs one load and writes its value and slew at every load} -body {
    set states [one_arc three_state_disable {0.0186 0.3294} {0.0054993 0.1}]
    set tables [dict get $states {Z TE_B {A 1} three_state_disable} tables]
    set rows [dict get $tables cell_fall]
    list [llength $rows] [expr {[lindex $rows 0 0] == [lindex $rows 0 1]}] \
        [expr {[lindex $rows 1 0] > [lindex $rows 0 0]}] \
        [expr {[dict get $tables fall_transition] eq $rows}]
} -result {2 1 1 1}

test threestate-points-1 {points of each kind of state} -body {
    lmap state {
        {sense negative_unate type combinational}
        {sense negative_unate type three_state_enable output rise}
        {sense positive_unate type three_state_disable output fall}
    } {
        dict keys [tidemark::tables::points {1e-11 2e-11} {1e-15 2e-15} {} $state]
    }
} -result {{{0 0 rise} {0 0 fall} {0 1 rise} {0 1 fall} {1 0 rise} {1 0 fall} {1 1 rise} {1 1 fall}} {{0 0 fall} {0 1 fall} {1 0 fall} {1 1 fall}} {{0 0 rise} {1 0 rise}}}

# DISABLE TABLES ALONG THE SLEW
test threestate-slew-1 {a disable delay that drops with slew is reported, in either row order} -body {
    lmap rows {{{0.03 0.03} {0.0299999 0.0299999}} {{0.0299999 0.0299999} {0.03 0.03}}} {
        tidemark::threestate::disable_check [dict create cell_rise $rows] {0.01 0.1}
    }
} -result {{{cell_rise falls from 0.03 to 0.0299999 ns between slews 0.01 and 0.1 ns}} {}}

test threestate-slew-2 {a disable delay of zero or less fails, one just above zero passes} -body {
    list [catch {tidemark::threestate::disable_check {cell_fall {{0.0 0.0} {0.01 0.01}}} {0.01 0.1}} message] $message \
        [catch {tidemark::threestate::disable_check {cell_fall {{1e-7 1e-7} {0.01 0.01}}} {0.01 0.1}}]
} -result {1 {cell_fall holds 0.0 ns at slew 0.01 ns, which is not a positive delay} 0}

# THREE-STATE TABLES FROM TWO STATES
test threestate-tables-1 {rise tables from one state and fall tables from the other, in either order} -body {
    set rising {cell_rise {{1}} rise_transition {{2}}}
    set falling {cell_fall {{3}} fall_transition {{4}}}
    list [tidemark::threestate::three_state_tables [list $rising $falling] c] \
        [tidemark::threestate::three_state_tables [list $falling $rising] c]
} -result {{cell_rise {{1}} rise_transition {{2}} cell_fall {{3}} fall_transition {{4}}} {cell_fall {{3}} fall_transition {{4}} cell_rise {{1}} rise_transition {{2}}}}

test threestate-tables-2 {two states of one edge, or an edge with no state, fail} -body {
    set rising {cell_rise {{1}} rise_transition {{2}}}
    list [catch {tidemark::threestate::three_state_tables [list $rising $rising] c} one] $one \
        [catch {tidemark::threestate::three_state_tables [list $rising] c} two] $two
} -result {1 {c: two states give cell_rise} 1 {c: no state gives cell_fall}}

test threestate-states-1 {a timing type with no deck fails with the cell named} -body {
    tidemark::tables::arc_states {cell c arcs {{pin Q related_pin CLK timing_type rising_edge states {{side {}}}}}}
} -returnCodes error -result {c: no deck for timing type rising_edge}

test threestate-states-2 {three-state session folders carry their timing type} -body {
    lmap key {{Z A {TE_B 0} combinational} {Z TE_B {A 1} three_state_enable} {Z TE_B {A 0} three_state_disable}} {
        tidemark::tables::state_name $key
    }
} -result {A_Z_TE_B0 TE_B_Z_A1_enable TE_B_Z_A0_disable}

# RELEASED OUTPUT CAPACITANCE
set released {inputs {A TE_B} logic {Z {function A three_state TE_B}} states {
    {0 0} {outputs {Z 0}} {0 1} {outputs {Z Z}} {1 0} {outputs {Z 1}} {1 1} {outputs {Z Z}}}}

test threestate-released-1 {released states are those whose output is Z} -body {
    tidemark::threestate::released_states $released Z
} -result {{A 0 TE_B 1} {A 1 TE_B 1}}

# The product takes the charge over a ramp at the fastest slew. The deck in
# tests/cases/pin_capacitance_ebufn_2.sp takes the small-signal capacitance at
# 1 GHz, averaged over bias points from 0.1 to 1.1 V. The written capacitance,
# the mean of the largest rise and fall values, must lie within 15% of the
# larger average of the two A states.
test threestate-capacitance-1 {Z capacitance with the driver off against an AC deck} -body {
    set job [dict create tag ebufn netlist $netlist path $netlistPath grid {index_1 {0.0186} index_2 {0.0054993}}]
    set pins [dict get [tidemark::threestate::output_capacitance $job $released $corner $header] pins Z]
    set written [expr {([dict get $pins rise_capacitance] + [dict get $pins fall_capacitance]) / 2.0}]
    set second [second_deck pin_capacitance_ebufn_2]
    set ac [expr {max([lindex [dict get $second {ac 0}] 0], [lindex [dict get $second {ac 1.2}] 0]) * 1e12}]
    list [expr {abs($written / $ac - 1) < 0.15}] [expr {abs(2 * $written / $ac - 1) < 0.15}] \
        [expr {$written > 0.003 && $written < 0.008}]
} -result {1 0 1}

# The largest of each edge over the released states, whichever state gives it
test threestate-capacitance-2 {the largest rise and fall capacitance over two unequal states, in either order} -body {
    set first {rise 0.0057 fall 0.00483}
    set second {rise 0.00428 fall 0.00495}
    list [tidemark::threestate::largest_capacitance [list $first $second] Z] \
        [tidemark::threestate::largest_capacitance [list $second $first] Z] \
        [tidemark::threestate::largest_capacitance [list $first $first] Z]
} -result {{rise_capacitance 0.0057 fall_capacitance 0.00495} {rise_capacitance 0.0057 fall_capacitance 0.00495} {rise_capacitance 0.0057 fall_capacitance 0.00483}}

test threestate-capacitance-3 {a state short of an edge, a garbled value or no state at all fails} -body {
    lmap values {
        {{rise 0.0057 fall 0.00483} {rise 0.00428}}
        {{rise 0.0057 fall 0.00483} {rise 0.00428 fall nan}}
        {}
    } {
        catch {tidemark::threestate::largest_capacitance $values "sg13g2_ebufn_2 Z"} message
        set message
    }
} -result {{sg13g2_ebufn_2 Z: a released state has no fall capacitance} {sg13g2_ebufn_2 Z fall capacitance 'nan' is not a number} {sg13g2_ebufn_2 Z: no released state to take a capacitance from}}

# The values of Z must be those of the A = 1 state run alone, both as the
# product returns them and to six digits as the committed sample holds them,
# and the A = 0 state must give less on both edges, so taking the least fails.
test threestate-capacitance-4 {Z capacitance equals the A = 1 state alone, above A = 0 on both edges} -body {
    set job [dict create tag ebufn netlist $netlist path $netlistPath grid {index_1 {0.0186} index_2 {0.0054993}}]
    set written [dict get [tidemark::threestate::output_capacitance $job $released $corner $header] pins Z]
    set alone {}
    foreach level {0 1} {
        set dir [file join $scratch pin_A$level]
        tidemark::spice::prepare $dir [tidemark::threestate::pin_deck $netlist $corner $netlistPath Z \
            [list A $level TE_B 1] $levels 1.86e-11]
        dict for {edge charge} [tidemark::threestate::pin_results [tidemark::spice::run $dir] $dir] {
            dict set alone $level $edge [expr {abs($charge) / [dict get $corner vdd] * 1e12}]
        }
    }
    puts "Z capacitance at typ_1p20V_25C (fF): written rise [format %.3f [expr {1e3 * [dict get $written rise_capacitance]}]]\
        fall [format %.3f [expr {1e3 * [dict get $written fall_capacitance]}]],\
        [join [lmap level {0 1} {format "A = %s rise %.3f fall %.3f" $level \
            [expr {1e3 * [dict get $alone $level rise]}] [expr {1e3 * [dict get $alone $level fall]}]}] {, }]"
    set sample [dict get [tidemark::liberty::pin_attributes [tidemark::liberty::parse \
        [file join [file dirname $here] samples left_out typ_1p20V_25C.lib]] sg13g2_ebufn_2] Z]
    lmap edge {rise fall} {
        list [expr {[dict get $written ${edge}_capacitance] == [dict get $alone 1 $edge]}] \
            [expr {[format %.6g [dict get $sample ${edge}_capacitance]] eq [format %.6g [dict get $alone 1 $edge]]}] \
            [expr {[dict get $alone 0 $edge] < [dict get $alone 1 $edge]}]
    }
} -result {{1 1 1} {1 1 1}}

test threestate-pin-1 {a pin run that is unsettled, garbled or short of an edge fails with its folder} -body {
    lmap output {
        "TM pin rise ok -6e-15\nTM pin fall unsettled\n"
        "TM pin rise ok -6e-15\nTM pin fall ok nan\n"
        "TM pin rise ok -6e-15\n"
        "TM pin rise ok -6e-15\nTM pin rise ok -6e-15\nTM pin fall ok 6e-15\n"
    } {
        catch {tidemark::threestate::pin_results $output run} message
        set message
    }
} -result {{run: the current into the released output is still above 1.0% of its peak at the stop time of the fall edge} {run: fall charge 'nan' is not a number} {run: the fall edge did not come back} {run: the rise edge came back twice}}

test threestate-pin-2 {a pin run gives both charges} -body {
    tidemark::threestate::pin_results "TM pin rise ok -6e-15\nTM pin fall ok 5.5e-15\n" run
} -result {rise -6e-15 fall 5.5e-15}

# Z LOAD AS OPENSTA READS IT
# OpenSTA looks a driver's table up at the net's whole load, the load
# outside the pin plus the pin's rise_capacitance for a rising output and its
# fall_capacitance for a falling one. Our Z tables are simulated at the load
# outside the pin and indexed at that sum. OpenSTA reads the committed
# left-out sample with ebufn_2 driving the output port z, and report_dcalc
# gives the net load, the delay and the slew of A to Z and of both enables,
# at one grid point of each arc and at the centre of a grid cell next to it.
# The enable points lie at the slowest TE_B and the lightest load, where the
# delay moves by tens of ps per fF. The net load must be the outside load
# plus the edge's own capacitance, a grid point must read the table there,
# and delay and slew must agree with our deck at the outside load within 5%
# or 2 ps.
set zload_sample [file join [file dirname $here] samples left_out typ_1p20V_25C.lib]
set zload_points {
    A    {grid {0.3294 0.0112243} between {0.40725 0.0140868}}
    TE_B {grid {2.5074 0.001} between {2.35185 0.00128121}}
}

# {ARC EDGE POINT} -> {load delay slew} from the report_dcalc blocks, each
# headed by a line "zload POINT". Enable edges are named by Z's edge, and
# the disable arcs of the same report are passed over.
proc zload_report {output} {
    if {[regexp -nocase -line {^.*(warning|error).*$} $output line]} {
        error "sta: $line"
    }
    set values {}
    set point {}
    set key {}
    foreach line [split $output \n] {
        if {[regexp {^zload (\S+)$} $line -> point]} {
            set key {}
        } elseif {[regexp {^A ([v^]) -> Z ([v^])$} $line -> in out]} {
            if {$in ne $out} {
                error "sta: A to Z is not positive unate: $line"
            }
            set key [list A [expr {$out eq "^" ? "rise" : "fall"}] $point]
        } elseif {[regexp {^TE_B [v^] -> Z (Z1|Z0|0Z|1Z)$} $line -> change]} {
            set key {}
            if {$change in {Z1 Z0}} {
                set key [list TE_B [expr {$change eq "Z1" ? "rise" : "fall"}] $point]
            }
        } elseif {$key eq {} || $point eq {}} {
            continue
        } elseif {[regexp {total_output_net_capacitance = (\S+)$} $line -> load]} {
            set load [tidemark::spice::number $load "sta load"]
            if {[dict exists $values $key load] && [dict get $values $key load] != $load} {
                error "sta: two loads for $key"
            }
            dict set values $key load $load
        } elseif {[regexp {^(Delay|Slew) = (\S+)$} $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $values $key $name]} {
                error "sta: two ${name}s for $key"
            }
            dict set values $key $name [tidemark::spice::number $value "sta $name"]
        }
    }
    foreach arc {A TE_B} {
        foreach edge {rise fall} {
            foreach point {grid between} {
                foreach name {load delay slew} {
                    if {![dict exists $values [list $arc $edge $point] $name]} {
                        error "sta: no $name for $arc $edge at the $point point"
                    }
                }
            }
        }
    }
    return $values
}

test threestate-zload-1 {OpenSTA reads Z at the outside load plus its rise or fall capacitance, and agrees with our deck} -body {
    set lines [list "read_liberty $zload_sample" "read_verilog [file join $here cases zload_ebufn_2.v]" \
        "link_design zload_ebufn_2" "set_cmd_units -time ns -capacitance pF"]
    foreach point {grid between} {
        lappend lines "puts {zload $point}"
        dict for {arc points} $zload_points {
            lassign [dict get $points $point] slew load
            lappend lines "set_input_transition $slew \[get_ports [string tolower $arc]\]" "set_load $load \[get_ports z\]" \
                "report_dcalc -from driver/$arc -to driver/Z -digits 6"
        }
    }
    set script [file join $scratch zload.tcl]
    tidemark::write_file $script "[join $lines \n]\nexit\n"
    set sta [zload_report [exec sta -no_init -exit $script 2>@1]]

    set tree [tidemark::liberty::parse $zload_sample]
    set pin [dict get [tidemark::liberty::pin_attributes $tree sg13g2_ebufn_2] Z]
    set result {}
    dict for {arc points} $zload_points {
        set slews [lmap point {grid between} {lindex [dict get $points $point] 0}]
        set loads [lmap point {grid between} {lindex [dict get $points $point] 1}]
        if {$arc eq "A"} {
            set type combinational
            set decks [dict create rise {Z A {TE_B 0} combinational} fall {Z A {TE_B 0} combinational}]
        } else {
            set type three_state_enable
            set decks [dict create rise {Z TE_B {A 1} three_state_enable} fall {Z TE_B {A 0} three_state_enable}]
        }
        set states [one_arc $type $slews $loads]
        foreach edge {rise fall} {
            set tables [dict get $states [dict get $decks $edge] tables]
            foreach point {grid between} position {0 1} {
                lassign [dict get $points $point] slew outside
                set values [dict get $sta [list $arc $edge $point]]
                set expected [expr {$outside + [dict get $pin ${edge}_capacitance]}]
                set mean [expr {$outside + [dict get $pin capacitance]}]
                set delay [expr {[dict get $values delay] * 1e3}]
                set transition [expr {[dict get $values slew] * 1e3}]
                set deckDelay [expr {[lindex [dict get $tables cell_$edge] $position $position] * 1e3}]
                set deckSlew [expr {[lindex [dict get $tables ${edge}_transition] $position $position] * 1e3}]
                set onTable 1
                if {$point eq "grid"} {
                    set onTable 0
                    foreach entry [tidemark::liberty::tables $tree sg13g2_ebufn_2] {
                        if {[dict get $entry related_pin] ne $arc || [dict get $entry timing_type] ne $type
                                || [dict get $entry table] ne "cell_$edge"} continue
                        set row [lsearch -exact -real [dict get $entry index_1] $slew]
                        set column [lsearch -exact [lmap value [dict get $entry index_2] {format %.5g $value}] \
                            [format %.5g $expected]]
                        set table [lindex [dict get $entry values] $row $column]
                        set onTable [expr {$table ne {} && abs($delay - 1e3 * $table) <= 1e-3}]
                    }
                }
                puts [format "%s to Z %s at the %s point (%.5g ns, %.6g pF outside): OpenSTA at %.6f pF reads %.2f ps\
                    and a slew of %.2f ps, our deck %.2f ps and %.2f ps" $arc $edge $point $slew $outside \
                    [dict get $values load] $delay $transition $deckDelay $deckSlew]
                lappend result "$arc $edge $point" [list [expr {[format %.6f [dict get $values load]] eq [format %.6f $expected]}] \
                    [expr {[format %.6f [dict get $values load]] ne [format %.6f $mean]}] $onTable \
                    [expr {abs($delay - $deckDelay) <= max(0.05 * abs($deckDelay), 2.0)}] \
                    [expr {abs($transition - $deckSlew) <= max(0.05 * abs($deckSlew), 2.0)}]]
            }
        }
    }
    set result
} -result {{A rise grid} {1 1 1 1 1} {A rise between} {1 1 1 1 1} {A fall grid} {1 1 1 1 1} {A fall between} {1 1 1 1 1} {TE_B rise grid} {1 1 1 1 1} {TE_B rise between} {1 1 1 1 1} {TE_B fall grid} {1 1 1 1 1} {TE_B fall between} {1 1 1 1 1}}

test threestate-zload-2 {a report without a load, delay or slew of an arc, or with a warning, fails} -body {
    set block {
        {zload POINT} {A ^ -> Z ^} {|       total_output_net_capacitance = 0.016919} {Delay = 0.184470} {Slew = 0.060000}
        {A v -> Z v} {|       total_output_net_capacitance = 0.016177} {Delay = 0.178820} {Slew = 0.050000}
        {TE_B ^ -> Z 0Z} {|       total_output_net_capacitance = 0.006695} {Delay = 0.226984} {Slew = 0.226984}
        {TE_B v -> Z Z1} {|       total_output_net_capacitance = 0.006695} {Delay = -0.188477} {Slew = 0.267242}
        {TE_B v -> Z Z0} {|       total_output_net_capacitance = 0.005953} {Delay = 0.213862} {Slew = 0.045393}
    }
    set good "[string map {POINT grid} [join $block \n]]\n[string map {POINT between} [join $block \n]]"
    set parsed [zload_report $good]
    set result [list [dict get $parsed {TE_B rise between}] [dict get $parsed {A fall grid}]]
    foreach output [list [string map {{Slew = 0.045393} {}} $good] \
            [string map {{= 0.016919} {= 0.0169x}} $good] \
            "Warning: liberty line 3\n$good" \
            [string map {{Delay = 0.184470} "Delay = 0.184470\nDelay = 0.184470"} $good]] {
        catch {zload_report $output} message
        lappend result $message
    }
    set result
} -result {{load 0.006695 delay -0.188477 slew 0.267242} {load 0.016177 delay 0.17882 slew 0.05} {sta: no slew for TE_B fall at the grid point} {sta load '0.0169x' is not a number} {sta: Warning: liberty line 3} {sta: two delays for A rise grid}}

# ENABLE HISTORY
# Our enable starts from the DC point with Z held at the other rail, the
# state of a bus that another driver has held for a long time. signoff's
# enable deck takes its DC point with TE_B high and Z floating, holds Z for
# some nanoseconds and lets go before TE_B falls, so net2 is still draining
# through P3 when the edge comes. The release decks hold Z for a time T from
# that same floating start. The delay must rise with T, in order, and close
# on our table value, and our table must lie within 5% or 2 ps of the
# longest hold.
proc release_sweep {cornerName slew load deck holds} {
    set corner [tidemark::corner $cornerName]
    set header [tidemark::tables::library_header [tidemark::liberty::parse [tidemark::kit_file liberty $cornerName]] $corner]
    set path [tidemark::store::write spice sg13g2_ebufn_2 $cornerName fresh [tidemark::cdl::spice_text $::netlist]]
    set only [lsearch -all -inline -index 5 [dict get $::arcs arcs] three_state_enable]
    set job [dict create tag sweep netlist $::netlist path $path \
        arcs [dict replace $::arcs arcs $only] grid [list index_1 $slew index_2 $load]]
    set outcome [dict get [tidemark::tables::simulate [list $job] $corner $header] sweep]
    set ours [expr {[lindex [dict get $outcome states {Z TE_B {A 1} three_state_enable} tables cell_rise] 0 0] * 1e3}]

    set dir [file join $::scratch release_$cornerName]
    tidemark::spice::prepare $dir [string map [list @NETLIST@ $path] \
        [tidemark::read_file [file join $::here cases $deck]]]
    set runs {}
    foreach record [tidemark::spice::records [tidemark::spice::run $dir]] {
        if {[lindex $record 0] ne "release"} continue
        lassign $record - hold delay before after
        if {$hold ni $holds || [dict exists $runs $hold]} {
            error "unexpected release line: $record"
        }
        dict set runs $hold [list [expr {[tidemark::spice::number $delay] * 1e12}] \
            [tidemark::spice::number $before] [tidemark::spice::number $after]]
    }
    if {[dict keys $runs] ne $holds} {
        error "release runs came back as [dict keys $runs]"
    }
    puts "enable rise at $cornerName, A = 1, $slew ns, $load pF: table [format %.2f $ours] ps,\
        [join [lmap hold $holds {format "%s %.2f ps" $hold [lindex [dict get $runs $hold] 0]}] {, }]"

    # held low at the edge, high at the end
    set vdd [dict get $corner vdd]
    set settled [lmap hold $holds {
        lassign [dict get $runs $hold] - before after
        expr {abs($before) < 0.01 * $vdd && abs($after - $vdd) < 0.01 * $vdd}
    }]
    set delays [lmap hold $holds {lindex [dict get $runs $hold] 0}]
    set rising 1
    set closing 1
    foreach earlier [lrange $delays 0 end-1] later [lrange $delays 1 end] {
        set rising [expr {$rising && $later > $earlier}]
        set closing [expr {$closing && abs($ours - $later) < abs($ours - $earlier)}]
    }
    set longest [lindex $delays end]
    return [list [expr {[lsort -unique $settled] eq "1"}] $rising $closing \
        [expr {abs($ours - $longest) <= max(0.05 * $longest, 2.0)}]]
}

test threestate-history-1 {the enable rise at typ_1p20V_125C rises with the hold toward our settled start} -body {
    release_sweep typ_1p20V_125C 0.3294 0.00268724 enable_release_ebufn_2.sp {0.5n 2n 10n 40n 200n}
} -result {1 1 1 1}

test threestate-history-2 {the enable rise at fast_1p32V_m40C rises with the hold toward our settled start} -body {
    release_sweep fast_1p32V_m40C 0.9519 0.008362 enable_release_ebufn_2_fast.sp {0.5n 2n 10n 40n 200n 1u}
} -result {1 1 1 1}

file delete -force $scratch
unset ::env(TIDEMARK_BUILD)
cleanupTests
