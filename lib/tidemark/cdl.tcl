namespace eval tidemark::cdl {
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
    variable scales {f -15 p -12 n -9 u -6 m -3 k 3 meg 6}
    variable directions {I input O output B rail}
}

# PARSING
# A message about a line names the view, its file and the line.
proc tidemark::cdl::Fail {cell view path number message} {
    if {$number eq ""} {
        tidemark::fail "$cell: $message"
    }
    tidemark::fail "$cell: $view $path line $number: $message"
}

proc tidemark::cdl::Words {line} {
    return [regexp -all -inline {\S+} $line]
}

proc tidemark::cdl::Number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([-+]?[0-9]+))?(meg|[fpnumk])?$} $text -> mantissa exponent suffix]} {
        return ""
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    if {$suffix ne ""} {
        incr exponent [dict get $scales [string tolower $suffix]]
    }
    set value [expr {double("${mantissa}e$exponent")}]
    if {$value in {Inf -Inf}} {
        return ""
    }
    if {$value == floor($value) && abs($value) < 1e15} {
        return [expr {wide($value)}]
    }
    return $value
}

# A subcircuit runs to its .ends; reaching the next .subckt or the end of the
# file first is an error.
proc tidemark::cdl::Subckt {path cell view} {
    tidemark::check_cell_name $cell
    if {![file exists $path]} {
        Fail $cell $view $path "" "$view file $path is missing"
    }
    set logical {}
    set last -1
    set number 0
    foreach line [split [tidemark::read_file $path] \n] {
        incr number
        set line [string trimright $line]
        if {[string index $line 0] eq "+" && $last >= 0} {
            lset logical $last 1 "[lindex $logical $last 1] [string range $line 1 end]"
            lset logical $last 2 [concat [lindex $logical $last 2] [list $line]]
            continue
        }
        lappend logical [list $number $line [list $line]]
        if {[string index $line 0] ne "*" && [string trim $line] ne ""} {
            set last [expr {[llength $logical] - 1}]
        }
    }

    # A second subcircuit of the same name would be ignored silently
    set start -1
    set index 0
    foreach entry $logical {
        set words [Words [lindex $entry 1]]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            if {$start >= 0} {
                Fail $cell $view $path [lindex $entry 0] \
                    "subcircuit $cell is defined again (first on line [lindex $logical $start 0])"
            }
            set start $index
            set ports [lrange $words 2 end]
        }
        incr index
    }
    if {$start < 0} {
        Fail $cell $view $path "" "no subcircuit $cell in $view file $path"
    }

    set first [lindex $logical $start 0]
    set result [dict create line $first ports $ports body {} pininfo {}]
    set text [lindex $logical $start 2]
    foreach entry [lrange $logical $start+1 end] {
        lassign $entry number line physical
        set word [string tolower [lindex [Words $line] 0]]
        if {$word eq ""} continue
        if {[string match -nocase {\*.pininfo*} $line]} {
            dict lappend result pininfo [list $number $line]
            continue
        }
        if {[string index $word 0] eq "*"} continue
        if {$word eq ".subckt"} {
            Fail $cell $view $path $first "no .ends before the .subckt on line $number"
        }
        if {$word eq ".ends"} {
            dict set result spice [join [concat $text .ends] \n]
            return $result
        }
        dict lappend result body [list $number $line]
        lappend text {*}$physical
    }
    Fail $cell $view $path $first "no .ends before the end of the $view file"
}

# w and l must be positive, ng and m positive integers (ngspice crashes on a
# zero width).
proc tidemark::cdl::Device {cell view path number line} {
    variable models
    set garbled "garbled device line '$line'"
    set words [Words $line]
    set positional {}
    set params [dict create ng 1 m 1]
    set texts [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            if {[info exists key]} {
                Fail $cell $view $path $number $garbled
            }
            lappend positional $word
            continue
        }
        if {![regexp {^([^=]+)=(.*)$} $word -> key text] || [set value [Number $text]] eq ""} {
            Fail $cell $view $path $number $garbled
        }
        dict set params [string tolower $key] $value
        dict set texts [string tolower $key] $word
    }
    if {[string length [lindex $words 0]] < 2 || [llength $positional] != 5
            || ![dict exists $params w] || ![dict exists $params l]} {
        Fail $cell $view $path $number $garbled
    }
    lassign $positional d g s b model
    if {![dict exists $models $model]} {
        Fail $cell $view $path $number "unknown model '$model' on device [lindex $words 0]"
    }
    foreach key {w l} {
        if {[dict get $params $key] <= 0} {
            Fail $cell $view $path $number "device [lindex $words 0]: [dict get $texts $key] is not positive"
        }
    }
    foreach key {ng m} {
        set value [dict get $params $key]
        if {![string is wide -strict $value] || $value <= 0} {
            Fail $cell $view $path $number "device [lindex $words 0]: [dict get $texts $key] is not a positive integer"
        }
    }
    set record [dict create type [dict get $models $model] model $model d $d g $g s $s b $b]
    foreach key {w l ng m} {
        dict set record $key [dict get $params $key]
    }
    return [list [string range [lindex $words 0] 1 end] $record]
}

proc tidemark::cdl::Devices {cell view path letter body} {
    set devices [dict create]
    foreach entry $body {
        lassign $entry number line
        set line [string trim $line]
        if {[string first . $line] == 0} {
            Fail $cell $view $path $number "unsupported statement '$line'"
        }
        if {![string equal -nocase [string index $line 0] $letter]} {
            Fail $cell $view $path $number "unsupported element line '$line'"
        }
        lassign [Device $cell $view $path $number $line] name record
        if {[dict exists $devices $name]} {
            Fail $cell $view $path $number "device $name appears twice"
        }
        dict set devices $name $record
    }
    return $devices
}

# VIEWS
proc tidemark::cdl::read_cdl {path cell} {
    variable directions
    set subckt [Subckt $path $cell cdl]
    set ports [dict get $subckt ports]
    set devices [Devices $cell cdl $path M [dict get $subckt body]]
    set first [dict get $subckt line]
    if {[llength [dict get $subckt pininfo]] == 0} {
        Fail $cell cdl $path $first "no *.PININFO for the subcircuit"
    }

    # pin directions
    set pins {}
    set rails {}
    foreach entry [dict get $subckt pininfo] {
        lassign $entry number line
        foreach word [lrange [Words $line] 1 end] {
            lassign [split $word :] name letter
            if {![regexp {^[^:]+:[A-Za-z]$} $word] || ![dict exists $directions [string toupper $letter]]} {
                Fail $cell cdl $path $number "garbled *.PININFO entry '$word'"
            }
            if {$name ni $ports} {
                Fail $cell cdl $path $number "*.PININFO names $name, which is not a port"
            }
            set direction [dict get $directions [string toupper $letter]]
            if {$direction eq "rail"} {
                lappend rails $name
            } else {
                dict set pins $name $direction
            }
        }
    }
    foreach port $ports {
        if {![dict exists $pins $port] && $port ni $rails} {
            Fail $cell cdl $path $first "port $port has no *.PININFO entry"
        }
    }

    # rails from the bulks
    set bulks {nmos {} pmos {}}
    dict for {name record} $devices {
        set type [dict get $record type]
        if {[dict get $record b] ni [dict get $bulks $type]} {
            dict lappend bulks $type [dict get $record b]
        }
    }
    foreach {type role} {pmos power nmos ground} {
        set nets [dict get $bulks $type]
        if {[llength $nets] == 0} {
            Fail $cell cdl $path $first "no [string toupper $type] bulk to take the $role rail from"
        }
        if {[llength $nets] > 1} {
            Fail $cell cdl $path $first "[string toupper $type] bulks tie to [join $nets {, }], not to one rail"
        }
        if {[lindex $nets 0] ni $rails} {
            Fail $cell cdl $path $first "[string toupper $type] bulk net [lindex $nets 0] is not a B pin"
        }
        set $role [lindex $nets 0]
    }
    foreach rail $rails {
        if {$rail ne $power && $rail ne $ground} {
            Fail $cell cdl $path $first "B pin $rail is neither the PMOS nor the NMOS bulk"
        }
    }

    set inputs [dict keys [dict filter $pins value input]]
    set outputs [dict keys [dict filter $pins value output]]
    return [dict create cell $cell ports $ports pins $pins inputs $inputs outputs $outputs \
        power $power ground $ground devices $devices]
}

proc tidemark::cdl::read_spice {path cell} {
    set subckt [Subckt $path $cell spice]
    set devices [Devices $cell spice $path X [dict get $subckt body]]
    return [dict create cell $cell ports [dict get $subckt ports] devices $devices spice [dict get $subckt spice]]
}

proc tidemark::cdl::compare {cdlView spiceView} {
    set cell [dict get $cdlView cell]
    set cdlPorts [dict get $cdlView ports]
    set spicePorts [dict get $spiceView ports]
    if {$cdlPorts ne $spicePorts} {
        tidemark::fail "$cell: ports differ: cdl {$cdlPorts}, spice {$spicePorts}"
    }
    set spiceDevices [dict get $spiceView devices]
    dict for {name record} [dict get $cdlView devices] {
        if {![dict exists $spiceDevices $name]} {
            tidemark::fail "$cell: device $name is in the cdl view only"
        }
        set other [dict get $spiceDevices $name]
        foreach field {d g s b model w l ng m} {
            set mine [dict get $record $field]
            set theirs [dict get $other $field]
            if {$field in {w l}} {
                set same [expr {abs($mine - $theirs) <= 1e-9 * max(abs($mine), abs($theirs))}]
            } elseif {$field in {ng m}} {
                set same [expr {$mine == $theirs}]
            } else {
                set same [expr {$mine eq $theirs}]
            }
            if {!$same} {
                tidemark::fail "$cell: device $name differs in $field: cdl $mine, spice $theirs"
            }
        }
    }
    foreach name [dict keys $spiceDevices] {
        if {![dict exists $cdlView devices $name]} {
            tidemark::fail "$cell: device $name is in the spice view only"
        }
    }
    return 1
}

# NETLIST
proc tidemark::cdl::load {cell {cdlPath {}} {spicePath {}}} {
    tidemark::check_cell_name $cell
    foreach kind {cdl spice} {
        if {[set ${kind}Path] ne ""} continue
        try {
            set ${kind}Path [tidemark::kit_file $kind]
        } trap TIDEMARK {message} {
            tidemark::fail "$cell: $message"
        }
    }
    set cdlView [read_cdl $cdlPath $cell]
    set spiceView [read_spice $spicePath $cell]
    compare $cdlView $spiceView
    set netlist [dict create cell $cell ports [dict get $spiceView ports]]
    foreach key {pins inputs outputs power ground} {
        dict set netlist $key [dict get $cdlView $key]
    }
    dict set netlist devices [dict get $spiceView devices]
    dict set netlist spice [dict get $spiceView spice]
    return $netlist
}

proc tidemark::cdl::spice_text {netlist} {
    return "* generated by tide-mark from the kit's SPICE view\n[dict get $netlist spice]\n"
}
