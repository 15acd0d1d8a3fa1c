namespace eval tidemark::stress {}

# PREDICATE
# The source is the diffusion terminal at the higher potential for a PMOS
# and at the lower one for an NMOS. nets holds the volts of one operating
# point under the netlist's own net names.
proc tidemark::stress::stressed {device nets vdd} {
    foreach terminal {d g s} {
        set net [dict get $device $terminal]
        if {![dict exists $nets $net]} {
            tidemark::fail "net $net has no voltage in the operating point"
        }
        set $terminal [dict get $nets $net]
    }
    switch -- [dict get $device type] {
        pmos    { return [expr {max($d, $s) - $g >= $vdd / 2.0}] }
        nmos    { return [expr {$g - min($d, $s) >= $vdd / 2.0}] }
        default { tidemark::fail "unknown device type '[dict get $device type]'" }
    }
}

# INPUT PROBABILITIES
# 0.5 for every input, then the cell's entry in config/bti.tcl, then the
# --probability options. A pin that is not an input of the cell fails.
proc tidemark::stress::probabilities {netlist configured {overrides {}}} {
    set cell [dict get $netlist cell]
    set inputs [dict get $netlist inputs]
    set result {}
    foreach pin $inputs {
        dict set result $pin 0.5
    }
    set given {}
    if {[dict exists $configured $cell]} {
        set given [dict get $configured $cell]
    }
    foreach {source entries} [list [tidemark::config_name bti] $given --probability $overrides] {
        dict for {pin value} $entries {
            if {$pin ni $inputs} {
                tidemark::fail "$cell: $source gives a probability for $pin, which is not an input ([join $inputs {, }])"
            }
            if {![string is double -strict $value] || $value < 0 || $value > 1} {
                tidemark::fail "$cell: $source gives $pin the probability '$value', not a number from 0 to 1"
            }
            dict set result $pin [expr {double($value)}]
        }
    }
    return $result
}

# A state's weight is the product of its inputs' probabilities.
proc tidemark::stress::weight {inputs probabilities} {
    set weight 1.0
    dict for {pin value} $inputs {
        set p [dict get $probabilities $pin]
        set weight [expr {$weight * ($value ? $p : 1.0 - $p)}]
    }
    return $weight
}

# STRESS MAP
# Per device: type, the points at which it is stressed as {inputs point
# share} (share 0.5 for a held point of a released state) and the duty.
# A released state uses its two held points, because the untied output
# floats (ebufn_2 with A = 0 leaves Z at 0.631 V at typ_1p20V_25C).
proc tidemark::stress::map {netlist states vdd probabilities} {
    set cell [dict get $netlist cell]
    set result {}
    dict for {name device} [dict get $netlist devices] {
        set duty 0.0
        set stressedAt {}
        dict for {values state} $states {
            set inputs [dict get $state inputs]
            if {[dict exists $state held0] && [dict exists $state held1]} {
                set points {held0 held1}
                set share 0.5
            } else {
                set points {untied}
                set share 1.0
            }
            foreach point $points {
                try {
                    set hit [stressed $device [dict get $state $point nets] $vdd]
                } trap TIDEMARK {message} {
                    tidemark::fail "$cell: $name in state $inputs ($point): $message"
                }
                if {$hit} {
                    set duty [expr {$duty + $share * [weight $inputs $probabilities]}]
                    lappend stressedAt [list $inputs $point $share]
                }
            }
        }
        dict set result $name [dict create type [dict get $device type] stressed $stressedAt duty $duty]
    }
    return $result
}

# One point as text, A=0 TE_B=1 or A=0 TE_B=1 held at 0
proc tidemark::stress::point_text {entry} {
    lassign $entry inputs point
    set text [join [lmap {pin value} $inputs {string cat $pin = $value}]]
    if {[regexp {^held([01])$} $point -> rail]} {
        append text " held at $rail"
    }
    return $text
}

proc tidemark::stress::device_lines {cell devices} {
    set lines {}
    foreach name [lsort -dictionary [dict keys $devices]] {
        set device [dict get $devices $name]
        set points [lmap entry [dict get $device stressed] {point_text $entry}]
        lappend lines [format "%s %-4s %s duty %.6g  stressed in: %s" $cell $name [dict get $device type] \
            [dict get $device duty] [expr {[llength $points] ? [join $points {; }] : "none"}]]
    }
    return $lines
}
