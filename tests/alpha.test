package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

# The alpha-power law written out apart from the product
proc law {k vth0 alpha b vdd x} {
    return [expr {$k * $vdd / pow($vdd - $vth0 - $x, $alpha) + $b * $x}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# SUB-GRID
test alpha-subgrid-1 {every index up to four values, then the ends and the thirds} -body {
    lmap count {1 2 3 4 5 6 7 15 19} {tidemark::alpha::subgrid_axis $count}
} -result {0 {0 1} {0 1 2} {0 1 2 3} {0 1 3 4} {0 2 3 5} {0 2 4 6} {0 5 9 14} {0 6 12 18}}

test alpha-subgrid-2 {a count that is not a positive integer fails} -body {
    lmap count {0 -3 2.5 seven {}} {
        catch {tidemark::alpha::subgrid_axis $count} message
        set message
    }
} -result {{axis length '0' is not a positive integer} {axis length '-3' is not a positive integer} {axis length '2.5' is not a positive integer} {axis length 'seven' is not a positive integer} {axis length '' is not a positive integer}}

# FIT
# Five shifts as the fit runs them (fresh, then 0.5, 1.5, 2.0 and 2.5 times
# a 50 mV scale), and a sixth between them
set shifts {0 0.025 0.075 0.1 0.125}
set sixth 0.05

proc synthetic {k vth0 alpha b} {
    set values [lmap x $::shifts {law $k $vth0 $alpha $b 1.2 $x}]
    set fit [tidemark::alpha::fit $::shifts $values 1.2]
    return [list \
        [near [dict get $fit K] $k [expr {1e-6 * abs($k)}]] \
        [near [dict get $fit Vth0] $vth0 1e-9] \
        [near [dict get $fit alpha] $alpha 1e-8] \
        [near [dict get $fit b] $b 1e-5] \
        [near [tidemark::alpha::predict $fit $::sixth] [law $k $vth0 $alpha $b 1.2 $::sixth] 0.01] \
        [expr {[dict get $fit residual] < 1e-6}]]
}

test alpha-fit-1 {known parameters come back, alpha and b positive} -body {
    synthetic 200.0 0.4 1.3 150.0
} -result {1 1 1 1 1 1}

test alpha-fit-2 {known parameters come back, alpha positive and b negative} -body {
    synthetic 200.0 0.4 1.3 -150.0
} -result {1 1 1 1 1 1}

test alpha-fit-3 {known parameters come back, alpha negative and b positive} -body {
    synthetic 300.0 0.3 -1.5 100.0
} -result {1 1 1 1 1 1}

test alpha-fit-4 {known parameters come back, alpha and b negative} -body {
    synthetic 300.0 0.3 -1.5 -100.0
} -result {1 1 1 1 1 1}

# buf_8, rising output at typ_1p20V_25C, 2.5074 ns and 1 fF: the delay first
# dips and then grows with S. S = 1.0 is left out of the fit and predicted.
set bufScales {0 0.5 1.0 1.5 2.0 2.5}
set bufDelays {332.03 329.71 330.10 333.73 341.18 352.98}

test alpha-fit-5 {buf_8 rise: residuals and the left-out S = 1 within 0.5 ps} -body {
    set xs {}
    set values {}
    foreach scale $bufScales delay $bufDelays {
        if {$scale != 1.0} {
            lappend xs [expr {0.05 * $scale}]
            lappend values $delay
        }
    }
    set fit [tidemark::alpha::fit $xs $values 1.2]
    set residuals [lmap x $xs value $values {expr {[tidemark::alpha::predict $fit $x] - $value}}]
    set predicted [tidemark::alpha::predict $fit 0.05]
    puts [format "alpha-fit-5: K %.4f, Vth0 %.4f V, alpha %.4f, b %.2f ps/V, residuals %s ps, S = 1 predicted %.3f ps against 330.10 ps" \
        [dict get $fit K] [dict get $fit Vth0] [dict get $fit alpha] [dict get $fit b] \
        [lmap r $residuals {format %+.4f $r}] $predicted]
    list [tcl::mathfunc::max {*}[lmap r $residuals {expr {abs($r)}}]] [near $predicted 330.10 0.5] \
        [near [dict get $fit residual] [tcl::mathfunc::max {*}[lmap r $residuals {expr {abs($r)}}]] 1e-9]
} -match glob -result {0.0* 1 1}

test alpha-fit-6 {a fit is stopped at its iteration limit and fails naming it} -body {
    set xs {0 0.025 0.075 0.1 0.125}
    set values {332.03 329.71 333.73 341.18 352.98}
    set needed [dict get [tidemark::alpha::fit $xs $values 1.2] iterations]
    list [expr {$needed > 2}] [dict get [tidemark::alpha::fit $xs $values 1.2 $needed] iterations] \
        [catch {tidemark::alpha::fit $xs $values 1.2 [expr {$needed - 1}]} message] \
        [string equal $message "the fit did not converge within [expr {$needed - 1}] iterations"] \
        [catch {tidemark::alpha::fit $xs $values 1.2 2} message] $message
} -match glob -result {1 * 1 1 1 {the fit did not converge within 2 iterations}}

test alpha-fit-7 {three points fail} -body {
    tidemark::alpha::fit {0 0.05 0.1} {100 101 103} 1.2
} -returnCodes error -result {3 points cannot fit the four parameters K, Vth0, alpha and b}

# Points that rise steeply at the last shift: the least squares takes the
# pole against the near bound with a residual far past a tenth of the
# held-out bound, while the same shifts with a gentle rise fit.
test alpha-fit-8 {a pole pressed against the fitted range fails naming the pole} -body {
    tidemark::alpha::fit {0 0.025 0.075 0.1 0.125} {100 101 103 110 400} 1.2
} -returnCodes error -match glob -result {the fit's pole lies in the fitted range: its least squares presses VDD - Vth0 (156.2500 mV) against 1.25 times the largest x (125.0000 mV), where its largest residual is 30.08* ps, past 0.5000 ps}

# sg13g2_inv_1 A to Y at typ_1p20V_125C, 2.5074 ns and 0.0648 pF: the output
# fall slew, whose slope in S rises and then falls, at the fresh run and S =
# 0.5, 1.5, 2.0 and 2.5 times the 10-year scale, as the fit step's decks
# measured it. Its pole is pressed and kept, well within 2 ps / 10.
test alpha-fit-14 {a pressed fit whose residuals stay within a tenth of the bound is kept and marked} -body {
    set xs {0 0.019443862 0.058331587 0.077775449 0.097219312}
    set fit [tidemark::alpha::fit $xs {853.476 862.552 880.089 888.210 895.713} 1.2]
    list [dict get $fit bound] [expr {[dict get $fit residual] < 0.1 * 0.05 * 853.476}] \
        [expr {abs(1.2 - [dict get $fit Vth0] - 1.25 * 0.097219312) < 1e-3 * 0.097219312}]
} -result {near 1 1}

# The fall delay of the same cell at the fastest slew and lightest load, from
# the ramp's start, rises almost straight, and its least squares runs to the
# far bound.
test alpha-fit-15 {an optimum at the far bound is kept and marked} -body {
    set xs {0.0 0.019443862 0.058331587 0.077775449 0.097219312}
    set fit [tidemark::alpha::fit $xs {33.7610 33.9617 34.3823 34.6018 34.8272} 1.2]
    list [dict get $fit bound] [format %.2f [expr {1.2 - [dict get $fit Vth0]}]] [expr {[dict get $fit residual] < 0.001}]
} -result {far 10.00 1}

test alpha-fit-16 {the residual a pressed fit may keep, just inside and past 2 ps and 5%} -body {
    list [tidemark::alpha::pressed_limit {30 20 25}] [tidemark::alpha::pressed_limit {40.01 50 60}] \
        [tidemark::alpha::pressed_limit {900 800 850}] [tidemark::alpha::pressed_limit {-900 800}]
} -result {0.2 0.20005000000000003 4.0 4.0}

# A delay fitted from the ramp's start: 2089.5 ps of lead at a 2.5074 ns
# input leaves the enable of sg13g2_ebufn_2 at -188.58 to -28.06 ps as a
# table value, so the limit is a tenth of 2 ps and not of 5% of 2061 ps.
test alpha-fit-18 {the residual limit of a pressed delay is taken on the table value} -body {
    lmap value [list [tidemark::alpha::pressed_limit {1900.92 2061.44} 2089.5] \
        [tidemark::alpha::pressed_limit {1900.92 2061.44}] [tidemark::alpha::pressed_limit {-160 -300} -100]] {
        format %.6g $value
    }
} -result {0.2 9.5046 0.3}

# sg13g2_inv_1, output rise slew at typ_1p20V_125C, 0.6408 ns and 0.0234 pF,
# at the fresh run and 0.5, 1.5, 2.0 and 2.5 times the 10-year scale. The
# design review's descent in VDD - Vth0 and alpha with Marquardt's damping
# took 78,568 iterations to its stop on these points, and a direct run at
# the 10-year scale moved the slew by 4.28 ps.
test alpha-fit-19 {a slow valley converges well within the limit and predicts the 10-year move} -body {
    set fit [tidemark::alpha::fit {0.0 0.019443862 0.058331587 0.077775449 0.097219312} \
        {228.272 230.451 234.525 236.344 237.978} 1.2]
    list [expr {[dict get $fit iterations] < 200}] [expr {abs([tidemark::alpha::difference $fit 0.038887724] - 4.28) < 0.05}]
} -result {1 1}

test alpha-fit-17 {a garbled value has no residual limit} -body {
    tidemark::alpha::pressed_limit {30 2x0}
} -returnCodes error -result {values: '2x0' is not a number}

test alpha-fit-9 {the same shifts with a gentle rise fit} -body {
    set fit [tidemark::alpha::fit {0 0.025 0.075 0.1 0.125} {100 101 103 104.5 106.3} 1.2]
    expr {1.2 - [dict get $fit Vth0] > 0.125}
} -result 1

test alpha-fit-10 {shifts and values of unequal length fail} -body {
    tidemark::alpha::fit {0 0.025 0.075 0.1 0.125} {100 101 103 110} 1.2
} -returnCodes error -result {5 shifts against 4 values}

test alpha-fit-11 {a value that is not a number fails} -body {
    tidemark::alpha::fit {0 0.025 0.075 0.1 0.125} {100 101 103ps 110 120} 1.2
} -returnCodes error -result {values: '103ps' is not a number}

test alpha-fit-12 {four points with a repeated shift fail} -body {
    tidemark::alpha::fit {0 0.025 0.025 0.1} {100 101 101.2 110} 1.2
} -returnCodes error -result {the points hold 3 distinct shifts, fewer than the four parameters}

test alpha-fit-13 {a negative shift, a bad VDD and a bad limit fail} -body {
    lmap arguments {
        {{0 -0.025 0.075 0.1} {100 101 103 110} 1.2}
        {{0 0.025 0.075 0.1} {100 101 103 110} 0}
        {{0 0.025 0.075 0.1} {100 101 103 110} 1.2 0}
    } {
        catch {tidemark::alpha::fit {*}$arguments} message
        set message
    }
} -result {{shift -0.025 V is negative} {VDD '0' is not a positive number} {iteration limit '0' is not a positive integer}}

# PREDICTION
set knownFit {K 200.0 Vth0 0.4 alpha 1.3 b -150.0 vdd 1.2}

test alpha-predict-1 {the law at a shift, and the difference from the fresh value} -body {
    list [near [tidemark::alpha::predict $knownFit 0.08] [law 200.0 0.4 1.3 -150.0 1.2 0.08] 1e-9] \
        [near [tidemark::alpha::difference $knownFit 0.08] \
            [expr {[law 200.0 0.4 1.3 -150.0 1.2 0.08] - [law 200.0 0.4 1.3 -150.0 1.2 0]}] 1e-9]
} -result {1 1}

test alpha-predict-2 {a shift at the pole fails} -body {
    tidemark::alpha::predict $knownFit 0.8
} -returnCodes error -result {shift 800.0000 mV lies at or past the fit's pole at 800.0000 mV}

test alpha-predict-3 {a fit without a parameter fails} -body {
    tidemark::alpha::predict [dict remove $knownFit alpha] 0.05
} -returnCodes error -result {fit has no number for alpha}

# DIFFERENCE GRID
# Sub-grid rows 0 2 3 of four slews and columns 0 2 of three loads, with
# every corner of the difference table different
set slews {0.02 0.1 0.5 2.5}
set loads {0.001 0.004 0.064}
set subRows {0 2 3}
set subColumns {0 2}
set subMatrix {{1.0 -4.0} {7.5 12.0} {20.0 31.0}}

proc bilinear {x0 x1 y0 y1 q00 q01 q10 q11 x y} {
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set v [expr {($y - $y0) / ($y1 - $y0)}]
    return [expr {(1 - $u) * (1 - $v) * $q00 + (1 - $u) * $v * $q01 + $u * (1 - $v) * $q10 + $u * $v * $q11}]
}

test alpha-grid-1 {off the sub-grid in both axes, and in the last interval of the loads} -body {
    set grid [tidemark::alpha::difference_grid $slews $loads $subRows $subColumns $subMatrix]
    near [lindex $grid 1 1] [bilinear 0.02 0.5 0.001 0.064 1.0 -4.0 7.5 12.0 0.1 0.004] 1e-12
} -result 1

test alpha-grid-2 {off the sub-grid in both axes, in the last interval of both} -body {
    set grid [tidemark::alpha::difference_grid {0.02 0.1 0.5 1.0 2.5} $loads {0 2 4} $subColumns $subMatrix]
    near [lindex $grid 3 1] [bilinear 0.5 2.5 0.001 0.064 7.5 12.0 20.0 31.0 1.0 0.004] 1e-12
} -result 1

test alpha-grid-3 {sub-grid points keep their values} -body {
    set grid [tidemark::alpha::difference_grid $slews $loads $subRows $subColumns $subMatrix]
    list [lindex $grid 0 0] [lindex $grid 0 2] [lindex $grid 2 0] [lindex $grid 3 2] [llength $grid] [llength [lindex $grid 0]]
} -result {1.0 -4.0 7.5 31.0 4 3}

test alpha-grid-4 {a table of one value} -body {
    tidemark::alpha::difference_grid {0.5} {0.01} {0} {0} {{3.25}}
} -result 3.25

test alpha-grid-5 {one slew and several loads} -body {
    set grid [tidemark::alpha::difference_grid {0.5} $loads {0} {0 2} {{2.0 6.0}}]
    near [lindex $grid 0 1] [expr {2.0 + 4.0 * 0.003 / 0.063}] 1e-12
} -result 1

test alpha-grid-6 {a matrix of the wrong shape fails} -body {
    list [catch {tidemark::alpha::difference_grid $slews $loads $subRows $subColumns {{1 2} {3 4}}} message] $message \
        [catch {tidemark::alpha::difference_grid $slews $loads $subRows $subColumns {{1 2} {3 4} {5}}} message] $message
} -result {1 {difference matrix has 2 rows against 3 sub-grid rows} 1 {difference matrix row has 1 values against 2 sub-grid columns}}

test alpha-grid-7 {a sub-grid without the last index fails} -body {
    tidemark::alpha::difference_grid $slews $loads {0 2} $subColumns {{1 2} {3 4}}
} -returnCodes error -result {sub-grid rows {0 2} misses the first or last index of its 4 values}

test alpha-grid-8 {a garbled value or index fails} -body {
    list [catch {tidemark::alpha::difference_grid $slews $loads $subRows $subColumns {{1 2} {3 x} {5 6}}} message] $message \
        [catch {tidemark::alpha::difference_grid {0.02 0.1 0.1 2.5} $loads $subRows $subColumns $subMatrix} message] $message
} -result {1 {difference matrix: 'x' is not a number} 1 {index_1 is not positive and rising at 0.1}}

# HELD-OUT POINTS
# Each point in short form: kind and grid indices, or the off-grid values
# to six digits with their intervals
proc short {points} {
    lmap point $points {
        if {[dict get $point kind] eq "off"} {
            list off [format %.6g [dict get $point slew]] [format %.6g [dict get $point load]] \
                [dict get $point position1] [dict get $point position2]
        } else {
            list [dict get $point kind] [dict get $point i] [dict get $point j]
        }
    }
}

# The count, whether all are distinct and inside the table, whether each
# off-grid point lies strictly between the grid values of its interval, or
# on the grid value of an axis where its position is one index, and whether
# the last interval of both axes holds one of them
proc properties {index1 index2 points} {
    set distinct [llength [lsort -unique [lmap point $points {list [dict get $point slew] [dict get $point load]}]]]
    set inside 1
    set between 1
    set last 0
    foreach point $points {
        set slew [dict get $point slew]
        set load [dict get $point load]
        if {$slew < [lindex $index1 0] || $slew > [lindex $index1 end] || $load < [lindex $index2 0] || $load > [lindex $index2 end]} {
            set inside 0
        }
        if {[dict get $point kind] ne "off"} {
            continue
        }
        foreach value [list $slew $load] index [list $index1 $index2] position [list [dict get $point position1] [dict get $point position2]] {
            lassign $position low high
            if {$high eq ""} {
                if {$value != [lindex $index $low]} {
                    set between 0
                }
            } elseif {!($value > [lindex $index $low] && $value < [lindex $index $high])} {
                set between 0
            }
        }
        lassign [dict get $point position1] k1 k2
        lassign [dict get $point position2] m1 m2
        if {$k2 == [llength $index1] - 1 && $m2 == [llength $index2] - 1} {
            set last 1
        }
    }
    return [list [llength $points] $distinct $inside $between $last]
}

proc held_out {index1 index2} {
    tidemark::alpha::heldout_points $index1 $index2 \
        [tidemark::alpha::subgrid_axis [llength $index1]] [tidemark::alpha::subgrid_axis [llength $index2]]
}

test alpha-heldout-1 {4x4: every grid point in the sub-grid, so four off-grid points, three in the first load interval and one in the first slew interval} -body {
    set index1 {0.1 0.2 0.4 0.8}
    set index2 {1 2 4 8}
    set points [held_out $index1 $index2]
    list [short $points] [properties $index1 $index2 $points]
} -result {{{corner 0 0} {corner 0 3} {corner 3 0} {corner 3 3} {off 0.565685 5.65685 {2 3} {2 3}} {off 0.282843 2.82843 {1 2} {1 2}} {off 0.118921 6.72717 {0 1} {2 3}} {off 0.672717 1.18921 {2 3} {0 1}} {off 0.1 1.5 0 {0 1}} {off 0.15 1.5 {0 1} {0 1}} {off 0.6 1.5 {2 3} {0 1}} {off 0.15 1 {0 1} 0}} {12 12 1 1 1}}

test alpha-heldout-2 {5x5: the centre and a point beside it off the sub-grid} -body {
    set index1 {0.1 0.2 0.4 0.8 1.6}
    set index2 {1 2 4 8 16}
    set points [held_out $index1 $index2]
    list [short $points] [properties $index1 $index2 $points]
} -result {{{corner 0 0} {corner 0 4} {corner 4 0} {corner 4 4} {grid 2 2} {grid 1 2} {off 1.13137 11.3137 {3 4} {3 4}} {off 0.282843 2.82843 {1 2} {1 2}} {off 0.1 1.5 0 {0 1}} {off 0.15 1.5 {0 1} {0 1}} {off 1.2 1.5 {3 4} {0 1}} {off 0.15 1 {0 1} 0}} {12 12 1 1 1}}

test alpha-heldout-3 {7x7: the centre, then the lowest tie near (1/4, 3/4)} -body {
    set index1 {1 2 3 4 5 6 7}
    set index2 {10 20 30 40 50 60 70}
    set points [held_out $index1 $index2]
    list [short $points] [properties $index1 $index2 $points]
} -result {{{corner 0 0} {corner 0 6} {corner 6 0} {corner 6 6} {grid 3 3} {grid 1 4} {off 6.48074 64.8074 {5 6} {5 6}} {off 3.4641 34.641 {2 3} {2 3}} {off 1 15 0 {0 1}} {off 1.5 15 {0 1} {0 1}} {off 6.5 15 {5 6} {0 1}} {off 1.5 10 {0 1} 0}} {12 12 1 1 1}}

test alpha-heldout-4 {the committed grid of ebufn_2} -body {
    set grid [dict create]
    foreach line [split [tidemark::read_file [file join $::tidemark::home config grids sg13g2_ebufn_2.tcl]] \n] {
        if {[regexp {^set (index_[12]) \{([^\}]*)\}$} $line -> name values]} {
            dict set grid $name $values
        }
    }
    set index1 [dict get $grid index_1]
    set index2 [dict get $grid index_2]
    set points [held_out $index1 $index2]
    list [llength $index1] [llength $index2] [short $points] [properties $index1 $index2 $points]
} -result {15 20 {{corner 0 0} {corner 0 19} {corner 14 0} {corner 14 19} {grid 7 9} {grid 3 14} {off 2.3467 0.541183 {13 14} {18 19}} {off 0.39974 0.0381689 {6 7} {9 10}} {off 0.0186 0.00128121 0 {0 1}} {off 0.02835 0.00128121 {0 1} {0 1}} {off 2.35185 0.00128121 {13 14} {0 1}} {off 0.02835 0.001 {0 1} 0}} {12 12 1 1 1}}

test alpha-heldout-5 {2x2: the middle interval is the last, so a quarter of it, and the first slew interval is the last} -body {
    set points [held_out {0.1 0.4} {1 16}]
    list [short $points] [properties {0.1 0.4} {1 16} $points]
} -result {{{corner 0 0} {corner 0 1} {corner 1 0} {corner 1 1} {off 0.2 4 {0 1} {0 1}} {off 0.141421 2 {0 1} {0 1}} {off 0.141421 8 {0 1} {0 1}} {off 0.282843 2 {0 1} {0 1}} {off 0.1 8.5 0 {0 1}} {off 0.25 8.5 {0 1} {0 1}} {off 0.25 1 {0 1} 0}} {11 11 1 1 1}}

test alpha-heldout-6 {one slew: points vary in load only, each once} -body {
    short [held_out {0.5} {1 16}]
} -result {{corner 0 0} {corner 0 1} {off 0.5 4 0 {0 1}} {off 0.5 2 0 {0 1}} {off 0.5 8 0 {0 1}} {off 0.5 8.5 0 {0 1}}}

test alpha-heldout-7 {a table of one value has one point} -body {
    short [held_out {0.5} {0.01}]
} -result {{corner 0 0}}

test alpha-heldout-8 {a sub-grid without the first index fails} -body {
    tidemark::alpha::heldout_points {0.1 0.2 0.4 0.8 1.6} {1 2} {1 3 4} {0 1}
} -returnCodes error -result {sub-grid rows {1 3 4} misses the first or last index of its 5 values}

# JUDGEMENT
proc judged {direct predicted} {
    set result [tidemark::alpha::judge $direct $predicted]
    return [list [dict get $result miss] [format %.4f [dict get $result error]] [format %.3f [dict get $result bound]]]
}

test alpha-judge-1 {5% of 100 ps just past and just inside, both signs} -body {
    list [judged 100 105.01] [judged 100 104.99] [judged 100 94.99] [judged 100 95.01]
} -result {{1 5.0100 5.000} {0 4.9900 5.000} {1 -5.0100 5.000} {0 -4.9900 5.000}}

test alpha-judge-2 {2 ps on 10 ps just past and just inside, both signs} -body {
    list [judged 10 12.01] [judged 10 11.99] [judged 10 7.99] [judged 10 8.01]
} -result {{1 2.0100 2.000} {0 1.9900 2.000} {1 -2.0100 2.000} {0 -1.9900 2.000}}

test alpha-judge-3 {percent and over} -body {
    set result [tidemark::alpha::judge -80 -86]
    list [format %.2f [dict get $result percent]] [format %.3f [dict get $result over]] [dict get $result miss]
} -result {-7.50 1.500 1}

test alpha-judge-4 {a direct value of 0 ps is judged on 2 ps without a percent} -body {
    set result [tidemark::alpha::judge 0 1.5]
    list [dict get $result percent] [dict get $result miss]
} -result {{} 0}

test alpha-judge-5 {a value that is not a number fails} -body {
    list [catch {tidemark::alpha::judge 100 {}} message] $message \
        [catch {tidemark::alpha::judge 1e3x 100} message] $message
} -result {1 {predicted value '' is not a number} 1 {direct value '1e3x' is not a number}}

# WORST
test alpha-worst-1 {the largest over wins in either order} -body {
    set small {over 0.4 table cell_rise}
    set large {over 1.3 table rise_transition}
    list [dict get [tidemark::alpha::worst [list $small $large]] table] \
        [dict get [tidemark::alpha::worst [list $large $small]] table]
} -result {rise_transition rise_transition}

test alpha-worst-2 {an empty list fails} -body {
    tidemark::alpha::worst {}
} -returnCodes error -result {no judged points}

test alpha-worst-3 {a point without over fails} -body {
    tidemark::alpha::worst {{over 0.4} {table cell_fall}}
} -returnCodes error -result {judged point 'table cell_fall' has no number for over}

# DENSER SUB-GRID
test alpha-denser-1 {a grid index adds both neighbours} -body {
    tidemark::alpha::denser 15 {0 5 9 14} {7}
} -result {0 5 6 8 9 14}

test alpha-denser-2 {an interval adds both of its ends} -body {
    tidemark::alpha::denser 15 {0 5 9 14} {{10 11}}
} -result {0 5 9 10 11 14}

test alpha-denser-3 {neighbours past either end are clipped} -body {
    list [tidemark::alpha::denser 7 {0 2 4 6} {0}] [tidemark::alpha::denser 7 {0 2 4 6} {6}] \
        [tidemark::alpha::denser 7 {0 2 4 6} {0 6 {2 3}}]
} -result {{0 1 2 4 6} {0 2 4 5 6} {0 1 2 3 4 5 6}}

test alpha-denser-4 {a garbled position fails} -body {
    list [catch {tidemark::alpha::denser 7 {0 2 4 6} {{2 4}}} message] $message \
        [catch {tidemark::alpha::denser 7 {0 2 4 6} {7}} message] $message
} -result {1 {missed position '2 4' is neither a grid index nor an interval {k k+1} of 7 values} 1 {missed position '7' is neither a grid index nor an interval {k k+1} of 7 values}}

# FIT SCALES
# At 125 C the 1-year shift is 10^(-1/6) = 0.6813 of the 10-year one.
test alpha-scales-1 {10 and 1 years pass and give the fit scales} -body {
    set s10 0.05
    set s1 [expr {$s10 * 10 ** (-1.0 / 6.0)}]
    set fit [tidemark::alpha::scales [list $s10 $s1]]
    list [format %.4f [expr {$s1 / $s10}]] [lmap scale $fit {format %.4f [expr {$scale / $s10}]}]
} -result {0.6813 {0.5000 1.5000 2.0000 2.5000}}

test alpha-scales-2 {an age scale 0.17 from the 0.5 fit scale fails} -body {
    tidemark::alpha::scales {0.05 0.0335}
} -returnCodes error -result {age scale 0.0335 V (0.670 of the largest) lies closer than 0.18 of the largest to the fit scale 0.025 V (0.5 of the largest)}

test alpha-scales-3 {an age scale 0.17 from the fresh point fails} -body {
    tidemark::alpha::scales {0.05 0.0085}
} -returnCodes error -result {age scale 0.0085 V (0.170 of the largest) lies closer than 0.18 of the largest to the fresh point}

test alpha-scales-4 {an empty list or a scale that is not positive fails} -body {
    list [catch {tidemark::alpha::scales {}} message] $message \
        [catch {tidemark::alpha::scales {0.05 0}} message] $message \
        [catch {tidemark::alpha::scales {0.05 5mV}} message] $message
} -result {1 {no age scales} 1 {age scale 0 V is not positive} 1 {age scales: '5mV' is not a number}}

cleanupTests
