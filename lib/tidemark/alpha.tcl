namespace eval tidemark::alpha {
    variable iterationLimit 10000    ;# of each descent
    variable topMaximum 10.0         ;# V, largest VDD - Vth0
    variable poleMargin 0.25         ;# least (VDD - Vth0) / largest x - 1
    variable pressedShare 0.1        ;# of the held-out bound, a pressed fit's largest residual
    variable boundReach 1e-3         ;# of a bound, counted as on it
    variable costFloor 1e-18         ;# ps^2, an exact fit
    variable costTolerance 1e-10
    variable stepTolerance 1e-6
    variable valueTolerance 1e-8     ;# ps, move of every fitted value

    # Scan for the starts: VDD - Vth0 - largest x as a fraction of VDD,
    # and alpha. The scan skips alpha = -1 and -1/2, where the curvature of
    # the power term is zero or folds back.
    variable gaps {0.01 0.05 0.2 0.5 1.0 3.0}
    variable alphas {-2.5 -1.5 -0.75 -0.25 0.5 1.0 1.5 2.5 4.0}

    variable fitScales {0.5 1.5 2.0 2.5}
    variable spacing 0.18            ;# of the largest scale
}

# SUB-GRID
proc tidemark::alpha::subgrid_axis {count} {
    set count [Count "axis length" $count]
    if {$count <= 4} {
        set result {}
        for {set i 0} {$i < $count} {incr i} {
            lappend result $i
        }
        return $result
    }
    set last [expr {$count - 1}]
    return [list 0 [expr {($last + 1) / 3}] [expr {(2 * $last + 1) / 3}] $last]
}

# INPUT CHECKS
proc tidemark::alpha::Numbers {what values} {
    if {![string is list $values]} {
        tidemark::fail "$what is not a list"
    }
    foreach value $values {
        if {![tidemark::Decimal $value]} {
            tidemark::fail "$what: '$value' is not a number"
        }
    }
}

proc tidemark::alpha::Count {what value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
        tidemark::fail "$what '$value' is not a positive integer"
    }
    return [scan $value %d]
}

# FIT
# d = K * VDD / (VDD - Vth0 - x)^alpha + b * x. With u = VDD - Vth0 the
# power term is F * VDD * (1 - w * x)^(-c / w), where w = 1 / u,
# c = alpha / u and F = K / u^alpha. F and b come from a linear least-squares
# solve at each (c, w) (variable projection), and Levenberg-Marquardt moves
# c and w. The valley of equal curvature, which bends sharply in
# (Vth0, alpha), is nearly straight in (c, w), and the box on w keeps the
# pole past the largest x. An optimum on the far side of the box (VDD - Vth0
# at topMaximum) is kept and marked, because nearly straight data fit there
# as well as anywhere, where the power term tends to an exponential in x.
# The near side holds the pole a quarter of the fitted range past its end.
# Some arcs bend both ways as S grows (sg13g2_inv_1 at 2.5074 ns and
# 0.0648 pF, the output fall slew, whose slope in S rises and then falls),
# which the law cannot follow, and their least squares presses the pole
# against that side. Such a fit is kept and marked when its residuals stay
# within a tenth of the held-out bound, and otherwise fails on its pole.
proc tidemark::alpha::fit {xs values vdd {limit {}} {offset 0.0}} {
    variable iterationLimit
    variable topMaximum
    variable poleMargin
    if {$limit eq ""} {
        set limit $iterationLimit
    }
    set limit [Count "iteration limit" $limit]
    Numbers shifts $xs
    Numbers values $values
    if {![tidemark::Decimal $vdd] || $vdd <= 0} {
        tidemark::fail "VDD '$vdd' is not a positive number"
    }
    if {[llength $xs] != [llength $values]} {
        tidemark::fail "[llength $xs] shifts against [llength $values] values"
    }
    if {[llength $xs] < 4} {
        tidemark::fail "[llength $xs] points cannot fit the four parameters K, Vth0, alpha and b"
    }
    foreach x $xs {
        if {$x < 0} {
            tidemark::fail "shift $x V is negative"
        }
    }
    set distinct [llength [lsort -unique -real $xs]]
    if {$distinct < 4} {
        tidemark::fail "the points hold $distinct distinct shifts, fewer than the four parameters"
    }
    set xs [lmap x $xs {expr {double($x)}}]
    set values [lmap value $values {expr {double($value)}}]
    set vdd [expr {double($vdd)}]
    set xmax [tcl::mathfunc::max {*}$xs]
    if {$xmax >= $topMaximum} {
        tidemark::fail "largest shift $xmax V is not below $topMaximum V"
    }
    set bounds [list [expr {1.0 / $topMaximum}] [expr {1.0 / ($xmax * (1.0 + $poleMargin))}]]

    # Every start runs, and the least cost is kept
    set best {}
    foreach start [Starts $xs $values $vdd $xmax] {
        lassign $start c w
        set w [expr {min(max($w, [lindex $bounds 0]), [lindex $bounds 1])}]
        set run [Descend $xs $values $vdd $c $w $bounds $limit]
        if {$best eq "" || [dict get $run cost] < [dict get $best cost]
                || ([dict get $run cost] == [dict get $best cost] && [dict get $run end] eq "converged")} {
            set best $run
        }
    }

    set w [dict get $best w]
    set top [expr {1.0 / $w}]
    set residual 0.0
    foreach r [dict get $best residuals] {
        set residual [expr {max($residual, abs($r))}]
    }
    switch -- [dict get $best end] {
        limit {
            tidemark::fail "the fit did not converge within $limit iterations"
        }
        pole {
            set allowed [pressed_limit $values $offset]
            if {$residual > $allowed} {
                tidemark::fail [format "the fit's pole lies in the fitted range: its least squares presses VDD - Vth0\
                    (%.4f mV) against %g times the largest x (%.4f mV), where its largest residual is %.4f ps,\
                    past %.4f ps" [expr {$top * 1e3}] [expr {1.0 + $poleMargin}] [expr {$xmax * 1e3}] $residual $allowed]
            }
        }
    }
    set alpha [expr {[dict get $best c] * $top}]
    if {$alpha * log($top) > 700} {
        tidemark::fail [format "the fit's K overflows a double (VDD - Vth0 = %.4g V, alpha = %.4g)" $top $alpha]
    }
    set k [expr {[dict get $best F] * exp($alpha * log($top))}]
    set bound [dict get {converged {} far far pole near} [dict get $best end]]
    return [dict create K $k Vth0 [expr {$vdd - $top}] alpha $alpha b [dict get $best b] \
        vdd $vdd residual $residual cost [dict get $best cost] iterations [dict get $best iterations] bound $bound]
}

# The largest residual that a fit pressed against the near bound may keep: a
# tenth of the held-out bound at the table value of least magnitude, in ps.
# A delay is fitted from the start of the input ramp, so the offset, the
# time from there to the input threshold, is taken off first, or a 2.5 ns
# input would loosen the bound ninefold.
proc tidemark::alpha::pressed_limit {values {offset 0.0}} {
    variable pressedShare
    Numbers values $values
    Numbers offset [list $offset]
    if {[llength $values] == 0} {
        tidemark::fail "no values to bound a residual by"
    }
    set least [tcl::mathfunc::min {*}[lmap value $values {expr {abs($value - $offset)}}]]
    return [expr {$pressedShare * max(0.05 * $least, 2.0)}]
}

# The best point of the scan for each sign of alpha, because a descent
# seldom crosses from one sign to the other
proc tidemark::alpha::Starts {xs values vdd xmax} {
    variable gaps
    variable alphas
    set best {}
    foreach gap $gaps {
        set w [expr {1.0 / ($xmax + $gap * $vdd)}]
        foreach alpha $alphas {
            set c [expr {$alpha * $w}]
            set sign [expr {$alpha > 0}]
            set here [Project $xs $values $vdd $c $w]
            if {$here ne "" && (![dict exists $best $sign] || [lindex $here 0] < [lindex [dict get $best $sign] 0])} {
                dict set best $sign [list [lindex $here 0] $c $w]
            }
        }
    }
    return [lmap {sign start} $best {lrange $start 1 2}]
}

# One Levenberg-Marquardt descent, with Nielsen's update of the damping.
# An iteration is one Jacobian. The descent has converged when an accepted
# step moves no fitted value by more than valueTolerance, or changes the
# cost by at most costTolerance of itself (or leaves it below costFloor)
# and moves c by at most stepTolerance of (1 + |c|) and w by at most
# stepTolerance of its distance to the nearer bound. Where the data hold
# little curvature, c and w drift along a valley of equal fits, so the
# fitted values decide. A descent that creeps toward a bound with its fitted
# values still moving runs on until it lies on it. It ends
# on the pole when it converges within boundReach of the upper bound of w,
# and far when within boundReach of the lower. A point from which no damped
# step lowers the cost is stationary and counts as converged.
proc tidemark::alpha::Descend {xs values vdd c w bounds limit} {
    variable costFloor
    variable costTolerance
    variable stepTolerance
    variable valueTolerance
    variable boundReach
    lassign $bounds low high
    set here [Project $xs $values $vdd $c $w]
    set cost [lindex $here 0]
    set damping 1e-3
    set growth 2.0
    set end limit
    for {set iteration 1} {$iteration <= $limit} {incr iteration} {
        lassign [Normal $xs $c $w $here] a11 a12 a22 g1 g2
        set accepted 0

        # A flat direction gets a damping scale of its own, so the system
        # stays regular
        set floor [expr {1e-12 * max($a11, $a22)}]
        if {$floor == 0} {
            set end converged
            break
        }
        set e1 [expr {max($a11, $floor)}]
        set e2 [expr {max($a22, $floor)}]
        while {$damping < 1e16} {
            # A step whose arithmetic overflows is refused like one that
            # raises the cost
            if {![catch {
                set d1 [expr {$a11 + $damping * $e1}]
                set d2 [expr {$a22 + $damping * $e2}]
                set det [expr {$d1 * $d2 - $a12 * $a12}]
                set dc [expr {-($d2 * $g1 - $a12 * $g2) / $det}]
                set dw [expr {-($d1 * $g2 - $a12 * $g1) / $det}]
                set wNext [expr {min(max($w + $dw, $low), $high)}]
                set dw [expr {$wNext - $w}]
                set cNext [expr {$c + $dc}]
                set predicted [expr {-2.0 * ($g1 * $dc + $g2 * $dw)
                    - ($a11 * $dc * $dc + 2.0 * $a12 * $dc * $dw + $a22 * $dw * $dw)}]
                set next {}
                if {$predicted > 0} {
                    set next [Project $xs $values $vdd $cNext $wNext]
                }
            }] && $next ne "" && [lindex $next 0] < $cost} {
                set gain [expr {($cost - [lindex $next 0]) / $predicted}]
                set damping [expr {$damping * max(1.0 / 3.0, 1.0 - (2.0 * $gain - 1.0) ** 3)}]
                set growth 2.0
                set accepted 1
                break
            }
            set damping [expr {$damping * $growth}]
            set growth [expr {$growth * 2.0}]
        }
        if {!$accepted} {
            set end converged
            break
        }
        set before $cost
        set moved 0.0
        foreach old [lindex $here 3] new [lindex $next 3] {
            set moved [expr {max($moved, abs($new - $old))}]
        }
        set c $cNext
        set w $wNext
        set here $next
        set cost [lindex $here 0]
        if {$moved <= $valueTolerance || (($before - $cost <= $costTolerance * $before || $cost <= $costFloor)
                && abs($dc) <= $stepTolerance * (1.0 + abs($c))
                && abs($dw) <= $stepTolerance * min($w - $low, $high - $w))} {
            set end converged
            break
        }
    }
    if {$end eq "converged"} {
        if {$w >= $high * (1.0 - $boundReach)} {
            set end pole
        } elseif {$w <= $low * (1.0 + $boundReach)} {
            set end far
        }
    }
    lassign $here cost F b residuals
    return [dict create c $c w $w F $F b $b cost $cost residuals $residuals end $end \
        iterations [expr {min($iteration, $limit)}]]
}

# F and b at fixed (c, w), as {cost F b residuals columns s11 s12 s22 det},
# or {} where the power term overflows or its column is too near parallel
# to x to separate them
proc tidemark::alpha::Project {xs values vdd c w} {
    set power [expr {$c / $w}]
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set r1 0.0
    set r2 0.0
    set columns {}
    foreach x $xs value $values {
        set exponent [expr {-$power * log(1.0 - $w * $x)}]
        if {$exponent > 300} {
            return {}
        }
        set term [expr {$vdd * exp($exponent)}]
        lappend columns $term
        set s11 [expr {$s11 + $term * $term}]
        set s12 [expr {$s12 + $term * $x}]
        set s22 [expr {$s22 + $x * $x}]
        set r1 [expr {$r1 + $term * $value}]
        set r2 [expr {$r2 + $x * $value}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {$det <= 1e-12 * $s11 * $s22} {
        return {}
    }
    set scale [expr {($r1 * $s22 - $r2 * $s12) / $det}]
    set b [expr {($s11 * $r2 - $s12 * $r1) / $det}]
    set residuals {}
    set cost 0.0
    foreach x $xs value $values term $columns {
        set r [expr {$value - $scale * $term - $b * $x}]
        lappend residuals $r
        set cost [expr {$cost + $r * $r}]
    }
    return [list $cost $scale $b $residuals $columns $s11 $s12 $s22 $det]
}

# Normal equations of the projected residual with Kaufman's Jacobian: the
# derivative of the power column, less its part in the span of both columns
proc tidemark::alpha::Normal {xs c w here} {
    lassign $here cost scale b residuals columns s11 s12 s22 det
    set byC {}
    set byW {}
    foreach x $xs term $columns {
        set log [expr {log(1.0 - $w * $x)}]
        lappend byC [expr {-$scale * $term * $log / $w}]
        lappend byW [expr {$scale * $term * $c / $w * ($log / $w + $x / (1.0 - $w * $x))}]
    }
    set jacobian {}
    foreach derivative [list $byC $byW] {
        set t1 0.0
        set t2 0.0
        foreach x $xs term $columns v $derivative {
            set t1 [expr {$t1 + $term * $v}]
            set t2 [expr {$t2 + $x * $v}]
        }
        set k1 [expr {($t1 * $s22 - $t2 * $s12) / $det}]
        set k2 [expr {($s11 * $t2 - $s12 * $t1) / $det}]
        lappend jacobian [lmap x $xs term $columns v $derivative {
            expr {$k1 * $term + $k2 * $x - $v}
        }]
    }
    lassign $jacobian j1 j2
    set a11 0.0
    set a12 0.0
    set a22 0.0
    set g1 0.0
    set g2 0.0
    foreach u $j1 v $j2 r $residuals {
        set a11 [expr {$a11 + $u * $u}]
        set a12 [expr {$a12 + $u * $v}]
        set a22 [expr {$a22 + $v * $v}]
        set g1 [expr {$g1 + $u * $r}]
        set g2 [expr {$g2 + $v * $r}]
    }
    return [list $a11 $a12 $a22 $g1 $g2]
}

# PREDICTION
proc tidemark::alpha::predict {fit x} {
    foreach key {K Vth0 alpha b vdd} {
        if {![dict exists $fit $key] || ![tidemark::Decimal [dict get $fit $key]]} {
            tidemark::fail "fit has no number for $key"
        }
    }
    if {![tidemark::Decimal $x]} {
        tidemark::fail "shift '$x' is not a number"
    }
    dict with fit {}
    set base [expr {$vdd - $Vth0 - $x}]
    if {$base <= 0} {
        tidemark::fail [format "shift %.4f mV lies at or past the fit's pole at %.4f mV" [expr {$x * 1e3}] [expr {($vdd - $Vth0) * 1e3}]]
    }
    return [expr {$K * $vdd * exp(-$alpha * log($base)) + $b * $x}]
}

proc tidemark::alpha::difference {fit x} {
    return [expr {[predict $fit $x] - [predict $fit 0]}]
}

# DIFFERENCE GRID
# An index axis must be positive and rising for the log, and a sub-grid axis
# must hold its first and last index, so nothing is extrapolated.
proc tidemark::alpha::CheckIndex {what index} {
    Numbers $what $index
    if {[llength $index] == 0} {
        tidemark::fail "$what is empty"
    }
    set previous 0
    foreach value $index {
        if {$value <= $previous} {
            tidemark::fail "$what is not positive and rising at $value"
        }
        set previous $value
    }
}

proc tidemark::alpha::CheckAxis {what axis count} {
    if {![string is list $axis] || [llength $axis] == 0} {
        tidemark::fail "$what is not a list of grid indices"
    }
    set previous -1
    foreach i $axis {
        if {![regexp {^[0-9]+$} $i] || [scan $i %d] <= $previous || [scan $i %d] >= $count} {
            tidemark::fail "$what {$axis} is not a rising list of indices from 0 to [expr {$count - 1}]"
        }
        set previous [scan $i %d]
    }
    if {[lindex $axis 0] != 0 || [lindex $axis end] != $count - 1} {
        tidemark::fail "$what {$axis} misses the first or last index of its $count values"
    }
    return [lmap i $axis {scan $i %d}]
}

# Per grid index: the sub-grid position below it and the weight of the one
# above, linear in the index value as the tables themselves are read. At slow
# inputs the difference grows about in proportion to the slew, and weights in
# log slew put sg13g2_nand3b_1's aged B to Y rise slew at 0.0585 ns and
# 0.0038 pF at 62.31 ps against 57.43 ps from a direct run (typ_1p20V_125C,
# 10 years), where linear weights miss no grid point of seven cells.
proc tidemark::alpha::Weights {index axis} {
    set result {}
    set k 0
    set last [expr {[llength $axis] - 1}]
    for {set i 0} {$i < [llength $index]} {incr i} {
        if {$last == 0} {
            lappend result [list 0 0.0]
            continue
        }
        while {$k < $last - 1 && $i > [lindex $axis $k+1]} {
            incr k
        }
        set low [lindex $index [lindex $axis $k]]
        set high [lindex $index [lindex $axis $k+1]]
        lappend result [list $k [expr {double([lindex $index $i] - $low) / ($high - $low)}]]
    }
    return $result
}

proc tidemark::alpha::difference_grid {index1 index2 rows columns matrix} {
    CheckIndex index_1 $index1
    CheckIndex index_2 $index2
    set rows [CheckAxis "sub-grid rows" $rows [llength $index1]]
    set columns [CheckAxis "sub-grid columns" $columns [llength $index2]]
    if {![string is list $matrix] || [llength $matrix] != [llength $rows]} {
        tidemark::fail "difference matrix has [llength $matrix] rows against [llength $rows] sub-grid rows"
    }
    foreach row $matrix {
        Numbers "difference matrix" $row
        if {[llength $row] != [llength $columns]} {
            tidemark::fail "difference matrix row has [llength $row] values against [llength $columns] sub-grid columns"
        }
    }
    set lastRow [expr {[llength $rows] - 1}]
    set lastColumn [expr {[llength $columns] - 1}]
    set result {}
    foreach weight1 [Weights $index1 $rows] {
        lassign $weight1 k u
        set next [expr {min($k + 1, $lastRow)}]
        set line {}
        foreach weight2 [Weights $index2 $columns] {
            lassign $weight2 m v
            set after [expr {min($m + 1, $lastColumn)}]
            lappend line [expr {(1 - $u) * (1 - $v) * [lindex $matrix $k $m]
                + (1 - $u) * $v * [lindex $matrix $k $after]
                + $u * (1 - $v) * [lindex $matrix $next $m]
                + $u * $v * [lindex $matrix $next $after]}]
        }
        lappend result $line
    }
    return $result
}

# HELD-OUT POINTS
# The points of one arc state and edge, each once, in this order:
# - the corners of the table
# - two grid points off the sub-grid (slew index not in the rows or load
#   index not in the columns): first the one nearest (1/2, 1/2) in index
#   position scaled to 0..1 on each axis, then of the rest the one nearest
#   (1/4, 3/4), ties going to the lower slew index and then the lower load
#   index
# - an off-grid point at the geometric midpoint of the last interval of
#   both axes
# - an off-grid point at the geometric midpoint of the middle interval of
#   each axis (the lower of the two middle ones when their count is even),
#   or a quarter of the way along it in log on an axis where the middle
#   interval is the last
# - in place of each grid point missing from the two (when fewer lie off
#   the sub-grid), first the point a quarter of the way along the first
#   slew interval and three quarters along the last load interval, then
#   the point three quarters along the last slew interval and a quarter
#   along the first load interval, both in log
# On an axis of one value every point takes that value. An off-grid point
# that lands on a grid point or on an earlier point is dropped, so a table
# of at least two values on each axis always gets eight points. Each point
# also carries position1 and position2, its grid index or interval {k k+1}
# on each axis as denser takes them.
proc tidemark::alpha::heldout_points {index1 index2 rows columns} {
    CheckIndex index_1 $index1
    CheckIndex index_2 $index2
    set rows [CheckAxis "sub-grid rows" $rows [llength $index1]]
    set columns [CheckAxis "sub-grid columns" $columns [llength $index2]]
    set last1 [expr {[llength $index1] - 1}]
    set last2 [expr {[llength $index2] - 1}]
    set points {}
    set seen {}

    # Corners
    foreach i [lsort -unique -integer [list 0 $last1]] {
        foreach j [lsort -unique -integer [list 0 $last2]] {
            lappend points [GridPoint corner $index1 $index2 $i $j]
        }
    }

    # Grid points off the sub-grid, nearest each target in exact integer
    # arithmetic so that ties are ties
    set span1 [expr {max($last1, 1)}]
    set span2 [expr {max($last2, 1)}]
    set chosen {}
    foreach target {{2 2} {1 3}} {
        lassign $target quarter1 quarter2
        set best {}
        for {set i 0} {$i <= $last1} {incr i} {
            for {set j 0} {$j <= $last2} {incr j} {
                if {($i in $rows && $j in $columns) || [list $i $j] in $chosen} {
                    continue
                }
                set distance [expr {(4 * $i - $quarter1 * $span1) ** 2 * $span2 ** 2
                    + (4 * $j - $quarter2 * $span2) ** 2 * $span1 ** 2}]
                if {$best eq "" || $distance < [lindex $best 0]} {
                    set best [list $distance $i $j]
                }
            }
        }
        if {$best ne ""} {
            lappend chosen [lrange $best 1 2]
            lappend points [GridPoint grid $index1 $index2 {*}[lrange $best 1 2]]
        }
    }

    # Off-grid points
    set places {{last 0.5 last 0.5} {middle {} middle {}}}
    set spares {{first 0.25 last 0.75} {last 0.75 first 0.25}}
    lappend places {*}[lrange $spares 0 [expr {1 - [llength $chosen]}]]
    foreach place $places {
        lassign $place where1 fraction1 where2 fraction2
        OffPoint points seen {*}[Between $index1 $where1 $fraction1] {*}[Between $index2 $where2 $fraction2]
    }

    # The first load interval at the fastest slew, in the first slew interval
    # and in the last, and the first slew interval at the lightest load, each
    # at the arithmetic midpoint, where linear interpolation misses a bent
    # table the most
    foreach {place1 place2} {fastest first first first last first first fastest} {
        OffPoint points seen {*}[Midpoint $index1 $place1] {*}[Midpoint $index2 $place2]
    }
    return $points
}

# An off-grid point joins the list unless it lies on the grid in both axes
# or is there already
proc tidemark::alpha::OffPoint {pointsName seenName slew position1 load position2} {
    upvar 1 $pointsName points $seenName seen
    if {[llength $position1] == 1 && [llength $position2] == 1} {
        return
    }
    if {[list $slew $load] in $seen} {
        return
    }
    lappend seen [list $slew $load]
    lappend points [dict create kind off slew $slew load $load position1 $position1 position2 $position2]
}

# The arithmetic midpoint of the first or last interval of an axis, or its
# first value (fastest, the lightest load on the load axis), as {value
# position}
proc tidemark::alpha::Midpoint {index where} {
    set count [llength $index]
    if {$count == 1 || $where eq "fastest"} {
        return [list [lindex $index 0] 0]
    }
    set k [expr {$where eq "first" ? 0 : $count - 2}]
    return [list [expr {([lindex $index $k] + [lindex $index $k+1]) / 2.0}] [list $k [expr {$k + 1}]]]
}

proc tidemark::alpha::GridPoint {kind index1 index2 i j} {
    return [dict create kind $kind slew [lindex $index1 $i] load [lindex $index2 $j] \
        i $i j $j position1 $i position2 $j]
}

# A value between grid values of one axis, as {value position}: the position
# is the interval {k k+1}, or the index 0 on an axis of one value
proc tidemark::alpha::Between {index where fraction} {
    set count [llength $index]
    if {$count == 1} {
        return [list [lindex $index 0] 0]
    }
    switch -- $where {
        first {
            set k 0
        }
        last {
            set k [expr {$count - 2}]
        }
        middle {
            set k [expr {($count - 2) / 2}]
            set fraction [expr {$k == $count - 2 ? 0.25 : 0.5}]
        }
    }
    set low [lindex $index $k]
    set high [lindex $index $k+1]
    if {$fraction == 0.5} {
        set value [expr {sqrt($low * $high)}]
    } else {
        set value [expr {exp((1 - $fraction) * log($low) + $fraction * log($high))}]
    }
    return [list $value [list $k [expr {$k + 1}]]]
}

# JUDGEMENT
# The bound is 5% of the direct value or 2 ps, whichever is larger. The
# percent is left empty for a direct value of exactly 0 ps, where it has no
# meaning, and the bound of 2 ps still judges the point.
proc tidemark::alpha::judge {direct predicted} {
    foreach {what value} [list "direct value" $direct "predicted value" $predicted] {
        if {![tidemark::Decimal $value]} {
            tidemark::fail "$what '$value' is not a number"
        }
    }
    set error [expr {double($predicted) - $direct}]
    set bound [expr {max(0.05 * abs($direct), 2.0)}]
    set percent [expr {$direct == 0 ? "" : 100.0 * $error / abs($direct)}]
    set over [expr {abs($error) / $bound}]
    return [dict create error $error percent $percent bound $bound over $over miss [expr {$over > 1}]]
}

# The first of equal worst ones is kept.
proc tidemark::alpha::worst {judged} {
    if {![string is list $judged] || [llength $judged] == 0} {
        tidemark::fail "no judged points"
    }
    set result {}
    foreach point $judged {
        if {[catch {dict get $point over} over] || ![tidemark::Decimal $over]} {
            tidemark::fail "judged point '$point' has no number for over"
        }
        if {$result eq "" || $over > [dict get $result over]} {
            set result $point
        }
    }
    return $result
}

# DENSER SUB-GRID
proc tidemark::alpha::denser {count indices missed} {
    set count [Count "axis length" $count]
    set indices [CheckAxis "sub-grid axis" $indices $count]
    if {![string is list $missed]} {
        tidemark::fail "missed positions are not a list"
    }
    set result $indices
    foreach position $missed {
        if {[regexp {^[0-9]+$} $position] && [scan $position %d] < $count} {
            set i [scan $position %d]
            set added [list [expr {$i - 1}] [expr {$i + 1}]]
        } elseif {[string is list $position] && [llength $position] == 2
                && [regexp {^[0-9]+$} [lindex $position 0]] && [regexp {^[0-9]+$} [lindex $position 1]]
                && [scan [lindex $position 1] %d] == [scan [lindex $position 0] %d] + 1
                && [scan [lindex $position 1] %d] < $count} {
            set added [lmap i $position {scan $i %d}]
        } else {
            tidemark::fail "missed position '$position' is neither a grid index nor an interval {k k+1} of $count values"
        }
        foreach i $added {
            if {$i >= 0 && $i < $count} {
                lappend result $i
            }
        }
    }
    return [lsort -integer -unique $result]
}

# FIT SCALES
# Each written age must keep 0.18 of the largest scale away from every fit
# scale and from the fresh point, so that a held-out age is never almost a
# fitted one.
proc tidemark::alpha::scales {ageScales} {
    variable fitScales
    variable spacing
    Numbers "age scales" $ageScales
    if {[llength $ageScales] == 0} {
        tidemark::fail "no age scales"
    }
    foreach scale $ageScales {
        if {$scale <= 0} {
            tidemark::fail "age scale $scale V is not positive"
        }
    }
    set largest [tcl::mathfunc::max {*}$ageScales]
    set result [lmap fraction $fitScales {expr {$fraction * $largest}}]
    foreach scale $ageScales {
        if {$scale < $spacing * $largest} {
            tidemark::fail [format "age scale %.4g V (%.3f of the largest) lies closer than %.2f of the largest to the fresh point" \
                $scale [expr {$scale / $largest}] $spacing]
        }
        foreach fraction $fitScales fit $result {
            if {abs($scale - $fit) < $spacing * $largest} {
                tidemark::fail [format "age scale %.4g V (%.3f of the largest) lies closer than %.2f of the largest to the fit scale %.4g V (%s of the largest)" \
                    $scale [expr {$scale / $largest}] $spacing $fit $fraction]
            }
        }
    }
    return $result
}
