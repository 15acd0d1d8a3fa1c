namespace eval tidemark::liberty {
    # Strings may not cross a line except through a backslash continuation,
    # so an unterminated string is caught on its own line.
    variable token_pattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\[ \t\r]*\n|[{}();:,]|[^\s{}();:,"/\\]+(?:/[^\s{}();:,"/*\\][^\s{}();:,"/\\]*)*|\S}

    variable units {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit}
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable nominal {nom_process nom_temperature nom_voltage}
    variable table_names {cell_rise rise_transition cell_fall fall_transition}
    variable delay_variables {input_net_transition total_output_net_capacitance}

    # parser state, valid during one parse
    variable path {}
    variable tokens {}
    variable offsets {}
    variable starts {}
    variable position 0
}

# TOKENS
proc tidemark::liberty::Line {offset} {
    variable starts
    return [expr {[lsearch -bisect -integer $starts $offset] + 1}]
}

proc tidemark::liberty::Fail {offset message} {
    variable path
    tidemark::fail "liberty $path line [Line $offset]: $message"
}

proc tidemark::liberty::Tokenize {text} {
    variable token_pattern
    variable tokens {}
    variable offsets {}
    variable starts {0}

    set offset 0
    foreach line [split $text \n] {
        incr offset [expr {[string length $line] + 1}]
        lappend starts $offset
    }

    foreach span [regexp -all -inline -indices -- $token_pattern $text] {
        lassign $span first last
        set token [string range $text $first $last]
        switch -glob -- $token {
            {/\**} - {//*} {
                continue
            }
            {\\} {
                Fail $first "stray backslash"
            }
            {\\*} {
                continue
            }
            {"} {
                Fail $first "string is not closed on its line"
            }
            / {
                if {[string index $text $first+1] eq "*"} {
                    Fail $first "comment is not closed"
                }
            }
        }
        lappend tokens $token
        lappend offsets $first
    }
}

proc tidemark::liberty::Unquote {token} {
    if {[string index $token 0] ne "\""} {
        return $token
    }
    set token [string range $token 1 end-1]
    if {[string first \\ $token] >= 0} {
        regsub -all {\\[ \t\r]*\n} $token {} token
    }
    return $token
}

# GRAMMAR
proc tidemark::liberty::Take {} {
    variable tokens
    variable position
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc tidemark::liberty::Here {} {
    variable offsets
    variable position
    set offset [lindex $offsets $position-1]
    if {$offset eq ""} {
        set offset [lindex $offsets end]
    }
    return $offset
}

proc tidemark::liberty::IsValue {token} {
    return [expr {$token ne "" && [string first [string index $token 0] "{}();:,"] < 0}]
}

# One group body, up to its closing brace or, at the top, to the end of file
proc tidemark::liberty::Body {type arguments opened} {
    variable tokens
    variable position
    set attributes {}
    set complex {}
    set groups {}
    set count [llength $tokens]

    while 1 {
        if {$position >= $count} {
            if {$type ne ""} {
                Fail [Here] "file ends inside group $type ([join $arguments {, }]) opened at line [Line $opened]"
            }
            break
        }
        set name [Take]
        set start [Here]
        if {$name eq "\}"} {
            if {$type eq ""} {
                Fail $start "'\}' closes no group"
            }
            break
        }
        if {![IsValue $name] || [string index $name 0] eq "\""} {
            Fail $start "expected an attribute or group name, found '$name'"
        }

        set next [Take]
        if {$next eq ":"} {
            set value [Take]
            if {![IsValue $value]} {
                Fail [Here] "attribute $name has no value"
            }
            set end [Here]
            if {[Take] ne ";"} {
                Fail $end "';' missing after attribute $name"
            }
            dict set attributes $name [Unquote $value]
            continue
        }
        if {$next ne "("} {
            Fail $start "expected ':' or '(' after $name"
        }

        set values {}
        set token [Take]
        while {$token ne ")"} {
            if {$token eq ""} {
                Fail [Here] "file ends inside $name (...)"
            }
            if {![IsValue $token]} {
                Fail [Here] "bad argument '$token' in $name (...)"
            }
            lappend values [Unquote $token]
            set token [Take]
            if {$token eq ","} {
                set token [Take]
            } elseif {$token ne ")"} {
                Fail [Here] "expected ',' or ')' in $name (...), found '$token'"
            }
        }
        set end [Here]
        set token [Take]
        if {$token eq ";"} {
            lappend complex [list $name $values]
        } elseif {$token eq "\{"} {
            lappend groups [Body $name $values $start]
        } else {
            Fail $end "';' missing after $name ([join $values {, }])"
        }
    }

    return [dict create type $type arguments $arguments line [Line $opened] \
        attributes $attributes complex $complex groups $groups]
}

# PARSE CACHE
# A kit library takes about 0.6 s to parse. The last few trees are kept with
# the text they came from, and a file whose text has changed under the same
# path is parsed again, whatever its size and time stamp (every file of the
# kit is stamped 1 January 1970).
namespace eval tidemark::liberty {
    variable parsed {}   ;# file -> {text tree}, least recently read first
    variable kept 4
}

proc tidemark::liberty::parse {file} {
    variable parsed
    variable kept
    if {![file isfile $file]} {
        tidemark::fail "liberty file $file is missing"
    }
    set text [tidemark::read_file $file]
    if {[dict exists $parsed $file] && [lindex [dict get $parsed $file] 0] eq $text} {
        set tree [lindex [dict get $parsed $file] 1]
    } else {
        set tree [Parse $file $text]
    }
    dict unset parsed $file
    dict set parsed $file [list $text $tree]
    if {[dict size $parsed] > $kept} {
        dict unset parsed [lindex [dict keys $parsed] 0]
    }
    return $tree
}

proc tidemark::liberty::Parse {file text} {
    variable path $file
    variable position 0
    variable tokens
    variable offsets

    try {
        Tokenize $text
        set top [Body {} {} 0]
    } finally {
        set tokens {}
        set offsets {}
    }

    set libraries {}
    foreach group [dict get $top groups] {
        if {[dict get $group type] eq "library"} {
            lappend libraries $group
        }
    }
    if {[llength $libraries] != 1 || [dict size [dict get $top attributes]] > 0
            || [llength [dict get $top complex]] > 0} {
        tidemark::fail "liberty $file must hold exactly one library group and nothing else"
    }
    return [dict merge [lindex $libraries 0] [list file $file]]
}

# TREE QUERIES
proc tidemark::liberty::Groups {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc tidemark::liberty::Complex {group name} {
    foreach pair [dict get $group complex] {
        if {[lindex $pair 0] eq $name} {
            return [lindex $pair 1]
        }
    }
    return {}
}

proc tidemark::liberty::Attribute {group name {default {}}} {
    set attributes [dict get $group attributes]
    if {[dict exists $attributes $name]} {
        return [dict get $attributes $name]
    }
    return $default
}

proc tidemark::liberty::Numbers {tree group text} {
    set numbers [regexp -all -inline {[^\s,]+} $text]
    foreach number $numbers {
        if {![string is double -strict $number]} {
            tidemark::fail "liberty [dict get $tree file] line [dict get $group line]:\
                '$number' in [dict get $group type] is not a number"
        }
    }
    return $numbers
}

proc tidemark::liberty::cell_names {tree} {
    set names {}
    foreach cell [Groups $tree cell] {
        lappend names [lindex [dict get $cell arguments] 0]
    }
    return $names
}

proc tidemark::liberty::Cell {tree name} {
    foreach cell [Groups $tree cell] {
        if {[lindex [dict get $cell arguments] 0] eq $name} {
            return $cell
        }
    }
    tidemark::fail "liberty [dict get $tree file]: cell $name is missing"
}

# A pin group may name several pins at once
proc tidemark::liberty::Pins {cell} {
    set pins {}
    foreach group [Groups $cell pin] {
        foreach name [dict get $group arguments] {
            lappend pins $name $group
        }
    }
    return $pins
}

proc tidemark::liberty::IsOutput {group} {
    return [expr {[Attribute $group direction] in {output inout}}]
}

proc tidemark::liberty::cell_attributes {tree cell} {
    return [dict get [Cell $tree $cell] attributes]
}

proc tidemark::liberty::leakage {tree cell} {
    set states {}
    foreach group [Groups [Cell $tree $cell] leakage_power] {
        lappend states [dict create when [Attribute $group when] value [Attribute $group value]]
    }
    return $states
}

proc tidemark::liberty::pin_attributes {tree cell} {
    set result {}
    foreach {name group} [Pins [Cell $tree $cell]] {
        dict set result $name [dict get $group attributes]
    }
    return $result
}

proc tidemark::liberty::Arc {pin timing} {
    return [dict create pin $pin related_pin [Attribute $timing related_pin] \
        timing_type [Attribute $timing timing_type combinational] \
        timing_sense [Attribute $timing timing_sense] \
        when [Attribute $timing when] sdf_cond [Attribute $timing sdf_cond]]
}

proc tidemark::liberty::arcs {tree cell} {
    set arcs {}
    foreach {pin group} [Pins [Cell $tree $cell]] {
        if {![IsOutput $group]} continue
        foreach timing [Groups $group timing] {
            lappend arcs [Arc $pin $timing]
        }
    }
    return $arcs
}

proc tidemark::liberty::tables {tree cell} {
    variable table_names
    set templates [templates $tree]
    set tables {}
    foreach {pin group} [Pins [Cell $tree $cell]] {
        if {![IsOutput $group]} continue
        foreach timing [Groups $group timing] {
            set arc [Arc $pin $timing]
            dict unset arc sdf_cond
            foreach table [dict get $timing groups] {
                set name [dict get $table type]
                if {$name ni $table_names} continue
                set template [lindex [dict get $table arguments] 0]
                set entry [dict merge $arc [list table $name]]
                foreach index {index_1 index_2} {
                    set text [Complex $table $index]
                    if {$text ne ""} {
                        dict set entry $index [Numbers $tree $table [join $text ,]]
                    } elseif {[dict exists $templates $template $index]} {
                        dict set entry $index [dict get $templates $template $index]
                    } elseif {$template ne "scalar" && ![dict exists $templates $template]} {
                        tidemark::fail "liberty [dict get $tree file] line [dict get $table line]:\
                            template $template of $name is missing"
                    } else {
                        dict set entry $index {}
                    }
                }
                set rows {}
                foreach row [Complex $table values] {
                    lappend rows [Numbers $tree $table $row]
                }
                dict set entry values $rows
                lappend tables $entry
            }
        }
    }
    return $tables
}

# HEADER
proc tidemark::liberty::templates {tree} {
    set templates {}
    foreach group [dict get $tree groups] {
        set kind [dict get $group type]
        if {$kind ni {lu_table_template power_lut_template}} continue
        set template [dict create kind $kind variables {}]
        foreach number {1 2 3} {
            set variable [Attribute $group variable_$number]
            if {$variable eq ""} break
            dict lappend template variables $variable
        }
        foreach number {1 2 3} {
            set text [Complex $group index_$number]
            if {$text ne ""} {
                dict set template index_$number [Numbers $tree $group [join $text ,]]
            }
        }
        dict set templates [lindex [dict get $group arguments] 0] $template
    }
    return $templates
}

proc tidemark::liberty::Required {tree group name} {
    set value [Attribute $group $name]
    if {$value eq ""} {
        tidemark::fail "liberty [dict get $tree file]: attribute $name is missing from\
            [dict get $group type] [lindex [dict get $group arguments] 0]"
    }
    return $value
}

# The checks are written so that a NaN fails them as well.
proc tidemark::liberty::Thresholds {tree header} {
    variable thresholds
    set file [dict get $tree file]

    foreach name $thresholds {
        if {![string match *_threshold_pct_* $name]} continue
        set value [dict get $header $name]
        if {!($value > 0 && $value < 100)} {
            tidemark::fail "liberty $file: attribute $name is $value, but must lie strictly between 0 and 100"
        }
    }

    foreach edge {rise fall} {
        set lower [dict get $header slew_lower_threshold_pct_$edge]
        set upper [dict get $header slew_upper_threshold_pct_$edge]
        if {!($lower < $upper)} {
            tidemark::fail "liberty $file: slew_lower_threshold_pct_$edge is $lower, but must be below\
                slew_upper_threshold_pct_$edge ($upper)"
        }
    }

    set derate [dict get $header slew_derate_from_library]
    if {!($derate > 0 && $derate <= 1)} {
        tidemark::fail "liberty $file: attribute slew_derate_from_library is $derate, but must be above 0 and at most 1"
    }
}

proc tidemark::liberty::header {tree} {
    variable units
    variable thresholds
    variable nominal

    set header [dict create name [lindex [dict get $tree arguments] 0]]
    foreach name [list delay_model {*}$units] {
        dict set header $name [Required $tree $tree $name]
    }
    set load [Complex $tree capacitive_load_unit]
    if {[llength $load] != 2} {
        tidemark::fail "liberty [dict get $tree file]: attribute capacitive_load_unit is missing from library [dict get $header name]"
    }
    dict set header capacitive_load_unit $load
    foreach name [concat $thresholds $nominal] {
        set value [Required $tree $tree $name]
        if {![string is double -strict $value]} {
            tidemark::fail "liberty [dict get $tree file]: attribute $name is '$value', not a number"
        }
        dict set header $name $value
    }
    Thresholds $tree $header

    # operating conditions
    set default [Attribute $tree default_operating_conditions]
    set chosen {}
    foreach group [Groups $tree operating_conditions] {
        if {$chosen eq "" || [lindex [dict get $group arguments] 0] eq $default} {
            set chosen $group
        }
    }
    if {$chosen eq ""} {
        tidemark::fail "liberty [dict get $tree file]: group operating_conditions is missing from library [dict get $header name]"
    }
    if {$default ne "" && [lindex [dict get $chosen arguments] 0] ne $default} {
        tidemark::fail "liberty [dict get $tree file]: default_operating_conditions names $default, which is not an operating_conditions group"
    }
    set conditions [dict create name [lindex [dict get $chosen arguments] 0]]
    foreach name {process temperature voltage} {
        dict set conditions $name [Required $tree $chosen $name]
    }
    dict set header operating_conditions $conditions
    dict set header default_operating_conditions $default
    dict set header default_max_transition [Attribute $tree default_max_transition]
    dict set header templates [templates $tree]
    return $header
}

# LEF
proc tidemark::liberty::lef_size {file cell} {
    if {![file isfile $file]} {
        tidemark::fail "lef file $file is missing"
    }
    set text [tidemark::read_file $file]
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $cell} {
                set inside 1
            }
            continue
        }
        switch -- [lindex $words 0] {
            SIZE {
                lassign $words - width by height
                if {$by ne "BY" || ![string is double -strict $width]
                        || ![string is double -strict $height]} {
                    tidemark::fail "lef $file line $number: bad SIZE of $cell"
                }
                return [list $width $height]
            }
            END {
                if {[lindex $words 1] eq $cell} break
            }
        }
    }
    if {$inside} {
        tidemark::fail "lef $file: macro $cell has no SIZE"
    }
    tidemark::fail "lef $file: macro $cell is missing"
}

# WRITER
proc tidemark::liberty::Number {value what} {
    if {![string is double -strict $value]} {
        tidemark::fail "liberty writer: $what '$value' is not a number"
    }
    return [format %.6g $value]
}

proc tidemark::liberty::NumberList {values what} {
    set result {}
    foreach value $values {
        lappend result [Number $value $what]
    }
    return [join $result ", "]
}

proc tidemark::liberty::Name {value what} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_\[\]]*$} $value]} {
        tidemark::fail "liberty writer: $what '$value' is not a plain name"
    }
    return $value
}

proc tidemark::liberty::Quote {value what} {
    if {[regexp {["\\\n]} $value]} {
        tidemark::fail "liberty writer: $what holds a quote, backslash or newline"
    }
    return "\"$value\""
}

proc tidemark::liberty::Known {value allowed what} {
    foreach key [dict keys $value] {
        if {$key ni $allowed} {
            tidemark::fail "liberty writer: unknown key '$key' in $what"
        }
    }
}

proc tidemark::liberty::Need {value key what} {
    if {![dict exists $value $key]} {
        tidemark::fail "liberty writer: $key is missing from $what"
    }
    return [dict get $value $key]
}

proc tidemark::liberty::TemplateKey {index_1 index_2} {
    return [list [NumberList $index_1 index_1] [NumberList $index_2 index_2]]
}

# Each table names the delay template with its own index values, and a new
# template is made for every index pair that no kit template carries.
proc tidemark::liberty::DelayTemplates {header cells} {
    variable delay_variables
    set templates [dict get $header templates]
    set by_index {}
    dict for {name template} $templates {
        if {[dict get $template kind] ne "lu_table_template"} continue
        if {[dict get $template variables] ne $delay_variables} continue
        if {![dict exists $template index_1] || ![dict exists $template index_2]} continue
        set key [TemplateKey [dict get $template index_1] [dict get $template index_2]]
        if {![dict exists $by_index $key]} {
            dict set by_index $key $name
        }
    }

    dict for {cell body} $cells {
        foreach {pin attributes} [Need $body pins "cell $cell"] {
            if {![dict exists $attributes timing]} continue
            foreach timing [dict get $attributes timing] {
                set what "cell $cell pin $pin timing [Need $timing related_pin "cell $cell pin $pin timing"]"
                dict for {table values} [Need $timing tables $what] {
                    lassign [TableIndex $timing $table $what] index_1 index_2
                    set key [TemplateKey $index_1 $index_2]
                    if {[dict exists $by_index $key]} continue
                    set size [llength $index_1]x[llength $index_2]
                    set number 1
                    while {[dict exists $templates delay_template_${size}_$number]} {
                        incr number
                    }
                    set name delay_template_${size}_$number
                    dict set templates $name [dict create kind lu_table_template \
                        variables $delay_variables index_1 $index_1 index_2 $index_2]
                    dict set by_index $key $name
                }
            }
        }
    }
    return [list $templates $by_index]
}

proc tidemark::liberty::TableIndex {timing table what} {
    variable table_names
    if {$table ni $table_names} {
        tidemark::fail "liberty writer: $what has unknown table $table"
    }
    set index_1 [Need $timing index_1 $what]
    set index_2 [Need $timing index_2 $what]
    if {[dict exists $timing table_indices $table]} {
        set own [dict get $timing table_indices $table]
        if {[dict exists $own index_1]} { set index_1 [dict get $own index_1] }
        if {[dict exists $own index_2]} { set index_2 [dict get $own index_2] }
    }
    if {[llength $index_1] == 0 || [llength $index_2] == 0} {
        tidemark::fail "liberty writer: $what $table needs index_1 and index_2"
    }
    return [list $index_1 $index_2]
}

proc tidemark::liberty::WriteTemplate {name template} {
    set lines [list "  [dict get $template kind] ($name) \{"]
    set number 0
    foreach variable [dict get $template variables] {
        lappend lines "    variable_[incr number] : $variable;"
    }
    foreach index {index_1 index_2 index_3} {
        if {[dict exists $template $index]} {
            lappend lines "    $index (\"[NumberList [dict get $template $index] "template $name $index"]\");"
        }
    }
    lappend lines "  \}"
    return $lines
}

proc tidemark::liberty::WriteTable {table template index_1 index_2 rows what} {
    set indent "          "
    if {[llength $rows] != [llength $index_1]} {
        tidemark::fail "liberty writer: $what $table has [llength $rows] rows for [llength $index_1] index_1 values"
    }
    set lines [list "        $table ($template) \{"]
    lappend lines "$indent index_1 (\"[NumberList $index_1 "$what index_1"]\");"
    lappend lines "$indent index_2 (\"[NumberList $index_2 "$what index_2"]\");"
    lappend lines "$indent values ( \\"
    set last [expr {[llength $rows] - 1}]
    set number 0
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            tidemark::fail "liberty writer: $what $table row [expr {$number + 1}] has [llength $row] values for [llength $index_2] index_2 values"
        }
        set tail [expr {$number == $last ? " \\" : ", \\"}]
        lappend lines "$indent   \"[NumberList $row "$what $table"]\"$tail"
        incr number
    }
    lappend lines "$indent );" "        \}"
    return $lines
}

proc tidemark::liberty::WriteTiming {cell pin timing by_index} {
    variable table_names
    set what "cell $cell pin $pin timing"
    Known $timing {related_pin timing_type timing_sense when sdf_cond index_1 index_2 tables table_indices} $what
    set related [Need $timing related_pin $what]
    append what " $related"

    set lines [list "      timing () \{" "        related_pin : [Quote $related "$what related_pin"];"]
    if {[dict exists $timing sdf_cond] && [dict get $timing sdf_cond] ne ""} {
        lappend lines "        sdf_cond : [Quote [dict get $timing sdf_cond] "$what sdf_cond"];"
    }
    if {[dict exists $timing timing_sense] && [dict get $timing timing_sense] ne ""} {
        lappend lines "        timing_sense : [Name [dict get $timing timing_sense] "$what timing_sense"];"
    }
    set type combinational
    if {[dict exists $timing timing_type] && [dict get $timing timing_type] ne ""} {
        set type [dict get $timing timing_type]
    }
    lappend lines "        timing_type : [Name $type "$what timing_type"];"
    if {[dict exists $timing when] && [dict get $timing when] ne ""} {
        lappend lines "        when : [Quote [dict get $timing when] "$what when"];"
    }

    set tables [dict get $timing tables]
    if {[dict size $tables] == 0} {
        tidemark::fail "liberty writer: $what holds no table"
    }
    foreach table $table_names {
        if {![dict exists $tables $table]} continue
        lassign [TableIndex $timing $table $what] index_1 index_2
        set template [dict get $by_index [TemplateKey $index_1 $index_2]]
        lappend lines {*}[WriteTable $table $template $index_1 $index_2 [dict get $tables $table] $what]
    }
    lappend lines "      \}"
    return $lines
}

proc tidemark::liberty::WritePin {cell pin attributes by_index} {
    set what "cell $cell pin $pin"
    Known $attributes {direction function three_state min_capacitance max_capacitance max_transition
        capacitance rise_capacitance fall_capacitance timing} $what
    set direction [Need $attributes direction $what]
    if {$direction ni {input output inout internal}} {
        tidemark::fail "liberty writer: $what has direction '$direction'"
    }

    set lines [list "    pin ([Name $pin "pin name"]) \{" "      direction : [Quote $direction $what];"]
    foreach name {function three_state} {
        if {[dict exists $attributes $name]} {
            lappend lines "      $name : [Quote [dict get $attributes $name] "$what $name"];"
        }
    }
    foreach name {min_capacitance max_capacitance max_transition capacitance rise_capacitance fall_capacitance} {
        if {[dict exists $attributes $name]} {
            lappend lines "      $name : [Number [dict get $attributes $name] "$what $name"];"
        }
    }
    if {[dict exists $attributes timing]} {
        foreach timing [dict get $attributes timing] {
            lappend lines {*}[WriteTiming $cell $pin $timing $by_index]
        }
    }
    lappend lines "    \}"
    return $lines
}

proc tidemark::liberty::WriteCell {cell body by_index} {
    Known $body {area cell_footprint cell_leakage_power leakage pins} "cell $cell"
    set lines [list "  cell ([Name $cell "cell name"]) \{"]
    lappend lines "    area : [Number [Need $body area "cell $cell"] "cell $cell area"];"
    if {[dict exists $body cell_footprint]} {
        lappend lines "    cell_footprint : [Quote [dict get $body cell_footprint] "cell $cell footprint"];"
    }
    if {[dict exists $body cell_leakage_power]} {
        lappend lines "    cell_leakage_power : [Number [dict get $body cell_leakage_power] "cell $cell cell_leakage_power"];"
    }
    if {[dict exists $body leakage]} {
        foreach state [dict get $body leakage] {
            set when [Need $state when "leakage of cell $cell"]
            lappend lines "    leakage_power () \{" \
                "      value : [Number [Need $state value "leakage of cell $cell"] "cell $cell leakage"];"
            if {$when ne ""} {
                lappend lines "      when : [Quote $when "cell $cell leakage when"];"
            }
            lappend lines "    \}"
        }
    }
    dict for {pin attributes} [dict get $body pins] {
        lappend lines {*}[WritePin $cell $pin $attributes $by_index]
    }
    lappend lines "  \}"
    return $lines
}

proc tidemark::liberty::write {library file} {
    variable units
    variable thresholds
    variable nominal

    Known $library {name comment header cells} library
    set name [Need $library name library]
    set header [Need $library header library]
    set cells [Need $library cells library]
    Name $name "library name"
    lassign [DelayTemplates $header $cells] templates by_index

    set lines [list "library ($name) \{"]
    if {[dict exists $library comment] && [dict get $library comment] ne ""} {
        lappend lines "  comment : [Quote [dict get $library comment] comment];"
    }
    lappend lines "  delay_model : [Name [Need $header delay_model header] delay_model];"
    foreach unit $units {
        lappend lines "  $unit : [Quote [Need $header $unit header] $unit];"
    }
    set load [Need $header capacitive_load_unit header]
    if {[llength $load] != 2} {
        tidemark::fail "liberty writer: capacitive_load_unit '$load' is not a scale and a unit"
    }
    lassign $load scale unit
    lappend lines "  capacitive_load_unit ([Number $scale capacitive_load_unit],[Name $unit capacitive_load_unit]);"
    foreach attribute [concat $thresholds $nominal] {
        lappend lines "  $attribute : [Number [Need $header $attribute header] $attribute];"
    }

    set conditions [Need $header operating_conditions header]
    set condition [Name [Need $conditions name operating_conditions] "operating_conditions name"]
    lappend lines "  operating_conditions ($condition) \{"
    foreach attribute {process temperature voltage} {
        lappend lines "    $attribute : [Number [Need $conditions $attribute operating_conditions] "operating_conditions $attribute"];"
    }
    lappend lines "  \}" "  default_operating_conditions : $condition;"
    if {[dict exists $header default_max_transition] && [dict get $header default_max_transition] ne ""} {
        lappend lines "  default_max_transition : [Number [dict get $header default_max_transition] default_max_transition];"
    }

    dict for {template body} $templates {
        lappend lines {*}[WriteTemplate $template $body]
    }
    dict for {cell body} $cells {
        lappend lines {*}[WriteCell $cell $body $by_index]
    }
    lappend lines "\}"
    tidemark::write_file $file "[join $lines \n]\n"
}
