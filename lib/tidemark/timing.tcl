namespace eval tidemark::timing {
    variable numeral {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    variable digits 6   ;# decimals of every OpenSTA report in ns and pF
}

# YOSYS LINK
# libraries is a list of Liberty files, which together hold the chain's
# cells. Returns the count of each cell type that stat gives for the chain.
proc tidemark::timing::link {libraries chain folder} {
    CheckFiles $libraries $chain
    set libraries [lmap library $libraries {file normalize $library}]
    set chain [file normalize $chain]
    file mkdir $folder
    set script [file join $folder link.ys]
    set log [file join $folder link.log]
    tidemark::write_file $script [join [concat \
        [lmap library $libraries {string cat "read_liberty -lib \"" $library "\""}] \
        [list "read_verilog \"$chain\"" "hierarchy -check -top chain"] \
        [list "stat [join [lmap library $libraries {string cat "-liberty \"" $library "\""}]]" ""]] \n]
    set status [tidemark::mapping::run_yosys $script $log]
    tidemark::mapping::check_log $log
    if {$status != 0} {
        tidemark::fail "yosys exited with status $status on $script"
    }
    return [stat_counts [tidemark::read_file $log] $log]
}

# The cell lines of stat's table for module chain, checked against its
# cells total
proc tidemark::timing::stat_counts {text log} {
    set totals {wires {wire bits} {public wires} {public wire bits} ports {port bits}}
    set counts {}
    set total {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^=== (\S+) ===$} $line -> module]} {
            set inside [expr {$module eq "chain"}]
            continue
        }
        if {!$inside} continue
        if {[regexp {^\s*Chip area for module} $line]} break
        if {![regexp {^\s+([0-9]+)\s+(?:[0-9.]+\s+|-\s+)?(\S.*)$} $line -> count name]} continue
        if {$name eq "cells"} {
            set total $count
        } elseif {$name ni $totals} {
            if {![tidemark::plain_name $name]} {
                tidemark::fail "yosys log $log line $number: '$name' is not a cell name"
            }
            dict set counts $name $count
        }
    }
    if {$total eq ""} {
        tidemark::fail "yosys log $log gives no cell count for module chain"
    }
    set sum [tcl::mathop::+ 0 {*}[dict values $counts]]
    if {$total == 0 || $sum != $total} {
        tidemark::fail "yosys log $log lists $sum cells of module chain by type against a total of $total"
    }
    return [lsort -stride 2 -index 0 $counts]
}

proc tidemark::timing::CheckFiles {libraries chain} {
    if {[llength $libraries] == 0} {
        tidemark::fail "no library was given for the chain $chain"
    }
    foreach {what path} [concat [concat {*}[lmap library $libraries {list library $library}]] [list "chain netlist" $chain]] {
        if {![file isfile $path]} {
            tidemark::fail "$what $path is missing"
        }
    }
}

# OPENSTA RUN
proc tidemark::timing::sta {} {
    set path [auto_execok sta]
    if {$path eq ""} {
        tidemark::fail "sta (OpenSTA) is not on PATH"
    }
    return [lindex $path 0]
}

# Runs sta/path.tcl and returns its output, failing on any error or
# warning line and on a non-zero exit. readback is the SDF read into the
# fresh design, the one just written unless given.
proc tidemark::timing::run_sta {libraries chain folder slew load {readback {}}} {
    variable digits
    CheckFiles $libraries $chain
    foreach {what value} [list slew $slew load $load] {
        if {![string is double -strict $value] || $value <= 0} {
            tidemark::fail "$what '$value' is not a positive number"
        }
    }
    file mkdir $folder
    set sdf [file normalize [file join $folder chain.sdf]]
    if {$readback eq ""} {
        set readback $sdf
    }
    file delete $sdf
    set settings [file join $folder path_settings.tcl]
    set lines {}
    foreach {name value} [list libraries [lmap library $libraries {file normalize $library}] chain [file normalize $chain] \
            sdf $sdf readback [file normalize $readback] slew $slew load $load digits $digits] {
        lappend lines [list set $name $value]
    }
    tidemark::write_file $settings "[join $lines \n]\n"

    set script [file join $tidemark::home sta path.tcl]
    set command [list env TIDEMARK_PATH_SETTINGS=[file normalize $settings] \
        [sta] -no_init -no_splash -exit $script]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            tidemark::fail "sta could not run $script: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    tidemark::write_file [file join $folder path.log] $output
    set number 0
    foreach line [split $output \n] {
        incr number
        if {[regexp -nocase {\m(error|warning)\M} $line]} {
            tidemark::fail "OpenSTA output [file join $folder path.log] line $number: [string trim $line]"
        }
    }
    if {$status != 0} {
        tidemark::fail "sta exited with status $status on $script (see [file join $folder path.log])"
    }
    return $output
}

# OUTPUT SECTIONS
# Splits the output at path.tcl's marker lines. Returns a dictionary of
# section name to its text, with the line number where each section starts.
proc tidemark::timing::sections {text} {
    set expected {{path rise} {path fall} dcalc sdf {readback rise} {readback fall} end}
    set result {}
    set name {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^tidemark (.*)$} $line -> marker]} {
            if {[lindex $marker 0] eq "dcalc"} {
                if {[llength $marker] != 4} {
                    tidemark::fail "OpenSTA output line $number: marker '$line' does not name an instance and two pins"
                }
                lassign $marker -> instance from to
                if {[dict exists $result dcalc $instance]} {
                    tidemark::fail "OpenSTA output line $number: report_dcalc of $instance is given twice"
                }
                set name [list dcalc $instance]
                dict set result dcalc $instance [dict create from $from to $to line [expr {$number + 1}] text {}]
                continue
            }
            if {$marker ni $expected || [dict exists $result $marker]} {
                tidemark::fail "OpenSTA output line $number: marker '$line' is unknown or given twice"
            }
            set name [list $marker]
            dict set result $marker [dict create line [expr {$number + 1}] text {}]
            continue
        }
        if {$name eq ""} {
            if {[string trim $line] ne ""} {
                tidemark::fail "OpenSTA output line $number comes before the first report: $line"
            }
            continue
        }
        set text [dict get $result {*}$name text]
        dict set result {*}$name text "$text$line\n"
    }
    set missing {}
    foreach name $expected {
        if {![dict exists $result $name]} {
            lappend missing "'tidemark $name'"
        }
    }
    if {[llength $missing] > 0} {
        tidemark::fail "OpenSTA output has no [join $missing {, no }] marker, so it stops early or is not from sta/path.tcl"
    }
    foreach name {sdf end} {
        if {[string trim [dict get $result $name text]] ne ""} {
            tidemark::fail "OpenSTA output line [dict get $result $name line] after 'tidemark $name' is not expected:\
                [lindex [split [string trim [dict get $result $name text]] \n] 0]"
        }
    }
    return $result
}

proc tidemark::timing::ps {ns} {
    variable digits
    return [expr {round($ns * 10.0 ** $digits) / 10.0 ** ($digits - 3)}]
}

# PATH REPORT
# Parses one report_checks text with the capacitance, slew and input pin
# fields. first is the line number of its first line, to name a line of
# the whole output. Returns {path PS edge rise|fall stages {...}} with each
# stage as {instance cell from to edge delay slew load input_edge
# input_slew wire}, times in ps and load in pF.
proc tidemark::timing::path_report {text {first 1}} {
    variable numeral
    variable digits
    set n $numeral
    set pinLine "^\\s+(?:($n)\\s+)?($n)\\s+($n)\\s+($n) (\[v^\]) (\\S+) \\((\\S+)\\)\$"
    set points {}
    set seen {}
    set arrival {}
    set lineNumber [expr {$first - 1}]
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} continue
        if {[regexp {^Startpoint: (\S+) (\(.*\))$} $line -> port kind]} {
            if {$port ne "in" || $kind ne "(input port)"} {
                tidemark::fail "OpenSTA report line $lineNumber: the path starts at $port $kind, not at port in"
            }
            dict set seen start 1
        } elseif {[regexp {^Endpoint: (\S+) (\(.*\))$} $line -> port kind]} {
            if {$port ne "out" || $kind ne "(output port)"} {
                tidemark::fail "OpenSTA report line $lineNumber: the path ends at $port $kind, not at port out"
            }
            dict set seen end 1
        } elseif {[regexp {^Path Group: unconstrained$|^Path Type: max$|^\(Path is unconstrained\)$|^-+$} $line]} {
            dict set seen $line 1
        } elseif {[regexp {^\s+Cap\s+Slew\s+Delay\s+Time\s+Description$} $line]} {
            dict set seen header 1
        } elseif {[regexp "^\\s+($n)\\s+($n) (\[v^\]) input external delay\$" $line -> delay time edge]} {
            if {$delay != 0 || $time != 0 || [dict exists $seen external]} {
                tidemark::fail "OpenSTA report line $lineNumber: the input external delay is not a single zero: $line"
            }
            dict set seen external [expr {$edge eq "^" ? "rise" : "fall"}]
        } elseif {[regexp $pinLine $line -> cap slew delay time edge pin cell]} {
            lappend points [dict create line $lineNumber cap $cap slew $slew delay $delay time $time \
                edge [expr {$edge eq "^" ? "rise" : "fall"}] pin $pin cell $cell]
        } elseif {[regexp "^\\s+($n)\\s+data arrival time\$" $line -> arrival]} {
            dict set seen arrival $lineNumber
        } else {
            tidemark::fail "OpenSTA report line $lineNumber is not understood: $line"
        }
    }
    set where "OpenSTA report at line $first"
    foreach {key what} {start Startpoint end Endpoint header "column header" external "input external delay"
            arrival "data arrival time" "(Path is unconstrained)" "closing line"} {
        if {![dict exists $seen $key]} {
            tidemark::fail "$where has no $what"
        }
    }

    # Ports at both ends and a pair of pins per stage between them
    if {[llength $points] < 4} {
        tidemark::fail "$where has [llength $points] pin lines, too few for two ports and a stage"
    }
    set head [lindex $points 0]
    set tail [lindex $points end]
    if {[dict get $head pin] ne "in" || [dict get $head cell] ne "in"} {
        tidemark::fail "OpenSTA report line [dict get $head line]: the first pin is not port in"
    }
    if {[dict get $tail pin] ne "out" || [dict get $tail cell] ne "out"} {
        tidemark::fail "OpenSTA report line [dict get $tail line]: the last pin is not port out"
    }
    if {[dict get $head edge] ne [dict get $seen external]} {
        tidemark::fail "OpenSTA report line [dict get $head line]: port in has the other edge from the input external delay"
    }

    set stages {}
    set edge [dict get $head edge]
    set middle [lrange $points 1 end-1]
    for {set index 0} {$index < [llength $middle]} {incr index 2} {
        set input [lindex $middle $index]
        set output [lindex $middle $index+1]
        if {$output eq ""} {
            tidemark::fail "OpenSTA report line [dict get $input line]: no output pin follows [dict get $input pin], so a stage is missing"
        }
        set names {}
        foreach point [list $input $output] {
            if {![regexp {^(.+)/([^/]+)$} [dict get $point pin] -> instance pin]} {
                tidemark::fail "OpenSTA report line [dict get $point line]: [dict get $point pin] is not an instance pin"
            }
            lappend names $instance $pin
        }
        lassign $names instance from other to
        if {$other ne $instance || [dict get $input cell] ne [dict get $output cell]} {
            tidemark::fail "OpenSTA report line [dict get $output line]: [dict get $output pin] does not follow\
                [dict get $input pin] in the same instance, so a stage is missing"
        }
        if {[dict get $input cap] ne "" || [dict get $output cap] eq ""} {
            tidemark::fail "OpenSTA report line [dict get $input line]: the capacitance column is not on the output pin of $instance alone"
        }
        if {[dict get $input edge] ne $edge} {
            tidemark::fail "OpenSTA report line [dict get $input line]: [dict get $input pin] has the other edge from the net before it"
        }
        lappend stages [dict create instance $instance cell [dict get $input cell] from $from to $to \
            edge [dict get $output edge] delay [ps [dict get $output delay]] slew [ps [dict get $output slew]] \
            load [dict get $output cap] input_edge $edge input_slew [ps [dict get $input slew]] \
            wire [ps [dict get $input delay]]]
        set edge [dict get $output edge]
    }
    if {[dict get $tail edge] ne $edge} {
        tidemark::fail "OpenSTA report line [dict get $tail line]: port out has the other edge from the last stage"
    }

    # Each time must be the one before plus its delay, to the rounding of
    # the three figures, one unit of the last decimal
    set unit [expr {10.0 ** $digits}]
    set previous 0.0
    foreach point $points {
        if {abs(round($unit * ($previous + [dict get $point delay] - [dict get $point time]))) > 1} {
            tidemark::fail "OpenSTA report line [dict get $point line]: time [dict get $point time] is not\
                $previous plus the delay [dict get $point delay]"
        }
        set previous [dict get $point time]
    }
    if {round($unit * $arrival) != round($unit * $previous)} {
        tidemark::fail "OpenSTA report line [dict get $seen arrival]: arrival $arrival is not the time $previous at port out"
    }
    return [dict create path [ps $arrival] edge [dict get $head edge] stages $stages \
        input_slew [ps [dict get $head slew]]]
}

# DCALC REPORT
# Parses report_dcalc of one stage. Returns one entry per arc set, as
# {cell sense type arcs}, each arc as {from_edge to_edge delay slew} in ps.
proc tidemark::timing::dcalc_report {text {first 1}} {
    variable numeral
    set n $numeral
    set sets {}
    set arc {}
    set lineNumber [expr {$first - 1}]
    foreach line [split $text \n] {
        incr lineNumber
        set fail "OpenSTA report_dcalc line $lineNumber"
        if {[string trim $line] eq ""} continue
        if {[regexp {^Library: (\S+)$} $line]} {
            if {$arc ne ""} {
                tidemark::fail "$fail: an arc set starts before the last arc is closed"
            }
            lappend sets [dict create line $lineNumber arcs {}]
        } elseif {[regexp {^(Cell|Arc sense|Arc type): (\S+)$} $line -> key value]} {
            if {[llength $sets] == 0} {
                tidemark::fail "$fail comes before any Library line: $line"
            }
            lset sets end [dict replace [lindex $sets end] [dict get {Cell cell {Arc sense} sense {Arc type} type} $key] $value]
        } elseif {[regexp {^(\S+) ([v^]) -> (\S+) ([v^])$} $line -> from fromEdge to toEdge]} {
            if {[llength $sets] == 0 || $arc ne ""} {
                tidemark::fail "$fail starts an arc out of place: $line"
            }
            set arc [dict create from_edge [expr {$fromEdge eq "^" ? "rise" : "fall"}] \
                to_edge [expr {$toEdge eq "^" ? "rise" : "fall"}] line $lineNumber]
        } elseif {[regexp "^(Delay|Slew) = ($n)\$" $line -> key value]} {
            if {$arc eq "" || [dict exists $arc [string tolower $key]]} {
                tidemark::fail "$fail gives a [string tolower $key] out of place: $line"
            }
            dict set arc [string tolower $key] [ps $value]
        } elseif {[regexp {^\.+$} $line]} {
            if {$arc eq ""} {
                tidemark::fail "$fail closes an arc that was not opened"
            }
            foreach key {delay slew} {
                if {![dict exists $arc $key]} {
                    tidemark::fail "OpenSTA report_dcalc line [dict get $arc line]: the arc has no [string totitle $key] line"
                }
            }
            set last [lindex $sets end]
            dict lappend last arcs [dict remove $arc line]
            lset sets end $last
            set arc {}
        } elseif {[regexp "^P = $n V = $n T = $n\$" $line]
                || [regexp "^------- input_net_transition = $n\$" $line]
                || [regexp "^\\|\\s+total_output_net_capacitance = $n\$" $line]
                || [regexp "^\\|(\\s+$n)+\$" $line]
                || [regexp {^v\s+-+$} $line]
                || [regexp "^$n \\|(\\s+$n)+\$" $line]
                || [regexp "^(Table value|PVT scale factor|Driver waveform slew|Annotated value) = $n\$" $line]} {
            if {$arc eq ""} {
                tidemark::fail "$fail lies outside an arc: $line"
            }
        } else {
            tidemark::fail "$fail is not understood: $line"
        }
    }
    if {$arc ne ""} {
        tidemark::fail "OpenSTA report_dcalc line [dict get $arc line]: the arc is not closed"
    }
    if {[llength $sets] == 0} {
        tidemark::fail "OpenSTA report_dcalc at line $first holds no arc set"
    }
    set result {}
    foreach set $sets {
        foreach key {cell sense type} {
            if {![dict exists $set $key]} {
                tidemark::fail "OpenSTA report_dcalc line [dict get $set line]: the arc set has no $key"
            }
        }
        if {[llength [dict get $set arcs]] == 0} {
            tidemark::fail "OpenSTA report_dcalc line [dict get $set line]: the arc set holds no arc"
        }
        lappend result [dict remove $set line]
    }
    return $result
}

# SDF READER
proc tidemark::timing::SdfTree {path} {
    set text [tidemark::read_file $path]
    set starts {0}
    set offset 0
    foreach line [split $text \n] {
        incr offset [expr {[string length $line] + 1}]
        lappend starts $offset
    }
    set stack [list [list line 0 items {}]]
    foreach span [regexp -all -inline -indices {\(|\)|"(?:[^"\\\n]|\\.)*"|"|[^\s()"]+} $text] {
        lassign $span first last
        set token [string range $text $first $last]
        set line [expr {[lsearch -bisect -integer $starts $first] + 1}]
        switch -- $token {
            ( {
                lappend stack [list line $line items {}]
            }
            ) {
                if {[llength $stack] < 2} {
                    tidemark::fail "SDF $path line $line: ')' closes nothing"
                }
                set node [lindex $stack end]
                set stack [lrange $stack 0 end-1]
                set parent [lindex $stack end]
                dict lappend parent items [list node $node]
                lset stack end $parent
            }
            \" {
                tidemark::fail "SDF $path line $line: a string is not closed"
            }
            default {
                set parent [lindex $stack end]
                dict lappend parent items [list atom $token]
                lset stack end $parent
            }
        }
    }
    if {[llength $stack] > 1} {
        tidemark::fail "SDF $path line [dict get [lindex $stack end] line]: '(' is not closed"
    }
    set top [dict get [lindex $stack 0] items]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "node"
            || [lindex [dict get [lindex $top 0 1] items] 0] ne {atom DELAYFILE}} {
        tidemark::fail "SDF $path is not one DELAYFILE group"
    }
    return [lindex $top 0 1]
}

proc tidemark::timing::Keyword {node} {
    set first [lindex [dict get $node items] 0]
    if {[lindex $first 0] ne "atom"} {
        return ""
    }
    return [lindex $first 1]
}

proc tidemark::timing::Children {node keyword} {
    set result {}
    foreach item [dict get $node items] {
        if {[lindex $item 0] eq "node" && [Keyword [lindex $item 1]] eq $keyword} {
            lappend result [lindex $item 1]
        }
    }
    return $result
}

# One rvalue, (v), (v:v:v) or (), as {min typ max} in ps with empty fields
# kept empty. Returns the value and its count of decimals.
proc tidemark::timing::SdfValue {path node scale} {
    set items [dict get $node items]
    if {[llength $items] == 0} {
        return {{{} {} {}} 0}
    }
    if {[llength $items] != 1 || [lindex $items 0 0] ne "atom"} {
        tidemark::fail "SDF $path line [dict get $node line]: a delay value holds more than one number"
    }
    set text [lindex $items 0 1]
    set fields [split $text :]
    if {[llength $fields] == 1} {
        set fields [list $text $text $text]
    } elseif {[llength $fields] != 3} {
        tidemark::fail "SDF $path line [dict get $node line]: delay value '$text' is not v or min:typ:max"
    }
    set values {}
    set decimals 0
    foreach field $fields {
        if {$field eq ""} {
            lappend values {}
            continue
        }
        if {![regexp {^-?(?:0|[1-9][0-9]*)(?:\.([0-9]+))?$} $field -> fraction]} {
            tidemark::fail "SDF $path line [dict get $node line]: delay value '$text' is not a number"
        }
        set decimals [expr {max($decimals, [string length $fraction])}]
        set places [expr {max(0, [string length $fraction] - round(log10($scale)))}]
        lappend values [expr {double([format %.${places}f [expr {$field * $scale}]])}]
    }
    if {[lsearch -exact -not $values {}] < 0} {
        tidemark::fail "SDF $path line [dict get $node line]: delay value '$text' holds no number"
    }
    return [list $values $decimals]
}

# An IOPATH entry as {from to cond line rise fall rounding}, rise and fall as
# {min typ max} in ps and rounding as half a unit of its last decimal in ps
proc tidemark::timing::SdfIopath {path node cond scale} {
    set items [lrange [dict get $node items] 1 end]
    set line [dict get $node line]
    if {[llength $items] < 3 || [lindex $items 0 0] ne "atom" || [lindex $items 1 0] ne "atom"} {
        tidemark::fail "SDF $path line $line: IOPATH does not name two plain pins before its values"
    }
    set values {}
    set decimals 0
    foreach item [lrange $items 2 end] {
        if {[lindex $item 0] ne "node"} {
            tidemark::fail "SDF $path line $line: IOPATH holds '[lindex $item 1]' where a delay value belongs"
        }
        lassign [SdfValue $path [lindex $item 1] $scale] value places
        lappend values $value
        set decimals [expr {max($decimals, $places)}]
    }
    switch -- [llength $values] {
        1 { set values [list [lindex $values 0] [lindex $values 0]] }
        2 - 3 - 6 - 12 {}
        default {
            tidemark::fail "SDF $path line $line: IOPATH has [llength $values] delay values, not 1, 2, 3, 6 or 12"
        }
    }
    return [dict create from [lindex $items 0 1] to [lindex $items 1 1] cond $cond line $line \
        rise [lindex $values 0] fall [lindex $values 1] rounding [expr {0.5 * 10.0 ** -$decimals * $scale}]]
}

# Every IOPATH of the file is read, so a garbled entry in any cell fails.
# Returns a dictionary of instance to its entries.
proc tidemark::timing::sdf_cells {path} {
    if {![file isfile $path]} {
        tidemark::fail "SDF $path is missing"
    }
    set tree [SdfTree $path]
    set timescale [Children $tree TIMESCALE]
    if {[llength $timescale] != 1} {
        tidemark::fail "SDF $path has [llength $timescale] TIMESCALE entries, not one"
    }
    set words {}
    foreach item [lrange [dict get [lindex $timescale 0] items] 1 end] {
        lappend words [lindex $item 1]
    }
    if {![regexp {^(1|10|100)\.?0*\s*(s|ms|us|ns|ps|fs)$} [join $words] -> size unit]} {
        tidemark::fail "SDF $path line [dict get [lindex $timescale 0] line]: TIMESCALE '[join $words]' is not understood"
    }
    set scale [expr {$size * [dict get {s 1e12 ms 1e9 us 1e6 ns 1e3 ps 1.0 fs 1e-3} $unit]}]

    set cells {}
    foreach cell [Children $tree CELL] {
        set names [Children $cell INSTANCE]
        if {[llength $names] != 1} {
            tidemark::fail "SDF $path line [dict get $cell line]: CELL has [llength $names] INSTANCE entries, not one"
        }
        set name [join [lmap item [lrange [dict get [lindex $names 0] items] 1 end] {lindex $item 1}]]
        if {[dict exists $cells $name]} {
            tidemark::fail "SDF $path line [dict get $cell line]: instance '$name' has a second CELL"
        }
        dict set cells $name {}
        foreach delay [Children $cell DELAY] {
            foreach item [lrange [dict get $delay items] 1 end] {
                set block [lindex $item 1]
                if {[lindex $item 0] ne "node" || [Keyword $block] ni {ABSOLUTE INCREMENT}} {
                    tidemark::fail "SDF $path line [dict get $delay line]: DELAY holds something other than ABSOLUTE or INCREMENT"
                }
                foreach entry [lrange [dict get $block items] 1 end] {
                    set node [lindex $entry 1]
                    if {[lindex $entry 0] ne "node"} {
                        tidemark::fail "SDF $path line [dict get $block line]: '[lindex $entry 1]' stands outside an entry"
                    }
                    set cond {}
                    switch -- [Keyword $node] {
                        IOPATH {}
                        COND {
                            set inner [lindex [dict get $node items] end]
                            if {[lindex $inner 0] ne "node" || [Keyword [lindex $inner 1]] ne "IOPATH"} {
                                tidemark::fail "SDF $path line [dict get $node line]: COND does not end in an IOPATH"
                            }
                            set cond [join [lmap word [lrange [dict get $node items] 1 end-1] {
                                if {[lindex $word 0] ne "atom"} {
                                    tidemark::fail "SDF $path line [dict get $node line]: COND holds a group before its IOPATH"
                                }
                                lindex $word 1
                            }]]
                            set node [lindex $inner 1]
                        }
                        INTERCONNECT - PORT - DEVICE {
                            continue
                        }
                        default {
                            tidemark::fail "SDF $path line [dict get $node line]: entry '[Keyword $node]' is not understood"
                        }
                    }
                    dict lappend cells $name [SdfIopath $path $node $cond $scale]
                }
            }
        }
    }
    return $cells
}

proc tidemark::timing::sdf_iopath {path instance {cells {}}} {
    if {$cells eq ""} {
        set cells [sdf_cells $path]
    }
    if {![dict exists $cells $instance]} {
        tidemark::fail "SDF $path has no cell for instance $instance"
    }
    if {[llength [dict get $cells $instance]] == 0} {
        tidemark::fail "SDF $path has no IOPATH for instance $instance"
    }
    return [dict get $cells $instance]
}

# IOPATH AGAINST REPORT_DCALC
# One IOPATH entry against one unate arc set of report_dcalc for the same
# stage. The maximum of each edge must equal the delay of the one arc that
# ends in that edge, to the rounding of both figures.
proc tidemark::timing::compare_iopath {entry arcs what} {
    variable digits
    set tolerance [expr {[dict get $entry rounding] + 0.5 * 10.0 ** -$digits * 1e3}]
    foreach edge {rise fall} {
        set delays {}
        foreach arc [dict get $arcs arcs] {
            if {[dict get $arc to_edge] eq $edge} {
                lappend delays [dict get $arc delay]
            }
        }
        if {[llength $delays] != 1} {
            tidemark::fail "$what: report_dcalc gives [llength $delays] [dict get $arcs sense] arcs to a $edge\
                output, and an IOPATH holds one value for each edge"
        }
        set sdf [lindex [dict get $entry $edge] 2]
        if {$sdf eq ""} {
            tidemark::fail "$what: the IOPATH at line [dict get $entry line] has no maximum $edge value"
        }
        set difference [expr {$sdf - [lindex $delays 0]}]
        if {abs($difference) > $tolerance} {
            tidemark::fail [format "%s: the IOPATH at line %d gives %.4f ps for the %s output where report_dcalc gives\
                %.4f ps, %+.4f ps apart against a rounding of %.4f ps" $what [dict get $entry line] $sdf $edge \
                [lindex $delays 0] $difference $tolerance]
        }
    }
    return $tolerance
}

# Port in must carry the slew that was set, to the report's last decimal
proc tidemark::timing::check_input_slew {path slew where} {
    variable digits
    if {abs(round(10.0 ** $digits * ([dict get $path input_slew] / 1e3 - $slew))) > 1} {
        tidemark::fail "$where gives a slew of [dict get $path input_slew] ps at port in, not [expr {$slew * 1e3}] ps"
    }
}

# Each stage of the annotated path must take the delay of the timed one,
# which write_sdf rounded to the report's last decimal
proc tidemark::timing::check_readback {timed annotated edge} {
    variable digits
    foreach stage $timed back $annotated {
        if {$back eq "" || $stage eq "" || [dict get $back instance] ne [dict get $stage instance]} {
            tidemark::fail "the path read back from the SDF does not run through the same stages for a $edge input"
        }
        if {abs(round(10.0 ** $digits * ([dict get $back delay] - [dict get $stage delay]) / 1e3)) > 1} {
            tidemark::fail "stage [dict get $stage instance] read back from the SDF takes [dict get $back delay] ps\
                for a $edge input, where OpenSTA gave [dict get $stage delay] ps"
        }
    }
}

# WHOLE PATH
# Times the chain with a rising and a falling input at port in. Every stage
# with one arc set and one IOPATH between its pins has that IOPATH checked
# against report_dcalc, and the read-back paths must give every stage delay
# of the SDF.
proc tidemark::timing::sta_path {libraries chain folder {slew 0.1} {load 0.01} {readback {}}} {
    set output [run_sta $libraries $chain $folder $slew $load $readback]
    set parts [sections $output]
    set result {}
    foreach edge {rise fall} {
        set part [dict get $parts [list path $edge]]
        set path [path_report [dict get $part text] [dict get $part line]]
        if {[dict get $path edge] ne $edge} {
            tidemark::fail "OpenSTA report at line [dict get $part line] times a [dict get $path edge] input, not a $edge one"
        }
        check_input_slew $path $slew "OpenSTA report at line [dict get $part line]"
        dict set result $edge [dict create path [dict get $path path] stages [dict get $path stages]]
    }

    # Both paths run through the same pins
    set pins {}
    foreach edge {rise fall} {
        dict set pins $edge [lmap stage [dict get $result $edge stages] {
            list [dict get $stage instance] [dict get $stage from] [dict get $stage to]
        }]
    }
    if {[dict get $pins rise] ne [dict get $pins fall]} {
        tidemark::fail "OpenSTA times the rising input through [join [dict get $pins rise] {, }] and the falling one through\
            [join [dict get $pins fall] {, }]"
    }

    # Stage arcs and their IOPATH
    set sdf [file join $folder chain.sdf]
    set cells [sdf_cells $sdf]
    set dcalc {}
    set compared {}
    foreach stage [dict get $pins rise] {
        lassign $stage instance from to
        if {![dict exists $parts dcalc $instance]} {
            tidemark::fail "OpenSTA output has no report_dcalc for stage $instance"
        }
        set part [dict get $parts dcalc $instance]
        if {[dict get $part from] ne $from || [dict get $part to] ne $to} {
            tidemark::fail "OpenSTA output line [expr {[dict get $part line] - 1}]: report_dcalc of $instance runs from\
                [dict get $part from] to [dict get $part to], not from $from to $to"
        }
        set sets [dcalc_report [dict get $part text] [dict get $part line]]
        dict set dcalc $instance $sets
        set entries {}
        foreach entry [sdf_iopath $sdf $instance $cells] {
            if {[dict get $entry from] eq $from && [dict get $entry to] eq $to} {
                lappend entries $entry
            }
        }
        if {[llength $entries] == 0} {
            tidemark::fail "SDF $sdf has no IOPATH from $from to $to of stage $instance"
        }
        if {[llength $sets] == 1 && [llength $entries] == 1 && [dict get [lindex $entries 0] cond] eq ""} {
            compare_iopath [lindex $entries 0] [lindex $sets 0] "stage $instance $from to $to"
            lappend compared $instance
        }
    }
    if {[llength [dict keys [dict get $parts dcalc]]] != [llength [dict get $pins rise]]} {
        tidemark::fail "OpenSTA output holds report_dcalc of [join [dict keys [dict get $parts dcalc]] {, }], not of the path's stages alone"
    }
    if {[llength $compared] == 0} {
        tidemark::fail "no stage of the chain has one arc set and one IOPATH, so no IOPATH was checked against report_dcalc"
    }

    # Read-back
    foreach edge {rise fall} {
        set part [dict get $parts [list readback $edge]]
        set path [path_report [dict get $part text] [dict get $part line]]
        check_readback [dict get $result $edge stages] [dict get $path stages] $edge
    }
    dict set result sdf $sdf
    dict set result dcalc $dcalc
    dict set result compared $compared
    return $result
}
