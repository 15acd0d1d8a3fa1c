namespace eval tidemark::refine {}

# REFINEMENT
# A grid cell misses when bilinear interpolation of any delay or slew table
# of any arc state is off its simulated centre by more than 2.5% or 1 ps,
# whichever is larger (half the sign-off bound). The percent is of the
# simulated centre, not of the interpolated value. Returns a list of
# {i j error_ps error_pct table key over} for every grid cell that misses,
# with the worst table of each, where over is the error over its bound.
proc tidemark::refine::misses {grid states centreStates {percent 2.5} {floor 0.001}} {
    set index1 [dict get $grid index_1]
    set index2 [dict get $grid index_2]
    set middles1 [tidemark::tables::centres $index1]
    set middles2 [tidemark::tables::centres $index2]
    set result {}
    for {set i 0} {$i < [llength $middles1]} {incr i} {
        for {set j 0} {$j < [llength $middles2]} {incr j} {
            set found {}
            dict for {key state} $states {
                dict for {name matrix} [dict get $state tables] {
                    set simulated [lindex [dict get $centreStates $key tables $name] $i $j]
                    set value [tidemark::tables::bilinear $index1 $index2 $matrix [lindex $middles1 $i] [lindex $middles2 $j]]
                    set error [expr {abs($value - $simulated)}]
                    set bound [expr {max($percent / 100.0 * abs($simulated), $floor)}]
                    if {$error > $bound} {
                        lappend found [list $i $j [expr {$error * 1000.0}] \
                            [expr {100.0 * $error / abs($simulated)}] $name $key [expr {$error / $bound}]]
                    }
                }
            }
            if {[llength $found] > 0} {
                lappend result [lindex [rank $found] 0]
            }
        }
    }
    return $result
}

# Misses worst first by error over bound, the one order for the worst table
# of a grid cell, the midpoints that refinement adds first and the grid report.
proc tidemark::refine::rank {misses} {
    return [lsort -real -decreasing -index 6 $misses]
}

# A centre past 5% or 2 ps, whichever is larger, leaves the cell out of the
# library. Returns the reason, or nothing when the cell stays.
proc tidemark::refine::leave_out {grid states centreStates} {
    set beyond [misses $grid $states $centreStates 5.0 0.002]
    if {[llength $beyond] == 0} {
        return {}
    }
    lassign [lindex [rank $beyond] 0] i j ps percent name key
    set slew [lindex [tidemark::tables::centres [dict get $grid index_1]] $i]
    set load [lindex [tidemark::tables::centres [dict get $grid index_2]] $j]
    return [format "the centre at %.6g ns and %.6g pF is %.2f ps (%.2f%%) off bilinear interpolation\
        in %s of %s, past 5%% or 2 ps" $slew $load $ps $percent $name [tidemark::tables::state_name $key]]
}

# Adds the slew and load midpoints of every missed grid cell, worst first,
# while an axis has fewer than the allowed added points.
proc tidemark::refine::refine {grid kitGrid misses {limit 6}} {
    set index1 [dict get $grid index_1]
    set index2 [dict get $grid index_2]
    set middles1 [tidemark::tables::centres $index1]
    set middles2 [tidemark::tables::centres $index2]
    set added1 [expr {[llength $index1] - [llength [dict get $kitGrid index_1]]}]
    set added2 [expr {[llength $index2] - [llength [dict get $kitGrid index_2]]}]
    set new1 {}
    set new2 {}
    foreach miss [rank $misses] {
        lassign $miss i j
        set axes {slew load}
        if {[llength $miss] > 7} {
            set axes [lindex $miss 7]
        }
        set slew [lindex $middles1 $i]
        set load [lindex $middles2 $j]
        if {"slew" in $axes && $slew ni $new1 && $added1 + [llength $new1] < $limit} {
            lappend new1 $slew
        }
        if {"load" in $axes && $load ni $new2 && $added2 + [llength $new2] < $limit} {
            lappend new2 $load
        }
    }
    return [dict create index_1 [lsort -real [concat $index1 $new1]] \
        index_2 [lsort -real [concat $index2 $new2]] source refined]
}

# FIRST INTERVALS
# Misses in the first row of grid cells refine the first slew interval and
# those in the first column the first load interval, each along that axis
# alone. Returns those misses with their axes appended.
proc tidemark::refine::first_intervals {misses} {
    set result {}
    foreach miss $misses {
        lassign $miss i j
        set axes {}
        if {$i == 0} {
            lappend axes slew
        }
        if {$j == 0} {
            lappend axes load
        }
        if {[llength $axes] > 0} {
            lappend result [concat [lrange $miss 0 6] [list $axes]]
        }
    }
    return $result
}

# AXIS OF A MISS
# For each missed grid cell, the midpoints along one axis at the cell's two
# grid values of the other tell which axis bends (loadEdges are the states of
# the grid with load midpoints, slewEdges those with slew midpoints). An axis
# is refined where linear interpolation along it misses by more than half the
# bound at either edge. Both are refined when neither does, because the miss
# then comes from curvature that bends both axes at once, which the edges do
# not show. Returns the misses with their axes appended.
proc tidemark::refine::miss_axes {grid states loadEdges slewEdges misses {percent 2.5} {floor 0.001}} {
    set result {}
    foreach miss $misses {
        lassign $miss i j
        set bends {}
        dict for {key state} $states {
            dict for {name matrix} [dict get $state tables] {
                foreach axis {load slew} edges [list $loadEdges $slewEdges] {
                    set middle [dict get $edges $key tables $name]
                    foreach side {0 1} {
                        if {$axis eq "load"} {
                            set row [expr {$i + $side}]
                            set simulated [lindex $middle $row $j]
                            set linear [expr {([lindex $matrix $row $j] + [lindex $matrix $row $j+1]) / 2.0}]
                        } else {
                            set column [expr {$j + $side}]
                            set simulated [lindex $middle $i $column]
                            set linear [expr {([lindex $matrix $i $column] + [lindex $matrix $i+1 $column]) / 2.0}]
                        }
                        if {abs($linear - $simulated) > max($percent / 100.0 * abs($simulated), $floor)
                                && $axis ni $bends} {
                            lappend bends $axis
                        }
                    }
                }
            }
        }
        if {[llength $bends] == 0} {
            set bends {slew load}
        }
        lappend result [concat [lrange $miss 0 6] [list [lsort $bends]]]
    }
    return $result
}

# GRID REPORT
# One line per cell and pass, naming the worst miss.
proc tidemark::refine::pass_line {cell pass grid misses} {
    set size "[llength [dict get $grid index_1]] x [llength [dict get $grid index_2]]"
    if {[llength $misses] == 0} {
        return "$cell: pass $pass, grid $size, every centre within 2.5% or 1 ps"
    }
    lassign [lindex [rank $misses] 0] i j ps percent name key
    return [format "%s: pass %d, grid %s, %d grid cells miss, worst %.2f ps (%.2f%%) in %s of %s" \
        $cell $pass $size [llength $misses] $ps $percent $name [tidemark::tables::state_name $key]]
}
