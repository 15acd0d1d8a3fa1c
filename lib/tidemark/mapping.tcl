namespace eval tidemark::mapping {
    variable keywords {input output inout wire reg tri supply0 supply1 wand wor parameter localparam defparam genvar integer real}
    variable behaviour {always initial function task generate specify}

    # Yosys's default abc script for -liberty, less scorr, which on a network
    # without registers does nothing but print a warning
    variable abc_script {strash; &get -n; &fraig -x; &put; dc2; dretime; strash; &get -n; &dch -f; &nf; &put}
}

# YOSYS RUNS
proc tidemark::mapping::yosys {} {
    set path [auto_execok yosys]
    if {$path eq ""} {
        tidemark::fail "yosys is not on PATH"
    }
    return [lindex $path 0]
}

# Runs one script and returns Yosys's exit status. ABC's scratch folders go
# under /tmp. With TMPDIR under build/tests and TERM unset or dumb, as in CI,
# yosys-abc of Yosys 0.69 was seen waiting on its input for ever, while
# TMPDIR=/tmp or TERM=xterm ran it through.
proc tidemark::mapping::run_yosys {script log} {
    file delete $log
    set command [list env TMPDIR=/tmp [yosys] -q -l $log -s $script]
    if {![catch {exec {*}$command 2>@1} output options]} {
        return 0
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        tidemark::fail "yosys could not run $script: $output"
    }
    return [lindex $status 2]
}

# LOG CHECK
# Every warning counts, Yosys's own and those ABC passes on, and a log
# without Yosys's closing line is cut short.
proc tidemark::mapping::check_log {path} {
    set lines [split [tidemark::read_file $path] \n]
    set errors {}
    set warnings {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {\merror:} $line]} {
            lappend errors $number [string trim $line]
        } elseif {[regexp -nocase {\mwarnings?:} $line]} {
            lappend warnings $number [string trim $line]
        } elseif {[string match "End of script.*" $line]} {
            set ended 1
        }
    }
    foreach {kind found} [list "an error" $errors "a warning" $warnings] {
        if {[llength $found] == 0} continue
        lassign $found number text
        set more [expr {[llength $found] / 2 - 1}]
        tidemark::fail "yosys log $path line $number is $kind: $text[expr {$more ? " ($more more)" : ""}]"
    }
    if {!$ended} {
        tidemark::fail "yosys log $path stops before the end of its script"
    }
    return [llength $lines]
}

# NETLIST READER
proc tidemark::mapping::Tokens {text path} {
    set pattern {\\\S+|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|"(?:[^"\\\n]|\\.)*"|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9][0-9_]*|\S}
    set starts {0}
    set offset 0
    foreach line [split $text \n] {
        incr offset [expr {[string length $line] + 1}]
        lappend starts $offset
    }
    set tokens {}
    foreach span [regexp -all -inline -indices -- $pattern $text] {
        lassign $span first last
        set token [string range $text $first $last]
        set line [expr {[lsearch -bisect -integer $starts $first] + 1}]
        if {[string match /\** $token] || [string match //* $token]} continue
        if {$token eq "/" && [string index $text $first+1] eq "*"} {
            tidemark::fail "netlist $path line $line: comment is not closed"
        }
        lappend tokens $token $line
    }
    return $tokens
}

# Index of the token after the statement that starts at index, past its ';'
# at bracket depth zero
proc tidemark::mapping::StatementEnd {tokens index path} {
    set depth 0
    set count [expr {[llength $tokens] / 2}]
    for {} {$index < $count} {incr index} {
        switch -- [lindex $tokens [expr {2 * $index}]] {
            ( - \[ - \{ { incr depth }
            ) - \] - \} { incr depth -1 }
            ; {
                if {$depth == 0} {
                    return [expr {$index + 1}]
                }
            }
        }
    }
    tidemark::fail "netlist $path: the last statement has no closing ';'"
}

# Reads the structural Verilog that write_verilog -noexpr gives: ports,
# wires, instances and plain assigns. Returns a dictionary of module name to
# its instances as {type name line} and its assigns as {line text}.
proc tidemark::mapping::netlist {path} {
    variable keywords
    variable behaviour
    if {![file isfile $path]} {
        tidemark::fail "netlist $path is missing"
    }
    set tokens [Tokens [tidemark::read_file $path] $path]
    set count [expr {[llength $tokens] / 2}]
    set modules {}
    set module {}
    set index 0

    while {$index < $count} {
        set token [lindex $tokens [expr {2 * $index}]]
        set line [lindex $tokens [expr {2 * $index + 1}]]
        if {$module eq ""} {
            if {$token ne "module"} {
                tidemark::fail "netlist $path line $line: '$token' outside a module"
            }
            set module [string trimleft [lindex $tokens [expr {2 * $index + 2}]] \\]
            if {$module eq "" || [dict exists $modules $module]} {
                tidemark::fail "netlist $path line $line: module name '$module' is missing or given twice"
            }
            dict set modules $module [dict create instances {} assigns {}]
            set index [StatementEnd $tokens $index $path]
            continue
        }
        if {$token eq "endmodule"} {
            set module {}
            incr index
            continue
        }
        if {$token in $keywords} {
            set index [StatementEnd $tokens $index $path]
            continue
        }
        if {$token in $behaviour} {
            tidemark::fail "netlist $path line $line: '$token' in module $module; a mapped netlist holds cells only"
        }
        set next [StatementEnd $tokens $index $path]
        if {$token eq "assign"} {
            set words {}
            for {set word [expr {$index + 1}]} {$word < $next - 1} {incr word} {
                lappend words [lindex $tokens [expr {2 * $word}]]
            }
            dict with modules $module {
                lappend assigns [list $line [join $words]]
            }
        } elseif {[regexp {^(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $token]} {
            set name [lindex $tokens [expr {2 * $index + 2}]]
            if {$name eq "#"} {
                tidemark::fail "netlist $path line $line: parameters on instance of $token in module $module"
            }
            dict with modules $module {
                lappend instances [list [string trimleft $token \\] [string trimleft $name \\] $line]
            }
        } else {
            tidemark::fail "netlist $path line $line: '$token' does not start a statement"
        }
        set index $next
    }
    if {$module ne ""} {
        tidemark::fail "netlist $path: module $module has no endmodule"
    }
    if {[dict size $modules] == 0} {
        tidemark::fail "netlist $path holds no module"
    }
    return $modules
}

# CELL CHECK
# Every instance must be a cell of the library, and an assign may only
# connect nets or constants. Returns the count of each cell type.
proc tidemark::mapping::check_cells {path tree} {
    set library [lindex [dict get $tree arguments] 0]
    set names [tidemark::liberty::cell_names $tree]
    set counts {}
    dict for {module body} [netlist $path] {
        foreach instance [dict get $body instances] {
            lassign $instance type name line
            if {[string index $type 0] eq "\$"} {
                tidemark::fail "netlist $path line $line: generic Yosys cell $type (instance $name) is left in module $module"
            }
            if {$type ni $names} {
                tidemark::fail "netlist $path line $line: cell $type (instance $name) is not in library $library"
            }
            dict incr counts $type
        }
        foreach assign [dict get $body assigns] {
            lassign $assign line text
            regsub -all {\\\S+} $text {} plain
            if {[regexp {[~&|^!?+*/%<>-]|==} $plain]} {
                tidemark::fail "netlist $path line $line: assign $text in module $module holds logic outside the library's cells"
            }
        }
    }
    if {[dict size $counts] == 0} {
        tidemark::fail "netlist $path holds no cell"
    }
    return [lsort -stride 2 -index 0 $counts]
}

# LIBRARY FOR ABC
# ABC aborts, with status 6 or 11 and nothing to say why, on a library that
# lacks a buffer, an inverter or a 2-input NAND, so these are looked for
# first. Returns the library's three-state cells, which abc is told not to
# use.
proc tidemark::mapping::abc_cells {tree} {
    set wanted {buffer {0 1} inverter {1 0} {2-input NAND} {1 1 1 0}}
    set found {}
    set threeState {}
    foreach cell [tidemark::liberty::cell_names $tree] {
        set inputs {}
        set outputs {}
        dict for {pin attributes} [tidemark::liberty::pin_attributes $tree $cell] {
            switch -- [dict get $attributes direction] {
                input  { lappend inputs $pin }
                output { lappend outputs $attributes }
            }
        }
        if {[llength $outputs] != 1 || ![dict exists [lindex $outputs 0] function]} continue
        if {[dict exists [lindex $outputs 0] three_state]} {
            lappend threeState $cell
            continue
        }
        if {[llength $inputs] > 2} continue
        set function [tidemark::logic::parse [dict get [lindex $outputs 0] function]]
        set truth {}
        foreach row [tidemark::logic::assignments [llength $inputs]] {
            set values {}
            foreach pin $inputs value $row {
                dict set values $pin $value
            }
            lappend truth [tidemark::logic::evaluate $function $values]
        }
        dict for {kind table} $wanted {
            if {$truth eq $table} {
                dict set found $kind $cell
            }
        }
    }
    set missing {}
    foreach kind [dict keys $wanted] {
        if {![dict exists $found $kind]} {
            lappend missing $kind
        }
    }
    if {[llength $missing] > 0} {
        set text "no [lindex $missing end]"
        if {[llength $missing] > 1} {
            set text "no [join [lrange $missing 0 end-1] {, no }] and $text"
        }
        tidemark::fail "liberty [dict get $tree file] has $text, which abc needs to map"
    }
    return $threeState
}

# EQUIVALENCE
# The RTL is the gold design and the mapped netlist, with each library cell
# read as its Liberty function, the gate design. Returns the number of
# proven equivalence points.
proc tidemark::mapping::equivalence {rtl mapped library top folder} {
    set script [file join $folder ${top}_equiv.ys]
    set log [file join $folder ${top}_equiv.log]
    tidemark::write_file $script [join [list \
        "read_verilog \"$rtl\"" \
        "hierarchy -top $top" \
        "proc" \
        "flatten" \
        "rename $top gold" \
        "design -stash gold" \
        "read_liberty \"$library\"" \
        "read_verilog \"$mapped\"" \
        "hierarchy -top $top" \
        "flatten" \
        "rename $top gate" \
        "design -stash gate" \
        "design -copy-from gold -as gold gold" \
        "design -copy-from gate -as gate gate" \
        "equiv_make gold gate equiv" \
        "hierarchy -top equiv" \
        "equiv_simple" \
        "equiv_induct" \
        "equiv_status -assert" ""] \n]
    set status [run_yosys $script $log]

    # Unproven points are named before the generic log check can hide them
    set text [tidemark::read_file $log]
    set unproven [regexp -all -inline -line {^\s*Unproven \$equiv \S+: (\S+) (\S+)$} $text]
    if {[llength $unproven] > 0} {
        set signals {}
        foreach {-> gold gate} $unproven {
            lappend signals [regsub {_gold$} [string trimleft $gold \\] {}]
        }
        tidemark::fail "mapped netlist $mapped does not match $rtl: [join $signals {, }] unproven (see $log)"
    }
    check_log $log
    if {$status != 0} {
        tidemark::fail "yosys exited with status $status on $script"
    }
    if {![regexp -line {^\s*Of those cells ([0-9]+) are proven and 0 are unproven\.$} $text -> proven]
            || ![regexp -line {^\s*Equivalence successfully proven!$} $text]} {
        tidemark::fail "yosys log $log does not report a proven equivalence"
    }
    return $proven
}

# MAPPING
# Maps design onto library in folder and checks the result. Each check's
# line goes to the report command as soon as the check has passed. Returns
# the cell counts and the chip area.
proc tidemark::mapping::run {design library folder {top {}} {report puts}} {
    variable abc_script
    if {![file isfile $design]} {
        tidemark::fail "design file $design is missing"
    }
    if {![file isfile $library]} {
        tidemark::fail "library $library is missing"
    }
    if {$top eq ""} {
        set top [file rootname [file tail $design]]
    }
    if {![tidemark::plain_name $top]} {
        tidemark::fail "top module name '$top' is not a plain name"
    }
    set design [file normalize $design]
    set library [file normalize $library]
    set tree [tidemark::liberty::parse $library]
    set threeState [abc_cells $tree]
    set cellCount [llength [tidemark::liberty::cell_names $tree]]
    set line "library $library: $cellCount cells"
    if {[llength $threeState] > 0} {
        append line ", three-state [join $threeState {, }] kept out of abc"
    }
    {*}$report $line

    # An earlier run's netlist must never be checked in place of this one's
    set mapped [file join $folder $top.v]
    set script [file join $folder $top.ys]
    set log [file join $folder $top.log]
    set abc [file join $folder $top.abc]
    file delete $mapped $script $log $abc [file join $folder ${top}_equiv.ys] [file join $folder ${top}_equiv.log]

    # SYNTHESIS AND MAPPING
    # synth runs without its own abc call, whose default script warns on a
    # design without registers, and abc then runs once with our script. ABC
    # reads the Liberty file itself rather than Yosys's merged SCL cache in
    # the temporary folder, which is not refreshed when a library is
    # rewritten at the same path and size.
    set dontUse {}
    foreach cell $threeState {
        append dontUse " -dont_use $cell"
    }
    tidemark::write_file $abc "$abc_script\n"
    tidemark::write_file $script [join [list \
        "libcache -scl -disable" \
        "read_verilog \"$design\"" \
        "synth -top $top -flatten -noabc" \
        "abc -liberty \"$library\"$dontUse -script \"$abc\"" \
        "opt_clean" \
        "stat -liberty \"$library\"" \
        "write_verilog -noattr -noexpr \"$mapped\"" ""] \n]
    set status [run_yosys $script $log]
    check_log $log
    if {$status != 0} {
        tidemark::fail "yosys exited with status $status on $script"
    }
    if {![regexp -line {^\s*Chip area for module '\\?[^']*': ([0-9.eE+-]+)$} [tidemark::read_file $log] -> area]} {
        tidemark::fail "yosys log $log gives no chip area"
    }
    {*}$report "synthesis and abc: no error or warning in $log"

    # CHECKS
    set counts [check_cells $mapped $tree]
    set total [tcl::mathop::+ {*}[dict values $counts]]
    {*}$report "cells: $total in $mapped, every one a cell of the library, no generic Yosys cell"
    set proven [equivalence $design $mapped $library $top $folder]
    {*}$report "equivalence with $design: $proven equivalence points proven by equiv_simple and equiv_induct, no warning"
    return [dict create top $top counts $counts area $area netlist $mapped]
}
