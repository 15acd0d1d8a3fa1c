namespace eval tidemark::vth {
    variable step 0.001              ;# gate sweep, V
    variable drain 0.05              ;# |Vds|, V
    variable current 100e-9          ;# criterion per square, A
    variable tolerance 0.0005        ;# extracted against applied, V
    variable resolved 0.001          ;# applied shift above which the sign is judged, V
}

# AGED NETLIST LINES
# Returns dict NAME -> {device WORDS source WORDS} for the subcircuit of the
# cell, with NAME in capitals and either part absent where the netlist has no
# such line. Continuation lines are joined first.
proc tidemark::vth::aged_lines {text cell} {
    set body {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            continue
        }
        if {$first eq ".ends"} {
            if {$inside} break
            continue
        }
        if {$inside} {
            lappend body $words
        }
    }
    if {[llength $body] == 0} {
        tidemark::fail "$cell: the aged netlist holds no subcircuit $cell"
    }

    set lines {}
    foreach words $body {
        set name [string toupper [lindex $words 0]]
        if {[regexp {^VBTI_(.+)$} $name -> device]} {
            set part source
        } elseif {[regexp {^X(.+)$} $name -> device]} {
            set part device
        } else {
            continue
        }
        if {[dict exists $lines $device $part]} {
            tidemark::fail "$cell: the aged netlist has two $part lines for $device"
        }
        dict set lines $device $part $words
    }
    return $lines
}

# APPLIED SHIFTS
# The shift record holds per device {type duty shift}, under a key devices
# when it carries other keys too. Returns dict NAME -> {type TYPE shift VOLTS}.
proc tidemark::vth::applied {record cell} {
    set devices [expr {[dict exists $record devices] ? [dict get $record devices] : $record}]
    if {![string is list $devices] || [llength $devices] % 2} {
        tidemark::fail "$cell: the shift record's devices are not a dictionary"
    }
    set result {}
    dict for {name entry} $devices {
        if {![string is list $entry] || [llength $entry] % 2
            || ![dict exists $entry type] || ![dict exists $entry shift]} {
            tidemark::fail "$cell: the shift record of $name is garbled: '$entry'"
        }
        set type [dict get $entry type]
        if {$type ni {nmos pmos}} {
            tidemark::fail "$cell: the shift record of $name has type '$type'"
        }
        set shift [tidemark::spice::number [dict get $entry shift] "$cell: shift of $name"]
        if {$shift < 0} {
            tidemark::fail "$cell: the shift record of $name holds a negative magnitude $shift"
        }
        dict set result [string toupper $name] [dict create type $type shift $shift]
    }
    return $result
}

# DEVICES TO MEASURE
# Every device with a shift in the record, and every device the netlist gives
# a series source whatever the record says. Returns dict NAME -> {type shift
# device WORDS source WORDS w l m}, empty where no device is shifted (an age
# of 0).
proc tidemark::vth::devices {lines applied cell} {
    set names {}
    dict for {name entry} $applied {
        if {[dict get $entry shift] > 0} {
            lappend names $name
        }
    }
    dict for {name parts} $lines {
        if {[dict exists $parts source] && $name ni $names} {
            lappend names $name
        }
    }

    set result {}
    foreach name [lsort -dictionary $names] {
        if {![dict exists $lines $name device]} {
            tidemark::fail "$cell: the aged netlist has no device line X$name"
        }
        if {![dict exists $lines $name source]} {
            tidemark::fail "$cell: the aged netlist has no VBTI_$name line for shifted device $name"
        }
        set device [dict get $lines $name device]
        set source [dict get $lines $name source]
        if {[llength $device] < 6} {
            tidemark::fail "$cell: device line '$device' is garbled"
        }
        set model [lindex $device 5]
        if {![dict exists $::tidemark::cdl::models $model]} {
            tidemark::fail "$cell: device $name has model '$model', not one of [dict keys $::tidemark::cdl::models]"
        }
        set type [dict get $::tidemark::cdl::models $model]
        set shift 0.0
        if {[dict exists $applied $name]} {
            if {[dict get $applied $name type] ne $type} {
                tidemark::fail "$cell: device $name is $type in the aged netlist and [dict get $applied $name type] in the shift record"
            }
            set shift [dict get $applied $name shift]
        }
        if {![string equal -nocase [lindex $device 2] bti_$name]} {
            tidemark::fail "$cell: device $name has gate [lindex $device 2] in the aged netlist, not bti_$name"
        }
        if {[llength $source] < 4 || ![string equal -nocase [lindex $source 1] bti_$name]} {
            tidemark::fail "$cell: source line '$source' of $name does not start from bti_$name"
        }
        set entry [dict create type $type shift $shift device $device source $source m 1]
        foreach word [lrange $device 6 end] {
            if {[regexp {^(w|l|m)=(.+)$} [string tolower $word] -> key text]} {
                set value [tidemark::cdl::Number $text]
                if {$value eq "" || $value <= 0} {
                    tidemark::fail "$cell: device $name has $key=$text"
                }
                dict set entry $key $value
            }
        }
        foreach key {w l} {
            if {![dict exists $entry $key]} {
                tidemark::fail "$cell: device $name has no $key"
            }
        }
        dict set result $name $entry
    }
    return $result
}

# The kit's w is the total width over its ng fingers and m multiplies it, so
# the criterion scales with w x m / l and ng does not enter.
proc tidemark::vth::level {device} {
    variable current
    return [expr {$current * [dict get $device w] * [dict get $device m] / [dict get $device l]}]
}

# DECK
proc tidemark::vth::deck {cell corner devices} {
    variable drain
    set vdd [dict get $corner vdd]
    set lines {}
    set columns {}
    set lets {}
    set values {}
    dict for {name device} $devices {
        set lower [string tolower $name]
        if {[dict get $device type] eq "pmos"} {
            set rail hi
            set bias [expr {$vdd - $drain}]
        } else {
            set rail 0
            set bias $drain
        }
        set words [dict get $device device]
        lappend lines "* $name" \
            [join [lreplace $words 1 4 da_$lower [lindex $words 2] $rail $rail]] \
            [join [lreplace [dict get $device source] 2 2 gate]] \
            [join [lreplace $words 0 4 XFRESH_$name df_$lower gate $rail $rail]] \
            "VDA_$name da_$lower 0 $bias" \
            "VDF_$name df_$lower 0 $bias"
        lappend columns $name:aged $name:fresh
        lappend lets "let aged_$lower = i(vda_$lower)\[k\]" "let fresh_$lower = i(vdf_$lower)\[k\]"
        lappend values "\$&aged_$lower" "\$&fresh_$lower"
    }
    return [tidemark::spice::fill [tidemark::spice::template vth.sp] [dict create \
        CELL $cell CORNER [dict get $corner name] VARIANT [dict get $corner variant] \
        SECTION [dict get $corner section] TEMP [dict get $corner temp] VDD $vdd \
        DEVICES [join $lines \n] COLUMNS [join $columns] LETS [join $lets \n] VALUES [join $values]]]
}

# SWEEP RESULTS
# Returns dict {gate {volts ...} COLUMN {amps ...} ...} with every point of
# the sweep, or fails on a missing, extra or garbled line.
proc tidemark::vth::sweep {output devices vdd} {
    variable step
    set expected {}
    foreach name [dict keys $devices] {
        lappend expected $name:aged $name:fresh
    }
    set count [expr {int(round($vdd / $step)) + 1}]
    set columns {}
    set points {}
    foreach record [tidemark::spice::records $output] {
        switch -- [lindex $record 0] {
            columns {
                if {$columns ne {}} {
                    tidemark::fail "the sweep output has two column lines"
                }
                set columns [lrange $record 1 end]
                if {$columns ne $expected} {
                    tidemark::fail "the sweep output has columns '$columns', not '$expected'"
                }
            }
            point {
                if {$columns eq {}} {
                    tidemark::fail "the sweep output has a point before its column line"
                }
                if {[llength $record] != [llength $expected] + 2} {
                    tidemark::fail "sweep point '[join $record]' has [expr {[llength $record] - 2}] values for [llength $expected] columns"
                }
                lappend points [lmap text [lrange $record 1 end] {tidemark::spice::number $text "sweep value"}]
            }
        }
    }
    if {$columns eq {}} {
        tidemark::fail "the sweep output has no column line"
    }
    if {[llength $points] != $count} {
        tidemark::fail "the sweep output has [llength $points] points, not $count"
    }
    set result [dict create gate {}]
    foreach column $expected {
        dict set result $column {}
    }
    set k 0
    foreach point $points {
        set volts [lindex $point 0]
        if {abs($volts - $k * $step) > 1e-6} {
            tidemark::fail "sweep point $k is at $volts V, not [expr {$k * $step}] V"
        }
        dict lappend result gate $volts
        foreach column $expected value [lrange $point 1 end] {
            dict lappend result $column [expr {abs($value)}]
        }
        incr k
    }
    return $result
}

# CROSSING
# The gate voltage at which the current equals the level, by linear
# interpolation between the two sweep points about it. A point exactly at the
# level is the crossing. None, or more than one, fails.
proc tidemark::vth::crossing {volts currents level} {
    if {[llength $volts] != [llength $currents] || [llength $volts] < 2} {
        tidemark::fail "a sweep of [llength $volts] voltages and [llength $currents] currents has no crossing"
    }
    set found {}
    set last [expr {[llength $volts] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set here [expr {[lindex $currents $k] - $level}]
        if {$here == 0} {
            lappend found [lindex $volts $k]
            continue
        }
        if {$k == $last} break
        set next [expr {[lindex $currents $k+1] - $level}]
        if {$next != 0 && ($here < 0) != ($next < 0)} {
            set low [lindex $volts $k]
            set high [lindex $volts $k+1]
            lappend found [expr {$low + ($high - $low) * $here / ($here - $next)}]
        }
    }
    if {[llength $found] == 0} {
        tidemark::fail [format "the current never reaches %.4g A between %g and %g V" \
            $level [lindex $volts 0] [lindex $volts end]]
    }
    if {[llength $found] > 1} {
        tidemark::fail [format "the current crosses %.4g A %d times, at %s V" \
            $level [llength $found] [join [lmap v $found {format %.6f $v}] {, }]]
    }
    return [lindex $found 0]
}

# EXTRACTION
# Vth is given as |Vgs|, so the shift is positive when the device weakens for
# both types.
proc tidemark::vth::extract {devices sweep vdd} {
    set result {}
    dict for {name device} $devices {
        set level [level $device]
        set gates {}
        foreach copy {aged fresh} {
            try {
                lappend gates [crossing [dict get $sweep gate] [dict get $sweep $name:$copy] $level]
            } trap TIDEMARK {message} {
                tidemark::fail "$name $copy: $message"
            }
        }
        lassign $gates aged fresh
        if {[dict get $device type] eq "pmos"} {
            set aged [expr {$vdd - $aged}]
            set fresh [expr {$vdd - $fresh}]
        }
        dict set result $name [dict create type [dict get $device type] applied [dict get $device shift] \
            fresh $fresh aged $aged extracted [expr {$aged - $fresh}]]
    }
    return $result
}

# CHECK
proc tidemark::vth::difference_ok {applied extracted} {
    variable tolerance
    return [expr {abs($extracted - $applied) <= $tolerance}]
}

proc tidemark::vth::sign_ok {applied extracted} {
    variable resolved
    return [expr {$applied <= $resolved || $extracted > 0}]
}

# Returns one message per failing device, empty when every device passes.
proc tidemark::vth::verdict {cell results} {
    set failures {}
    dict for {name result} $results {
        set applied [dict get $result applied]
        set extracted [dict get $result extracted]
        set reasons {}
        if {![difference_ok $applied $extracted]} {
            lappend reasons "differs by more than 0.5 mV"
        }
        if {![sign_ok $applied $extracted]} {
            lappend reasons "moves the wrong way"
        }
        if {[llength $reasons] > 0} {
            lappend failures [format "%s: %s %s applied %.3f mV, extracted %.3f mV: %s" $cell \
                [dict get $result type] $name [expr {$applied * 1e3}] [expr {$extracted * 1e3}] [join $reasons { and }]]
        }
    }
    return $failures
}

# The device furthest from its applied shift, as {difference CELL NAME}, over
# dict CELL -> device results
proc tidemark::vth::worst {cells} {
    set worst {}
    dict for {cell results} $cells {
        dict for {name result} $results {
            set difference [expr {[dict get $result extracted] - [dict get $result applied]}]
            if {$worst eq {} || abs($difference) > abs([lindex $worst 0])} {
                set worst [list $difference $cell $name]
            }
        }
    }
    return $worst
}

# STEP
# prepare writes the run folder of one cell and returns its job, and finish
# reads that folder's run. A job is {cell corner dir devices}. A cell with no
# shifted device gets no run folder and an empty dir.
proc tidemark::vth::prepare {cell cornerName variant agedPath record} {
    set corner [tidemark::corner $cornerName $variant]
    set lines [aged_lines [tidemark::read_file $agedPath] $cell]
    set devices [devices $lines [applied $record $cell] $cell]
    if {[dict size $devices] == 0} {
        return [dict create cell $cell corner $corner dir {} devices {}]
    }
    set dir [tidemark::store::run_dir vth $corner $cell]
    tidemark::spice::prepare $dir [deck $cell $corner $devices]
    return [dict create cell $cell corner $corner dir $dir devices $devices]
}

proc tidemark::vth::finish {job code output} {
    set cell [dict get $job cell]
    set vdd [dict get $job corner vdd]
    try {
        tidemark::spice::check [dict get $job dir] $output $code
        set results [extract [dict get $job devices] [sweep $output [dict get $job devices] $vdd] $vdd]
        set cpu [tidemark::spice::cpu $output [dict get $job dir]]
    } trap TIDEMARK {message} {
        tidemark::fail "$cell: $message"
    }
    return [dict create devices $results failures [verdict $cell $results] cpu $cpu]
}

# Runs the cells of a list of jobs through the worker pool and returns dict
# CELL -> result, or {failed MESSAGE} where the run or its output failed.
proc tidemark::vth::simulate {jobs} {
    set runs [tidemark::pool::run [lmap job $jobs {dict get $job dir}]]
    set result {}
    foreach job $jobs {
        lassign [dict get $runs [dict get $job dir]] code output
        try {
            dict set result [dict get $job cell] [finish $job $code $output]
        } trap TIDEMARK {message} {
            dict set result [dict get $job cell] [dict create failed $message]
        }
    }
    return $result
}
