namespace eval tidemark::tables {
    variable start 100e-12   ;# first input edge
    variable settle 0.01     ;# settled within 1% of VDD before each edge
    variable doublings 3
    variable stepdiv 20
    variable stepcap 20e-12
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

# Time allowed after an edge before the next one; unsettled points double it.
proc tidemark::tables::wait {ramp load} {
    return [expr {2.0 * $ramp + 1e-9 + $load * 5e4}]
}

proc tidemark::tables::edge {sense inputEdge} {
    if {$sense eq "positive_unate"} {
        return $inputEdge
    }
    return [expr {$inputEdge eq "rise" ? "fall" : "rise"}]
}

# POINT CONTROL BLOCK
# Times are in seconds and loads in farads. The output is judged settled just
# before the second edge and at the stop time; only then are the measures run,
# so an unsettled point never prints an ngspice error.
proc tidemark::tables::point {id slew load wait levels sense vdd} {
    variable start
    variable settle
    set rampRise [ramp $levels $slew rise]
    set rampFall [ramp $levels $slew fall]
    set second [expr {$start + $rampRise + $wait}]
    set stop [expr {$second + $rampFall + $wait}]
    set step [expr {min(max($rampRise / $::tidemark::tables::stepdiv, 0.2e-12), $::tidemark::tables::stepcap)}]
    set first [edge $sense rise]
    set final [expr {$first eq "rise" ? $vdd : 0.0}]
    set initial [expr {$first eq "rise" ? 0.0 : $vdd}]
    set tolerance [expr {$settle * $vdd}]

    set lines [list \
        "alterparam ramp=$rampRise" "alterparam rampfall=$rampFall" "alterparam wait=$wait" "alterparam cload=$load" reset \
        "tran $step $stop 0 $step" \
        "meas tran s1 find v(out) at=$second" \
        "meas tran s2 find v(out) at=[expr {$stop - $step}]" \
        "if (abs(s1 - $final) < $tolerance) & (abs(s2 - $initial) < $tolerance)"]

    foreach {name inputEdge from} [list 1 rise 0 2 fall $second] {
        set outputEdge [edge $sense $inputEdge]
        set inputVolts [dict get $levels input_$inputEdge]
        set outputVolts [dict get $levels output_$outputEdge]
        set low [dict get $levels lower_$outputEdge]
        set high [dict get $levels upper_$outputEdge]
        set delay "d$name trig v(in) val=$inputVolts $inputEdge=1 td=$from targ v(out) val=$outputVolts $outputEdge=1 td=$from"
        if {$outputEdge eq "rise"} {
            set transition "t$name trig v(out) val=$low rise=1 td=$from targ v(out) val=$high rise=1 td=$from"
        } else {
            set transition "t$name trig v(out) val=$high fall=1 td=$from targ v(out) val=$low fall=1 td=$from"
        }
        set edgeStart [expr {$name == 1 ? $start : $second}]
        set edgeEnd [expr {$edgeStart + ($name == 1 ? $rampRise : $rampFall)}]
        lappend lines "meas tran $delay" "meas tran $transition" \
            "meas tran q$name integ i(vin) from=$edgeStart to=$edgeEnd"
    }
    lappend lines "echo TM point $id ok \$&d1 \$&t1 \$&d2 \$&t2 \$&q1 \$&q2" else \
        "echo TM point $id unsettled \$&s1 \$&s2" end
    return [join $lines \n]
}
