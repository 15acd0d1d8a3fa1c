package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

set cases [file join $here cases]
set scratch [scratch timing]
file delete -force $scratch
file mkdir $scratch
# sg13g2_ebufn_2 stands in the left-out library of the corner, the other
# cells of the chain in the library itself
set fresh [list [file join $tidemark::home samples typ_1p20V_25C.lib] \
    [file join $tidemark::home samples left_out typ_1p20V_25C.lib]]
set aged [file join $tidemark::home samples typ_1p20V_125C_10y.lib]
set chain [file join $tidemark::home designs chain.v]
set report_case [file join $cases timing_path_rise.rpt]
set dcalc_case [file join $cases timing_dcalc_u5.rpt]

# HELPERS
proc failure {script} {
    try {
        uplevel 1 $script
    } trap TIDEMARK {message} {
        return $message
    }
    return "no failure"
}

# A copy of a file in scratch, with string map pairs applied
proc variant {path to pairs} {
    set text [tidemark::read_file $path]
    set changed [string map $pairs $text]
    if {$changed eq $text} {
        error "variant $to of $path changes nothing"
    }
    set copy [file join $::scratch $to]
    tidemark::write_file $copy $changed
    return $copy
}

# The chain without u6, whose input net n5 is joined to its output net n6,
# for a library that lacks sg13g2_ebufn_2
proc reduced_chain {} {
    return [variant $::chain reduced_chain.v [list \
        "    sg13g2_ebufn_2 u6 (.A(n5), .TE_B(1'b0), .Z(n6));" "    assign n6 = n5;"]]
}

# One OpenSTA run per library, shared by the tests that read it
proc fresh_path {} {
    if {![info exists ::fresh_result]} {
        set ::fresh_result [tidemark::timing::sta_path $::fresh $::chain [file join $::scratch fresh]]
    }
    return $::fresh_result
}

proc aged_path {} {
    if {![info exists ::aged_result]} {
        set ::aged_result [tidemark::timing::sta_path $::aged [reduced_chain] [file join $::scratch aged]]
    }
    return $::aged_result
}

proc stage_edges {result edge} {
    return [lmap stage [dict get $result $edge stages] {
        list [dict get $stage instance] [dict get $stage input_edge] [dict get $stage edge]
    }]
}

# The report of every test that needs a figure
proc show_path {name result} {
    foreach edge {rise fall} {
        set stages [lmap stage [dict get $result $edge stages] {
            format "%s %.3f" [dict get $stage instance] [dict get $stage delay]
        }]
        puts "$name, $edge input: path [format %.3f [dict get $result $edge path]] ps, [join $stages {, }] ps"
    }
}

# PATH
test timing-path-1 {each edge's path delay is positive and the sum of its stage delays} -body {
    set result [fresh_path]
    show_path "sta_path on samples/typ_1p20V_25C.lib with its left-out library and designs/chain.v" $result
    set outcome {}
    foreach edge {rise fall} {
        set sum 0.0
        set stages [dict get $result $edge stages]
        foreach stage $stages {
            set sum [expr {$sum + [dict get $stage delay] + [dict get $stage wire]}]
        }
        # Each figure is rounded to 0.001 ps
        set rounding [expr {0.0005 * (2 * [llength $stages] + 1)}]
        lappend outcome $edge [expr {[dict get $result $edge path] > 0}] \
            [expr {abs($sum - [dict get $result $edge path]) <= $rounding}]
    }
    set outcome
} -result {rise 1 1 fall 1 1}

test timing-path-2 {the stages run u1 to u7, and only u4 and u7 invert} -body {
    set result [fresh_path]
    list [stage_edges $result rise] [stage_edges $result fall]
} -result {{{u1 rise rise} {u2 rise rise} {u3 rise rise} {u4 rise fall} {u5 fall fall} {u6 fall fall} {u7 fall rise}} {{u1 fall fall} {u2 fall fall} {u3 fall fall} {u4 fall rise} {u5 rise rise} {u6 rise rise} {u7 rise fall}}}

test timing-path-3 {the aged sample times the chain without u6} -body {
    set result [aged_path]
    show_path "sta_path on samples/typ_1p20V_125C_10y.lib and the chain without u6" $result
    list [stage_edges $result rise] [stage_edges $result fall] \
        [expr {[dict get $result rise path] > 0 && [dict get $result fall path] > 0}]
} -result {{{u1 rise rise} {u2 rise rise} {u3 rise rise} {u4 rise fall} {u5 fall fall} {u7 fall rise}} {{u1 fall fall} {u2 fall fall} {u3 fall fall} {u4 fall rise} {u5 rise rise} {u7 rise fall}} 1}

test timing-path-4 {the input slew and the load reach the report} -body {
    set result [tidemark::timing::sta_path $fresh $chain [file join $scratch slow_input] 0.2 0.02]
    set first [lindex [dict get $result rise stages] 0]
    set last [lindex [dict get $result rise stages] end]
    list [dict get $first input_slew] [dict get $last load] \
        [expr {[dict get $first delay] > [dict get [lindex [dict get [fresh_path] rise stages] 0] delay]}]
} -result {200.0 0.020000 1}

test timing-path-5 {the slew at port in must be the one set, to one unit of the report's last decimal} -body {
    set path [tidemark::timing::path_report [tidemark::read_file $report_case]]
    list [failure {tidemark::timing::check_input_slew $path 0.100001 here}] \
        [failure {tidemark::timing::check_input_slew $path 0.100002 here}] \
        [failure {tidemark::timing::check_input_slew $path 0.099999 here}] \
        [failure {tidemark::timing::check_input_slew $path 0.099998 here}]
} -result {{no failure} {here gives a slew of 100.0 ps at port in, not 100.002 ps} {no failure} {here gives a slew of 100.0 ps at port in, not 99.998 ps}}

test timing-path-6 {a missing library, a missing chain or a slew of zero fails} -body {
    list [failure {tidemark::timing::sta_path [file join $scratch none.lib] $chain [file join $scratch none]}] \
        [failure {tidemark::timing::sta_path $fresh [file join $scratch none.v] [file join $scratch none]}] \
        [failure {tidemark::timing::sta_path $fresh $chain [file join $scratch none] 0}]
} -match glob -result {{library */none.lib is missing} {chain netlist */none.v is missing} {slew '0' is not a positive number}}

test timing-path-7 {a chain whose side input blocks the path fails, naming where the path ends} -body {
    set blocked [variant $chain blocked_chain.v {".B(1'b1), .C(1'b1)" ".B(1'b0), .C(1'b1)"}]
    failure {tidemark::timing::sta_path $fresh $blocked [file join $scratch blocked]}
} -result {OpenSTA report line 3: the path ends at u2/A_N (internal pin), not at port out}

test timing-path-8 {sta missing from PATH fails} -body {
    set path $env(PATH)
    unset -nocomplain ::auto_execs(sta)
    set env(PATH) [file join $scratch nothing]
    try {
        failure {tidemark::timing::sta_path $fresh $chain [file join $scratch no_sta]}
    } finally {
        set env(PATH) $path
        unset -nocomplain ::auto_execs(sta)
    }
} -result {sta (OpenSTA) is not on PATH}

# MUX STAGE
# The path delay of u5 is looked up in each S to X table of the library at
# the stage's input slew and load, as OpenSTA interpolates. The reported
# slew, load and delay are rounded to six decimals, so the tolerance is that
# rounding carried through the table's slopes, plus single precision.
proc table_at {table slew load} {
    return [tidemark::tables::bilinear [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values] $slew $load]
}

proc table_tolerance {table slew load value} {
    set step 0.5e-6
    set bySlew [expr {abs([table_at $table [expr {$slew + 1e-4}] $load] - $value) / 1e-4}]
    set byLoad [expr {abs([table_at $table $slew [expr {$load + 1e-4}]] - $value) / 1e-4}]
    return [expr {$step * (1 + $bySlew + $byLoad) + 1e-6 * abs($value)}]
}

test timing-mux-1 {u5 takes the table of the select arc whose when is true with A0 = 0 and A1 = 1} -body {
    set result [fresh_path]
    set tree [tidemark::liberty::parse [lindex $fresh 0]]
    set outcome {}
    foreach edge {rise fall} {
        set stage [lsearch -inline -index 1 [dict get $result $edge stages] u5]
        set slew [expr {[dict get $stage input_slew] / 1e3}]
        set load [dict get $stage load]
        set delay [expr {[dict get $stage delay] / 1e3}]
        set arcs {}
        set apart {}
        foreach table [tidemark::liberty::tables $tree sg13g2_mux2_2] {
            if {[dict get $table related_pin] ne "S" || [dict get $table table] ne "cell_[dict get $stage edge]"} continue
            set when [dict get $table when]
            set value [table_at $table $slew $load]
            set match [expr {abs($value - $delay) <= [table_tolerance $table $slew $load $value]}]
            set active [expr {$when ne "" && [tidemark::logic::evaluate [tidemark::logic::parse $when] {A0 0 A1 1}]}]
            lappend arcs [list [expr {$when eq "" ? "default" : $when}] $active $match]
            lappend apart [format "%s %+.3f" [expr {$when eq "" ? "default" : $when}] [expr {1e3 * ($value - $delay)}]]
        }
        lappend outcome $edge $arcs
        puts [format "u5 S to X for a %s input: %.3f ps at %.3f ps and %s pF; each S to X table there, less the path: %s ps" \
            $edge [dict get $stage delay] [dict get $stage input_slew] $load [join $apart {, }]]
    }
    set outcome
} -result {rise {{{(!A0 * A1)} 1 1} {{(A0 * !A1)} 0 0} {default 0 0}} fall {{{(!A0 * A1)} 1 1} {{(A0 * !A1)} 0 0} {default 0 0}}}

# SDF
test timing-sdf-1 {the written SDF reads back and gives every stage delay, and single-arc stages match report_dcalc} -body {
    set result [fresh_path]
    list [file isfile [dict get $result sdf]] [dict get $result compared] [dict get [aged_path] compared]
} -result {1 {u1 u2 u6 u7} {u1 u2 u7}}

proc garbled_sdf {} {
    set good [tidemark::read_file [dict get [fresh_path] sdf]]
    set lines [split $good \n]
    set number [lsearch -regexp $lines {^\s*\(IOPATH A X \(}]
    set line [lindex $lines $number]
    regsub {\(([0-9]+)\.} $line {(\1x} damaged
    set path [file join $::scratch timing_garbled.sdf]
    tidemark::write_file $path [join [lreplace $lines $number $number $damaged] \n]
    return [list $path [incr number] [string trim $damaged]]
}

test timing-sdf-2 {a garbled IOPATH value fails the read-back and the reader, naming its line} -body {
    lassign [garbled_sdf] path number text
    set readback [failure {tidemark::timing::sta_path $fresh $chain [file join $scratch garbled] 0.1 0.01 $path}]
    set reader [failure {tidemark::timing::sdf_iopath $path u7}]
    list [string match "OpenSTA output * Error: * $path line $number, syntax error" $readback] \
        [string match "SDF $path line $number: delay value '0x*' is not a number" $reader] $text
} -match glob -result {1 1 {(IOPATH A X (0x*::0*) (0.*::0.*))}}

test timing-sdf-3 {an IOPATH to a pin the cell lacks fails the read-back on OpenSTA's warning} -body {
    set path [variant [dict get [fresh_path] sdf] timing_wrong_pin.sdf {"(IOPATH A_N Y" "(IOPATH Q Y"}]
    failure {tidemark::timing::sta_path $fresh $chain [file join $scratch wrong_pin] 0.1 0.01 $path}
} -match glob -result {OpenSTA output * line *: Warning *: *timing_wrong_pin.sdf line *, instance u2 port Q not found.}

test timing-sdf-4 {a read-back stage one unit of the last decimal off passes, and two units off fails} -body {
    set timed [dict get [tidemark::timing::path_report [tidemark::read_file $report_case]] stages]
    set outcome {}
    foreach shift {0.001 0.002 -0.001 -0.002} {
        set annotated $timed
        lset annotated 2 [dict replace [lindex $timed 2] delay [expr {[dict get [lindex $timed 2] delay] + $shift}]]
        lappend outcome [failure {tidemark::timing::check_readback $timed $annotated rise}]
    }
    lappend outcome [failure {tidemark::timing::check_readback $timed [lrange $timed 0 end-1] rise}]
} -result {{no failure} {stage u3 read back from the SDF takes 95.35 ps for a rise input, where OpenSTA gave 95.348 ps} {no failure} {stage u3 read back from the SDF takes 95.346 ps for a rise input, where OpenSTA gave 95.348 ps} {the path read back from the SDF does not run through the same stages for a rise input}}

# The u3 entry under COND B == 1'b0 against the arc set whose sdf_cond that is
proc xor_entry {} {
    foreach entry [tidemark::timing::sdf_iopath [dict get [fresh_path] sdf] u3] {
        if {[dict get $entry from] eq "A" && [dict get $entry cond] eq "B == 1'b0"} {
            return $entry
        }
    }
    error "no u3 IOPATH from A under B == 1'b0"
}

proc xor_arc_set {sense} {
    set sets {}
    foreach set [dict get [fresh_path] dcalc u3] {
        if {[dict get $set sense] eq $sense} {
            lappend sets $set
        }
    }
    if {[llength $sets] != 1} {
        error "[llength $sets] $sense arc sets of u3"
    }
    return [lindex $sets 0]
}

test timing-sdf-5 {u3's IOPATH under B == 1'b0 matches report_dcalc, and with rise and fall swapped it fails} -body {
    set tree [tidemark::liberty::parse [lindex $fresh 0]]
    foreach arc [tidemark::liberty::arcs $tree sg13g2_xor2_1] {
        if {[dict get $arc sdf_cond] eq "B == 1'b0"} break
    }
    set entry [xor_entry]
    set arcs [xor_arc_set [dict get $arc timing_sense]]
    set swapped [dict replace $entry rise [dict get $entry fall] fall [dict get $entry rise]]
    puts [format "u3 A to X under B == 1'b0: SDF rise %.3f ps and fall %.3f ps" \
        [lindex [dict get $entry rise] 2] [lindex [dict get $entry fall] 2]]
    list [dict get $arc related_pin] [dict get $arc timing_sense] \
        [tidemark::timing::compare_iopath $entry $arcs "stage u3"] \
        [failure {tidemark::timing::compare_iopath $swapped $arcs "stage u3"}]
} -match glob -result {A positive_unate 0.001 {stage u3: the IOPATH at line * gives 118.3340 ps for the rise output where report_dcalc gives 95.6540 ps, +22.6800 ps apart against a rounding of 0.0010 ps}}

test timing-sdf-6 {the IOPATH check passes just inside the rounding and fails just past it, either way} -body {
    set entry [xor_entry]
    set arcs [xor_arc_set positive_unate]
    set outcome {}
    foreach {edge shift} {rise 0.0009 rise 0.0011 fall -0.0009 fall -0.0011} {
        set moved $entry
        dict set moved $edge [lreplace [dict get $entry $edge] 2 2 [expr {[lindex [dict get $entry $edge] 2] + $shift}]]
        lappend outcome [failure {tidemark::timing::compare_iopath $moved $arcs "stage u3"}]
    }
    set outcome
} -match glob -result {{no failure} {* for the rise output * +0.0011 ps apart against a rounding of 0.0010 ps} {no failure} {* for the fall output * -0.0011 ps apart against a rounding of 0.0010 ps}}

test timing-sdf-7 {the other arc sets of u3 fail against this IOPATH, the non-unate one for its two arcs to each edge} -body {
    set entry [xor_entry]
    list [failure {tidemark::timing::compare_iopath $entry [xor_arc_set negative_unate] "stage u3"}] \
        [failure {tidemark::timing::compare_iopath $entry [xor_arc_set non_unate] "stage u3"}]
} -match glob -result {{stage u3: the IOPATH at line * gives * ps for the rise output where report_dcalc gives * ps, * ps apart *} {stage u3: report_dcalc gives 2 non_unate arcs to a rise output, and an IOPATH holds one value for each edge}}

test timing-sdf-8 {the reader gives the pins, condition and values of one instance in ps} -body {
    set result [fresh_path]
    set entries [tidemark::timing::sdf_iopath [dict get $result sdf] u1]
    set stage [lindex [dict get $result rise stages] 0]
    set other [lindex [dict get $result fall stages] 0]
    set entry [lindex $entries 0]
    list [llength $entries] [dict get $entry from] [dict get $entry to] [dict get $entry cond] \
        [expr {[lindex [dict get $entry rise] 2] == [dict get $stage delay]}] \
        [expr {[lindex [dict get $entry fall] 2] == [dict get $other delay]}] [lindex [dict get $entry rise] 1] \
        [dict get $entry rounding]
} -result {1 A X {} 1 1 {} 0.0005}

test timing-sdf-9 {a missing file, a missing instance, an open group, a value of four fields or a lost TIMESCALE fails} -body {
    set good [dict get [fresh_path] sdf]
    set open [variant $good timing_open.sdf {"(INSTANCE u2)" "(INSTANCE u2"}]
    set fields [variant $good timing_fields.sdf {"(IOPATH A_N Y (" "(IOPATH A_N Y (1:2:3:4) ("}]
    set timescale [variant $good timing_timescale.sdf {"(TIMESCALE 1ns)" ""}]
    list [failure {tidemark::timing::sdf_iopath [file join $scratch none.sdf] u1}] \
        [failure {tidemark::timing::sdf_iopath $good u9}] \
        [failure {tidemark::timing::sdf_iopath $open u1}] \
        [failure {tidemark::timing::sdf_iopath $fields u1}] \
        [failure {tidemark::timing::sdf_iopath $timescale u1}]
} -match glob -result {{SDF */none.sdf is missing} {SDF * has no cell for instance u9} {SDF *timing_open.sdf line 1: '(' is not closed} {SDF *timing_fields.sdf line *: delay value '1:2:3:4' is not v or min:typ:max} {SDF *timing_timescale.sdf has 0 TIMESCALE entries, not one}}

test timing-sdf-10 {an instance with a second CELL, or a value with a leading zero, fails} -body {
    set good [dict get [fresh_path] sdf]
    set twice [variant $good timing_twice.sdf {"(INSTANCE u7)" "(INSTANCE u6)"}]
    set zero [variant $good timing_zero.sdf {"(IOPATH A_N Y (0." "(IOPATH A_N Y (00."}]
    list [failure {tidemark::timing::sdf_iopath $twice u6}] [failure {tidemark::timing::sdf_iopath $zero u2}]
} -match glob -result {{SDF *timing_twice.sdf line *: instance 'u6' has a second CELL} {SDF *timing_zero.sdf line *: delay value '00.*' is not a number}}

# YOSYS LINK
test timing-link-1 {the sample links with no warning, one of each cell of the chain} -body {
    tidemark::timing::link $fresh $chain [file join $scratch link_fresh]
} -result {sg13g2_a221oi_1 1 sg13g2_buf_8 1 sg13g2_ebufn_2 1 sg13g2_inv_1 1 sg13g2_mux2_2 1 sg13g2_nand3b_1 1 sg13g2_xor2_1 1}

test timing-link-2 {the aged sample fails the whole chain, naming sg13g2_ebufn_2, and links it without u6} -body {
    list [failure {tidemark::timing::link $aged $chain [file join $scratch link_aged]}] \
        [tidemark::timing::link $aged [reduced_chain] [file join $scratch link_reduced]]
} -match glob -result {{yosys log *link.log line * is an error: ERROR: Module `\\sg13g2_ebufn_2' referenced in module `\\chain' in cell `\\u6' is not part of the design.} {sg13g2_a221oi_1 1 sg13g2_buf_8 1 sg13g2_inv_1 1 sg13g2_mux2_2 1 sg13g2_nand3b_1 1 sg13g2_xor2_1 1}}

test timing-link-3 {stat counts that miss the cells total, or no stat at all, fail} -body {
    tidemark::timing::link $fresh $chain [file join $scratch link_stat]
    set log [tidemark::read_file [file join $scratch link_stat link.log]]
    set short [string map {"        1   14.515   sg13g2_xor2_1\n" ""} $log]
    if {$short eq $log} {
        error "the xor2_1 line of stat is not in the log"
    }
    list [failure {tidemark::timing::stat_counts $short short.log}] \
        [failure {tidemark::timing::stat_counts [string map {"=== chain ===" ""} $log] none.log}]
} -result {{yosys log short.log lists 6 cells of module chain by type against a total of 7} {yosys log none.log gives no cell count for module chain}}

test timing-link-4 {a missing library or chain, or no library at all, fails before Yosys runs} -body {
    list [failure {tidemark::timing::link [file join $scratch none.lib] $chain [file join $scratch link_none]}] \
        [failure {tidemark::timing::link [list [lindex $fresh 0] [file join $scratch none.lib]] $chain [file join $scratch link_none]}] \
        [failure {tidemark::timing::link $fresh [file join $scratch none.v] [file join $scratch link_none]}] \
        [failure {tidemark::timing::link {} $chain [file join $scratch link_none]}]
} -match glob -result {{library */none.lib is missing} {library */none.lib is missing} {chain netlist */none.v is missing} {no library was given for the chain *chain.v}}

test timing-link-5 {the library alone lacks sg13g2_ebufn_2, which its left-out library holds} -body {
    failure {tidemark::timing::link [lindex $fresh 0] $chain [file join $scratch link_main]}
} -match glob -result {yosys log *link.log line * is an error: ERROR: Module `\\sg13g2_ebufn_2' referenced in module `\\chain' in cell `\\u6' is not part of the design.}

# REPORT PARSER

proc damaged_report {pairs} {
    set text [tidemark::read_file $::report_case]
    set changed [string map $pairs $text]
    if {$changed eq $text} {
        error "the damage $pairs changes nothing"
    }
    failure {tidemark::timing::path_report $changed}
}

test timing-report-1 {the captured report gives the path, each stage and its figures} -body {
    set path [tidemark::timing::path_report [tidemark::read_file $report_case]]
    list [dict get $path path] [dict get $path edge] [llength [dict get $path stages]] [lindex [dict get $path stages] 4]
} -result {566.572 rise 7 {instance u5 cell sg13g2_mux2_2 from S to X edge fall delay 137.219 slew 29.918 load 0.003300 input_edge fall input_slew 42.259 wire 0.0}}

test timing-report-2 {a damaged number fails, naming its line} -body {
    damaged_report {"0.079886 ^ u1/X" "0.07988G ^ u1/X"}
} -result {OpenSTA report line 11 is not understood:    0.002798    0.014244    0.079886    0.07988G ^ u1/X (sg13g2_buf_8)}

test timing-report-3 {a delay one unit off the time passes as rounding, and two units off fails, naming its line} -body {
    list [damaged_report {"0.095348    0.239027" "0.095349    0.239027"}] \
        [damaged_report {"0.095348    0.239027" "0.095350    0.239027"}]
} -result {{no failure} {OpenSTA report line 15: time 0.239027 is not 0.143679 plus the delay 0.095350}}

test timing-report-4 {an unknown line fails} -body {
    damaged_report {"Path Type: max\n" "Path Type: max\nSome note\n"}
} -result {OpenSTA report line 5 is not understood: Some note}

test timing-report-5 {a stage without its output pin fails, naming the stage} -body {
    damaged_report {"   0.003749    0.062305    0.095348    0.239027 ^ u3/X (sg13g2_xor2_1)\n" ""}
} -result {OpenSTA report line 15: u4/C1 does not follow u3/A in the same instance, so a stage is missing}

test timing-report-6 {an input pin with the other edge from its net fails} -body {
    damaged_report {"0.000000    0.079886 ^ u2/A_N" "0.000000    0.079886 v u2/A_N"}
} -result {OpenSTA report line 12: u2/A_N has the other edge from the net before it}

test timing-report-7 {a report cut before its arrival time, or without its Endpoint, fails} -body {
    set text [tidemark::read_file $report_case]
    list [failure {tidemark::timing::path_report [lindex [regexp -inline {^.*out \(out\)\n} $text] 0]}] \
        [damaged_report {"Endpoint: out (output port)\n" ""}]
} -result {{OpenSTA report at line 1 has no data arrival time} {OpenSTA report at line 1 has no Endpoint}}

test timing-report-8 {the output sections need every marker, and nothing before the first} -body {
    set text [tidemark::read_file [file join $scratch fresh path.log]]
    list [failure {tidemark::timing::sections [string map {"tidemark path fall\n" ""} $text]}] \
        [failure {tidemark::timing::sections "Note\n$text"}] \
        [failure {tidemark::timing::sections [string map {"\ntidemark end" ""} $text]}] \
        [dict keys [tidemark::timing::sections $text]]
} -result {{OpenSTA output has no 'tidemark path fall' marker, so it stops early or is not from sta/path.tcl} {OpenSTA output line 1 comes before the first report: Note} {OpenSTA output has no 'tidemark end' marker, so it stops early or is not from sta/path.tcl} {{path rise} {path fall} dcalc sdf {readback rise} {readback fall} end}}

test timing-dcalc-1 {the captured report_dcalc of u5 gives three arc sets, the non-unate one with four arcs} -body {
    set sets [tidemark::timing::dcalc_report [tidemark::read_file $dcalc_case]]
    lmap set $sets {
        list [dict get $set sense] [lmap arc [dict get $set arcs] {
            list [dict get $arc from_edge] [dict get $arc to_edge] [dict get $arc delay]
        }]
    }
} -result {{non_unate {{fall fall 164.625} {rise fall 201.1} {rise rise 170.032} {fall rise 133.904}}} {negative_unate {{rise fall 201.1} {fall rise 133.904}}} {positive_unate {{rise rise 138.239} {fall fall 137.219}}}}

test timing-dcalc-2 {a damaged delay, an arc without its slew or an unknown line fails, naming the line} -body {
    set text [tidemark::read_file $dcalc_case]
    set noSlew [string map {"Slew = 0.029849\n" ""} $text]
    list [failure {tidemark::timing::dcalc_report [string map {"Delay = 0.164625" "Delay = 0.16462S"} $text]}] \
        [failure {tidemark::timing::dcalc_report $noSlew}] \
        [failure {tidemark::timing::dcalc_report [string map {"Arc type: combinational\n" "Arc type: combinational\nWhen: A0\n"} $text] 100}]
} -result {{OpenSTA report_dcalc line 15 is not understood: Delay = 0.16462S} {OpenSTA report_dcalc line 5: the arc has no Slew line} {OpenSTA report_dcalc line 104 is not understood: When: A0}}

cleanupTests
