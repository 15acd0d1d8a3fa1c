namespace eval tidemark::bti {
    # Long-term reaction-diffusion form with H2 diffusion, from "Scheduled
    # Voltage Scaling for Increasing Lifetime in the Presence of NBTI",
    # Section III.A
    variable n [expr {1.0 / 6.0}]
    variable Ea 0.49                 ;# eV
    variable k 8.617333262e-5        ;# eV/K
    variable year [expr {365.25 * 86400.0}]   ;# s, Julian year
    variable keys {A_nbti A_pbti T0 R}

    # The documents give ages up to 10 years: the lifetime constraints of
    # Tables I and II of "Scheduled Voltage Scaling for Increasing Lifetime in
    # the Presence of NBTI" and the delay degradation of Table I of
    # "Applicability of Power-Gating Strategies for Aging Mitigation of CMOS
    # Logic Paths".
    variable documented 10           ;# years
}

# PARAMETERS
# config/bti.tcl is checked whole each time it is read. Messages name the
# file and the key, and a cell of input_probability must be in the corner
# table's cell list.
proc tidemark::bti::parameters {} {
    variable keys
    set path [file join [tidemark::config_dir] bti.tcl]
    set table [tidemark::config bti]
    set bad [list tidemark::ConfigFail $path]
    set result {}
    foreach key $keys {
        if {![dict exists $table $key]} {
            {*}$bad "$key is not set"
        }
        set value [dict get $table $key]
        if {![tidemark::Decimal $value] || $value <= 0} {
            {*}$bad "$key '$value' is not a positive number"
        }
        dict set result $key [expr {double($value)}]
    }
    set probabilities {}
    if {[dict exists $table input_probability]} {
        set probabilities [dict get $table input_probability]
    }
    if {![string is list $probabilities] || [llength $probabilities] % 2} {
        {*}$bad "input_probability is not a list of cell names and pins"
    }
    set cells [dict get [tidemark::corner_table] cells]
    set checked {}
    foreach {cell pins} $probabilities {
        if {![tidemark::plain_name $cell]} {
            {*}$bad "input_probability: cell name '$cell' is not a plain name"
        }
        if {$cell ni $cells} {
            {*}$bad "input_probability: $cell is not a cell of [tidemark::config_name corners]"
        }
        if {[dict exists $checked $cell]} {
            {*}$bad "input_probability: $cell is given twice"
        }
        if {![string is list $pins] || [llength $pins] % 2} {
            {*}$bad "input_probability: $cell: '$pins' is not a list of pins and probabilities"
        }
        dict set checked $cell {}
        foreach {pin value} $pins {
            if {[dict exists $checked $cell $pin]} {
                {*}$bad "input_probability: $cell $pin is given twice"
            }
            if {![tidemark::Decimal $value] || $value < 0 || $value > 1} {
                {*}$bad "input_probability: $cell $pin: '$value' is not a probability from 0 to 1"
            }
            dict set checked $cell $pin [expr {double($value)}]
        }
    }
    dict set result input_probability $checked
    return $result
}

# UNITS
proc tidemark::bti::seconds {years} {
    variable year
    if {![tidemark::Decimal $years]} {
        tidemark::fail "age '$years' is not a number of years"
    }
    if {$years < 0} {
        tidemark::fail "age $years years is negative"
    }
    return [expr {$years * $year}]
}

proc tidemark::bti::kelvin {celsius} {
    if {![tidemark::Decimal $celsius]} {
        tidemark::fail "temperature '$celsius' is not a number of degrees Celsius"
    }
    if {$celsius <= -273.15} {
        tidemark::fail "temperature $celsius C is at or below absolute zero"
    }
    return [expr {$celsius + 273.15}]
}

# The corner table spans -40 to 125 C and the documents 0 to 10 years.
# Outside them the model still computes, and the result is flagged.
proc tidemark::bti::extrapolated {celsius} {
    kelvin $celsius
    return [expr {$celsius < -40 || $celsius > 125}]
}

# One sentence per reason that a shift is an extrapolation
proc tidemark::bti::extrapolations {years celsius} {
    variable documented
    set reasons {}
    if {[extrapolated $celsius]} {
        lappend reasons "$celsius C lies outside -40 to 125 C, so every shift is an extrapolation"
    }
    seconds $years
    if {$years > $documented} {
        lappend reasons "$years years lies past the documents' $documented years, so every shift is an extrapolation"
    }
    return $reasons
}

# SHIFT
# Magnitude of the threshold shift in volts. The duty-cycle factor
# exp(-R (1 - duty) / duty) is our form of the recovery term in "Reactive
# Rejuvenation of CMOS Logic Paths Using Self-Activating Voltage Domains",
# Chapter One, Eq. 3. A duty of 0 returns 0 before that division.
proc tidemark::bti::shift {parameters type duty years celsius} {
    variable n
    variable Ea
    variable k
    set seconds [seconds $years]
    set kelvin [kelvin $celsius]
    if {![string is double -strict $duty] || $duty < 0 || $duty > 1} {
        tidemark::fail "duty '$duty' is not a fraction from 0 to 1"
    }
    switch -- $type {
        pmos    { set A [dict get $parameters A_nbti] }
        nmos    { set A [dict get $parameters A_pbti] }
        default { tidemark::fail "unknown device type '$type'" }
    }
    if {$duty == 0 || $seconds == 0} {
        return 0.0
    }
    set C [expr {exp(-$Ea / ($k * $kelvin)) / [dict get $parameters T0]}]
    set R [dict get $parameters R]
    return [expr {$A * pow($C * $seconds, $n) * exp(-$R * (1.0 - $duty) / $duty)}]
}

# AGE NAMES
# An age is a plain decimal number of years, so that its variant name can
# carry it exactly: 10 is 10y and 0.5 is 0p5y. Trailing zeros of the
# fraction are dropped, so 10.0 is the age 10 and names 10y too. what names
# the source of the text in messages (--years).
proc tidemark::bti::age {text {what age}} {
    if {[regexp {^(0|[1-9][0-9]*)(?:\.([0-9]+))?$} $text -> whole fraction]} {
        return [Decimal $whole [string trimright $fraction 0]]
    }
    if {[tidemark::Decimal $text] && $text < 0} {
        tidemark::fail "$what $text is a negative age"
    }
    tidemark::fail "$what '$text' is not a plain decimal number of years (such as 10 or 0.5)"
}

proc tidemark::bti::variant {years {what age}} {
    return [string map {. p} [age $years $what]]y
}

# The age a variant name was made from, as age gives it
proc tidemark::bti::years {variant} {
    if {![regexp {^(0|[1-9][0-9]*)(?:p([0-9]*[1-9]))?y$} $variant -> whole fraction]} {
        tidemark::fail "variant '$variant' names no age"
    }
    return [Decimal $whole $fraction]
}

# Kept as text, because expr would rewrite 0.000001 as 1e-06
proc tidemark::bti::Decimal {whole fraction} {
    if {$fraction eq ""} {
        return $whole
    }
    return $whole.$fraction
}

# AGED NETLIST
# Each shifted device gets a DC source in series with its gate. The device
# line's gate net becomes bti_NAME and the source follows on the next line,
# +|shift| for a PMOS and -|shift| for an NMOS, so both lose overdrive.
# Notes go into the header as comment lines.
# The Vth extraction deck copies these two lines as they are.
proc tidemark::bti::aged_spice {netlist shifts {notes {}}} {
    set cell [dict get $netlist cell]
    set devices [dict get $netlist devices]
    set physical [split [dict get $netlist spice] \n]
    set logical {}
    foreach line $physical {
        if {[string index $line 0] eq "+" && [llength $logical] > 0} {
            lset logical end "[lindex $logical end] [string range $line 1 end]"
        } else {
            lappend logical $line
        }
    }
    set done {}
    set lines {}
    foreach line $logical {
        set words [regexp -all -inline {\S+} $line]
        set name [string range [lindex $words 0] 1 end]
        if {![string equal -nocase [string index $line 0] X] || ![dict exists $shifts $name]
                || [dict get $shifts $name] == 0} {
            lappend lines $line
            continue
        }
        set device [dict get $devices $name]
        set gate [dict get $device g]
        if {[llength $words] < 6 || [lindex $words 2] ne $gate} {
            tidemark::fail "$cell: device line of $name does not carry its gate $gate third: '$line'"
        }
        set volts [expr {abs([dict get $shifts $name])}]
        switch -- [dict get $device type] {
            pmos { set value [format %.6g $volts] }
            nmos { set value [format %.6g [expr {-$volts}]] }
        }
        lappend lines [join [lreplace $words 2 2 bti_$name]] "VBTI_$name bti_$name $gate dc $value"
        lappend done $name
    }
    dict for {name volts} $shifts {
        if {$volts != 0 && $name ni $done} {
            tidemark::fail "$cell: device $name has a shift but no line in the netlist"
        }
    }
    set header [list "* generated by tide-mark from the kit's SPICE view with BTI gate sources"]
    foreach note $notes {
        lappend header "* $note"
    }
    return "[join $header \n]\n[join $lines \n]\n"
}
