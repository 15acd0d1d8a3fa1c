package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tidemark

set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file normalize [info script]]] support.tcl]
set scratch [scratch liberty]
file mkdir $scratch

# The kit file is large, so it is parsed once for the whole file.
set kit_file [tidemark::kit_file liberty typ_1p20V_25C]
set kit [tidemark::liberty::parse $kit_file]
set kit_header [tidemark::liberty::header $kit]

# HELPERS
proc when_list {arcs} {
    set result {}
    foreach arc $arcs {
        lappend result [dict get $arc when]
    }
    return $result
}

proc arc_list {arcs} {
    set result {}
    foreach arc $arcs {
        lappend result [list [dict get $arc pin] [dict get $arc related_pin] \
            [dict get $arc timing_type] [dict get $arc timing_sense] [dict get $arc when]]
    }
    return $result
}

proc grid {rows columns base} {
    set values {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [expr {$base + $row * 0.0123456789 + $column * 0.00987654321}]
        }
        lappend values $line
    }
    return $values
}

proc rounded {rows} {
    set result {}
    foreach row $rows {
        set line {}
        foreach value $row {
            lappend line [format %.6g $value]
        }
        lappend result $line
    }
    return $result
}

# Template named by each table of one cell, in file order
proc table_templates {tree cell} {
    set result {}
    foreach group [dict get $tree groups] {
        if {[dict get $group type] ne "cell" || [dict get $group arguments] ne $cell} continue
        foreach pin [dict get $group groups] {
            if {[dict get $pin type] ne "pin"} continue
            foreach timing [dict get $pin groups] {
                if {[dict get $timing type] ne "timing"} continue
                foreach table [dict get $timing groups] {
                    lappend result [dict get $table type] [dict get $table arguments]
                }
            }
        }
    }
    return $result
}

proc sample_library {} {
    global kit_header
    set header $kit_header
    dict set header nom_temperature 125
    dict set header operating_conditions name tidemark_typ_1p20V_125C
    dict set header operating_conditions temperature 125
    set slews [dict get $header templates TIMING_DELAY_7x7ds1 index_1]
    set loads [dict get $header templates TIMING_DELAY_7x7ds1 index_2]
    set four [dict create cell_rise [grid 7 7 0.011] rise_transition [grid 7 7 0.021] \
        cell_fall [grid 7 7 0.031] fall_transition [grid 7 7 0.041]]

    set nand2 [dict create area 7.2576 cell_leakage_power 52.123456789 \
        leakage {{when "!A&!B" value 40.2} {when "A&B" value 61.7654321}} \
        pins [dict create \
            A {direction input capacitance 0.0023 rise_capacitance 0.0024 fall_capacitance 0.0022} \
            B {direction input capacitance 0.0025 rise_capacitance 0.0026 fall_capacitance 0.0024} \
            Y [dict create direction output function "!(A&B)" max_capacitance 0.3 timing [list \
                [dict create related_pin A timing_type combinational timing_sense negative_unate \
                    when B sdf_cond "B == 1'b1" index_1 $slews index_2 $loads tables $four] \
                [dict create related_pin B timing_type combinational timing_sense negative_unate \
                    when {} sdf_cond {} index_1 {0.02 0.2} index_2 {0.001 0.01 0.1} \
                    tables [dict create cell_rise [grid 2 3 0.5] rise_transition [grid 2 3 0.6] \
                        cell_fall [grid 2 3 0.7] fall_transition [grid 2 3 0.8]]]]]]]

    set ebufn [dict create area 18.144 cell_leakage_power 236.415 leakage {} \
        pins [dict create \
            Z [dict create direction output function A three_state TE_B max_capacitance 0.6 \
                capacitance 0.00595145 rise_capacitance 0.0044993 fall_capacitance 0.00740361 \
                timing [list \
                [dict create related_pin A timing_type combinational timing_sense positive_unate \
                    index_1 $slews index_2 $loads tables $four] \
                [dict create related_pin TE_B timing_type three_state_disable timing_sense positive_unate \
                    index_1 $slews index_2 $loads \
                    tables [dict create cell_rise [grid 7 7 0.051] rise_transition [grid 7 7 0.051]]] \
                [dict create related_pin TE_B timing_type three_state_enable timing_sense negative_unate \
                    index_1 $slews index_2 $loads tables $four]]] \
            A {direction input capacitance 0.0026 rise_capacitance 0.0027 fall_capacitance 0.0025} \
            TE_B {direction input capacitance 0.0064 rise_capacitance 0.0066 fall_capacitance 0.0062}]]

    return [dict create name tidemark_typ_1p20V_125C comment {trial library} header $header \
        cells [dict create sg13g2_nand2_1 $nand2 sg13g2_ebufn_2 $ebufn]]
}

proc write_sample {library} {
    global scratch
    set path [file join $scratch sample.lib]
    tidemark::liberty::write $library $path
    return $path
}

# KIT FILE
test liberty-kit-2 {thresholds and derate of the kit header} -body {
    set result {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        lappend result [dict get $kit_header $name]
    }
    set result
} -result {50 50 50 50 20 20 80 80 1}

test liberty-kit-3 {units, nominal values and operating conditions} -body {
    list [dict get $kit_header name] [dict get $kit_header delay_model] \
        [dict get $kit_header time_unit] [dict get $kit_header voltage_unit] \
        [dict get $kit_header current_unit] [dict get $kit_header pulling_resistance_unit] \
        [dict get $kit_header leakage_power_unit] [dict get $kit_header capacitive_load_unit] \
        [dict get $kit_header nom_process] [dict get $kit_header nom_temperature] \
        [dict get $kit_header nom_voltage] [dict get $kit_header operating_conditions] \
        [dict get $kit_header default_operating_conditions] [dict get $kit_header default_max_transition]
} -result {sg13g2_stdcell_typ_1p20V_25C table_lookup 1ns 1V 1uA 1kohm 1pW {1 pf} 1 25 1.2 {name sg13g2_stdcell_typ_1p20V_25C process 1 temperature 25 voltage 1.2} sg13g2_stdcell_typ_1p20V_25C 2.5074}

test liberty-kit-4 {the 7x7 delay template} -body {
    dict get $kit_header templates TIMING_DELAY_7x7ds1
} -result {kind lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} index_2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}

test liberty-kit-5 {every template of the kit header} -body {
    set result {}
    dict for {name template} [dict get $kit_header templates] {
        lappend result $name [dict get $template kind] [llength [dict get $template variables]]
    }
    set result
} -result {CONSTRAINT_4x4 lu_table_template 2 POWER_7x7ds1 power_lut_template 2 TIMING_DELAY_7x7ds1 lu_table_template 2 mpw_CONSTRAINT_4x4 lu_table_template 1 passive_POWER_7x1ds1 power_lut_template 1}

test liberty-kit-6 {xor2_1 has six arcs, four with when} -body {
    set arcs [tidemark::liberty::arcs $kit sg13g2_xor2_1]
    list [llength $arcs] [when_list $arcs]
} -result {6 {!B {} B !A {} A}}

test liberty-kit-7 {xor2_1 senses and sdf conditions} -body {
    set result {}
    foreach arc [tidemark::liberty::arcs $kit sg13g2_xor2_1] {
        lappend result [dict get $arc timing_sense] [dict get $arc sdf_cond]
    }
    set result
} -result {positive_unate {(B == 1'b0)} non_unate {} negative_unate {(B == 1'b1)} positive_unate {(A == 1'b0)} non_unate {} negative_unate {(A == 1'b1)}}

test liberty-kit-8 {nand3b_1 arcs} -body {
    arc_list [tidemark::liberty::arcs $kit sg13g2_nand3b_1]
} -result {{Y A_N combinational positive_unate {}} {Y B combinational negative_unate {}} {Y C combinational negative_unate {}}}

test liberty-kit-9 {ebufn_2 three-state arcs keep their types} -body {
    arc_list [tidemark::liberty::arcs $kit sg13g2_ebufn_2]
} -result {{Z A combinational positive_unate {}} {Z TE_B three_state_disable positive_unate {}} {Z TE_B three_state_enable negative_unate {}}}

test liberty-kit-10 {input pin timing of a flip-flop is not an arc} -body {
    arc_list [tidemark::liberty::arcs $kit sg13g2_dfrbp_1]
} -result {{Q CLK rising_edge non_unate {}} {Q RESET_B clear positive_unate {}} {Q_N CLK rising_edge non_unate {}} {Q_N RESET_B preset negative_unate {}}}

test liberty-kit-11 {ebufn_2 tables take their own load index} -body {
    set tables [tidemark::liberty::tables $kit sg13g2_ebufn_2]
    set first [lindex $tables 0]
    set fall [lindex $tables 2]
    list [llength $tables] [dict get $first table] [lindex [dict get $first index_2] 0] \
        [dict get $fall table] [lindex [dict get $fall index_2] 0] \
        [llength [dict get $first values]] [lindex [dict get $first values] 0 0] [lindex [dict get $first values] 6 6]
} -result {12 cell_rise 0.0054993 cell_fall 0.00840361 7 0.063101 2.11741}

test liberty-kit-12 {pin attributes of ebufn_2} -body {
    set pins [tidemark::liberty::pin_attributes $kit sg13g2_ebufn_2]
    list [dict keys $pins] [dict get $pins Z three_state] [dict get $pins Z rise_capacitance] \
        [dict get $pins Z fall_capacitance] [dict get $pins Z max_capacitance] \
        [dict get $pins TE_B direction] [dict get $pins TE_B capacitance]
} -result {{Z A TE_B} TE_B 0.0044993 0.00740361 0.6 input 0.00638076}

test liberty-kit-13 {cell names, area and leakage} -body {
    set names [tidemark::liberty::cell_names $kit]
    list [llength $names] [expr {"sg13g2_a221oi_1" in $names}] \
        [dict get [tidemark::liberty::cell_attributes $kit sg13g2_ebufn_2] area] \
        [lindex [tidemark::liberty::leakage $kit sg13g2_ebufn_2] 0]
} -result {84 1 18.144 {when A&TE_B value 186.811}}

test liberty-kit-14 {an unknown cell fails} -body {
    tidemark::liberty::arcs $kit sg13g2_nocell_1
} -returnCodes error -match glob -result {liberty */sg13g2_stdcell_typ_1p20V_25C.lib: cell sg13g2_nocell_1 is missing}

# GRAMMAR
test liberty-syntax-1 {comments, continuations and several statements on a line} -body {
    set tree [tidemark::liberty::parse [file join $cases liberty_syntax.lib]]
    list [dict get $tree attributes] [dict get $tree complex] \
        [dict get [tidemark::liberty::templates $tree] delay_3x2 index_2]
} -result {{delay_model table_lookup time_unit 1ns nom_voltage 1.2} {{capacitive_load_unit {1 pf}}} {0.001 0.1}}

test liberty-syntax-2 {a pin group naming two pins, and arcs of output pins only} -body {
    set tree [tidemark::liberty::parse [file join $cases liberty_syntax.lib]]
    list [tidemark::liberty::pin_attributes $tree sg13g2_and2_1] [tidemark::liberty::arcs $tree sg13g2_and2_1]
} -result {{A {direction input capacitance 0.002} B {direction input capacitance 0.002} X {direction output function (A&B)}} {{pin X related_pin A timing_type combinational timing_sense positive_unate when B sdf_cond {B == 1'b1}}}}

test liberty-syntax-3 {a table without index takes its template, one with its own index keeps it} -body {
    set tree [tidemark::liberty::parse [file join $cases liberty_syntax.lib]]
    set result {}
    foreach table [tidemark::liberty::tables $tree sg13g2_and2_1] {
        lappend result [dict get $table table] [dict get $table index_1] [dict get $table index_2] [dict get $table values]
    }
    set result
} -result {cell_rise {0.01 0.1 1} {0.001 0.1} {{1 2} {3 4} {5 6}} cell_fall {0.01 0.1 1} {0.002 0.2} {{1.5 2.5} {3.5 4.5} {5.5 6.5}}}

test liberty-syntax-4 {a continued string is joined} -body {
    set tree [tidemark::liberty::parse [file join $cases liberty_syntax.lib]]
    set cell [lindex [dict get $tree groups] 1]
    dict get [lindex [dict get $cell groups] end] attributes table
} -result {L L : - : L ,               H H : - : H}

test liberty-garbled-1 {a missing semicolon names the file and line} -body {
    tidemark::liberty::parse [file join $cases liberty_garbled.lib]
} -returnCodes error -errorCode TIDEMARK -match glob -result {liberty */liberty_garbled.lib line 5: ';' missing after attribute area}

test liberty-garbled-2 {a group left open} -body {
    tidemark::liberty::parse [file join $cases liberty_unclosed.lib]
} -returnCodes error -match glob -result {liberty */liberty_unclosed.lib line 8: file ends inside group library (unclosed) opened at line 1}

test liberty-garbled-3 {one closing brace too many} -body {
    tidemark::liberty::parse [file join $cases liberty_extra_brace.lib]
} -returnCodes error -match glob -result {liberty */liberty_extra_brace.lib line 7: '\}' closes no group}

test liberty-garbled-4 {an unterminated string} -body {
    tidemark::liberty::parse [file join $cases liberty_open_string.lib]
} -returnCodes error -match glob -result {liberty */liberty_open_string.lib line 6: string is not closed on its line}

test liberty-garbled-5 {an unterminated comment} -body {
    tidemark::liberty::parse [file join $cases liberty_open_comment.lib]
} -returnCodes error -match glob -result {liberty */liberty_open_comment.lib line 3: comment is not closed}

test liberty-garbled-6 {a complex attribute without its semicolon} -body {
    tidemark::liberty::parse [file join $cases liberty_garbled_complex.lib]
} -returnCodes error -match glob -result {liberty */liberty_garbled_complex.lib line 3: ';' missing after capacitive_load_unit (1, pf)}

test liberty-garbled-7 {a table value that is not a number names the table line} -body {
    tidemark::liberty::tables [tidemark::liberty::parse [file join $cases liberty_bad_number.lib]] sg13g2_inv_1
} -returnCodes error -match glob -result {liberty */liberty_bad_number.lib line 8: '0.2x' in cell_rise is not a number}

test liberty-garbled-8 {a missing file} -body {
    tidemark::liberty::parse [file join $cases liberty_nofile.lib]
} -returnCodes error -match glob -result {liberty file */liberty_nofile.lib is missing}

test liberty-header-1 {a missing threshold is named} -body {
    tidemark::liberty::header [tidemark::liberty::parse [file join $cases liberty_no_threshold.lib]]
} -returnCodes error -match glob -result {liberty */liberty_no_threshold.lib: attribute slew_upper_threshold_pct_fall is missing from library no_threshold}

test liberty-header-2 {a missing unit is named} -body {
    tidemark::liberty::header [tidemark::liberty::parse [file join $cases liberty_no_unit.lib]]
} -returnCodes error -match glob -result {liberty */liberty_no_unit.lib: attribute time_unit is missing from library no_unit}

test liberty-header-3 {the default operating condition is taken, not the first or last} -body {
    dict get [tidemark::liberty::header [tidemark::liberty::parse [file join $cases liberty_conditions.lib]]] operating_conditions
} -result {name hot process 1 temperature 125 voltage 1.08}

test liberty-header-4 {a default operating condition that names no group fails} -body {
    tidemark::liberty::header [tidemark::liberty::parse [file join $cases liberty_unknown_conditions.lib]]
} -returnCodes error -match glob -result {liberty */liberty_unknown_conditions.lib: default_operating_conditions names warm, which is not an operating_conditions group}

# THRESHOLD CHECKS
set threshold_tree [tidemark::liberty::parse [file join $cases liberty_thresholds.lib]]

# Header of the threshold case with some attributes replaced, or the error
# with the file's folder dropped
proc threshold_header {settings} {
    global threshold_tree
    set tree $threshold_tree
    foreach {name value} $settings {
        dict set tree attributes $name $value
    }
    try {
        tidemark::liberty::header $tree
    } trap TIDEMARK {message} {
        return [string map [list [file dirname [dict get $tree file]]/ {}] $message]
    }
    return ok
}

test liberty-header-5 {a kit threshold of 150 fails on reading the header} -body {
    tidemark::liberty::header [tidemark::liberty::parse [file join $cases liberty_threshold_150.lib]]
} -returnCodes error -errorCode TIDEMARK -match glob -result {liberty */liberty_threshold_150.lib: attribute output_threshold_pct_rise is 150, but must lie strictly between 0 and 100}

test liberty-header-6 {the threshold case reads as written} -body {
    set header [tidemark::liberty::header $threshold_tree]
    set result {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        lappend result [dict get $header $name]
    }
    set result
} -result {50 45 55 50 10 30 90 70 1}

test liberty-header-7 {every threshold at 0 and at 100 fails} -body {
    set result {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        foreach value {0 100} {
            lappend result [threshold_header [list $name $value]]
        }
    }
    join $result \n
} -result {liberty liberty_thresholds.lib: attribute input_threshold_pct_rise is 0, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute input_threshold_pct_rise is 100, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute input_threshold_pct_fall is 0, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute input_threshold_pct_fall is 100, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute output_threshold_pct_rise is 0, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute output_threshold_pct_rise is 100, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute output_threshold_pct_fall is 0, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute output_threshold_pct_fall is 100, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute slew_lower_threshold_pct_rise is 0, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute slew_lower_threshold_pct_rise is 100, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute slew_lower_threshold_pct_fall is 0, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute slew_lower_threshold_pct_fall is 100, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute slew_upper_threshold_pct_rise is 0, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute slew_upper_threshold_pct_rise is 100, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute slew_upper_threshold_pct_fall is 0, but must lie strictly between 0 and 100
liberty liberty_thresholds.lib: attribute slew_upper_threshold_pct_fall is 100, but must lie strictly between 0 and 100}

# A lower slew threshold near 100 needs its upper one above it, and an upper
# one near 0 its lower one below it.
test liberty-header-8 {every threshold at 0.1 and at 99.9 is taken} -body {
    set result {}
    foreach edge {rise fall} {
        foreach kind {input output} {
            foreach value {0.1 99.9} {
                lappend result [threshold_header [list ${kind}_threshold_pct_$edge $value]]
            }
        }
        lappend result [threshold_header [list slew_lower_threshold_pct_$edge 0.1]] \
            [threshold_header [list slew_lower_threshold_pct_$edge 99.9 slew_upper_threshold_pct_$edge 99.95]] \
            [threshold_header [list slew_lower_threshold_pct_$edge 0.05 slew_upper_threshold_pct_$edge 0.1]] \
            [threshold_header [list slew_upper_threshold_pct_$edge 99.9]]
    }
    lsort -unique $result
} -result ok

test liberty-header-9 {a lower slew threshold equal to the upper one of its edge fails} -body {
    list [threshold_header {slew_lower_threshold_pct_rise 90}] [threshold_header {slew_upper_threshold_pct_rise 10}] \
        [threshold_header {slew_lower_threshold_pct_fall 70}] [threshold_header {slew_upper_threshold_pct_fall 30}]
} -result {{liberty liberty_thresholds.lib: slew_lower_threshold_pct_rise is 90, but must be below slew_upper_threshold_pct_rise (90)} {liberty liberty_thresholds.lib: slew_lower_threshold_pct_rise is 10, but must be below slew_upper_threshold_pct_rise (10)} {liberty liberty_thresholds.lib: slew_lower_threshold_pct_fall is 70, but must be below slew_upper_threshold_pct_fall (70)} {liberty liberty_thresholds.lib: slew_lower_threshold_pct_fall is 30, but must be below slew_upper_threshold_pct_fall (30)}}

# The rise pair is 10 to 90 and the fall pair 30 to 70, so a lower threshold
# checked against the other edge would fail here.
test liberty-header-10 {a lower slew threshold just below the upper one of its edge is taken} -body {
    list [threshold_header {slew_lower_threshold_pct_rise 89.9}] [threshold_header {slew_upper_threshold_pct_rise 10.1}] \
        [threshold_header {slew_lower_threshold_pct_fall 69.9}] [threshold_header {slew_upper_threshold_pct_fall 30.1}]
} -result {ok ok ok ok}

test liberty-header-11 {a derate of 0 or just above 1 fails} -body {
    list [threshold_header {slew_derate_from_library 0}] [threshold_header {slew_derate_from_library 1.001}]
} -result {{liberty liberty_thresholds.lib: attribute slew_derate_from_library is 0, but must be above 0 and at most 1} {liberty liberty_thresholds.lib: attribute slew_derate_from_library is 1.001, but must be above 0 and at most 1}}

test liberty-header-12 {a derate just above 0 and one of exactly 1 are taken} -body {
    list [threshold_header {slew_derate_from_library 0.001}] [threshold_header {slew_derate_from_library 1}]
} -result {ok ok}

test liberty-header-13 {a threshold that is no number or NaN fails} -body {
    list [threshold_header {output_threshold_pct_fall 50%}] [threshold_header {input_threshold_pct_rise NaN}] \
        [threshold_header {slew_derate_from_library NaN}]
} -result {{liberty liberty_thresholds.lib: attribute output_threshold_pct_fall is '50%', not a number} {liberty liberty_thresholds.lib: attribute input_threshold_pct_rise is NaN, but must lie strictly between 0 and 100} {liberty liberty_thresholds.lib: attribute slew_derate_from_library is NaN, but must be above 0 and at most 1}}

# LEF
test liberty-lef-1 {size and area of inv_1} -body {
    lassign [tidemark::liberty::lef_size [tidemark::kit_file lef] sg13g2_inv_1] width height
    list $width $height [format %.6g [expr {$width * $height}]]
} -result {1.44 3.78 5.4432}

test liberty-lef-2 {an unknown macro fails} -body {
    tidemark::liberty::lef_size [tidemark::kit_file lef] sg13g2_nocell_1
} -returnCodes error -match glob -result {lef */sg13g2_stdcell.lef: macro sg13g2_nocell_1 is missing}

test liberty-lef-3 {a missing LEF file fails} -body {
    tidemark::liberty::lef_size [file join $cases liberty_nofile.lef] sg13g2_inv_1
} -returnCodes error -match glob -result {lef file */liberty_nofile.lef is missing}

# WRITER
test liberty-write-1 {the header reads back with the new conditions} -body {
    set header [tidemark::liberty::header [tidemark::liberty::parse [write_sample [sample_library]]]]
    set same 1
    foreach name {delay_model time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit
            capacitive_load_unit input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
            nom_process nom_voltage default_max_transition} {
        if {[dict get $header $name] ne [dict get $kit_header $name]} {
            set same "$name differs"
        }
    }
    list $same [dict get $header name] [dict get $header nom_temperature] \
        [dict get $header operating_conditions] [dict get $header default_operating_conditions]
} -result {1 tidemark_typ_1p20V_125C 125 {name tidemark_typ_1p20V_125C process 1 temperature 125 voltage 1.2} tidemark_typ_1p20V_125C}

test liberty-write-2 {kit templates are kept and one is added for the own index} -body {
    set header [tidemark::liberty::header [tidemark::liberty::parse [write_sample [sample_library]]]]
    list [dict keys [dict get $header templates]] [dict get $header templates delay_template_2x3_1]
} -result {{CONSTRAINT_4x4 POWER_7x7ds1 TIMING_DELAY_7x7ds1 mpw_CONSTRAINT_4x4 passive_POWER_7x1ds1 delay_template_2x3_1} {kind lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {0.02 0.2} index_2 {0.001 0.01 0.1}}}

test liberty-write-3 {arcs read back} -body {
    set tree [tidemark::liberty::parse [write_sample [sample_library]]]
    list [tidemark::liberty::cell_names $tree] \
        [tidemark::liberty::arcs $tree sg13g2_nand2_1] [arc_list [tidemark::liberty::arcs $tree sg13g2_ebufn_2]]
} -result {{sg13g2_nand2_1 sg13g2_ebufn_2} {{pin Y related_pin A timing_type combinational timing_sense negative_unate when B sdf_cond {B == 1'b1}} {pin Y related_pin B timing_type combinational timing_sense negative_unate when {} sdf_cond {}}} {{Z A combinational positive_unate {}} {Z TE_B three_state_disable positive_unate {}} {Z TE_B three_state_enable negative_unate {}}}}

test liberty-write-4 {every table reads back to six digits with its index} -body {
    set library [sample_library]
    set tree [tidemark::liberty::parse [write_sample $library]]
    set bad {}
    set count 0
    foreach cell {sg13g2_nand2_1 sg13g2_ebufn_2} {
        set written {}
        dict for {pin attributes} [dict get $library cells $cell pins] {
            if {![dict exists $attributes timing]} continue
            foreach timing [dict get $attributes timing] {
                dict for {table values} [dict get $timing tables] {
                    lappend written [list $pin [dict get $timing related_pin] [dict get $timing timing_type] $table] \
                        [list [dict get $timing index_1] [dict get $timing index_2] [rounded $values]]
                }
            }
        }
        foreach table [tidemark::liberty::tables $tree $cell] {
            incr count
            set key [list [dict get $table pin] [dict get $table related_pin] [dict get $table timing_type] [dict get $table table]]
            set read [list [dict get $table index_1] [dict get $table index_2] [dict get $table values]]
            if {![dict exists $written $key] || [dict get $written $key] ne $read} {
                lappend bad $key
            }
        }
    }
    list $count $bad
} -result {18 {}}

test liberty-write-5 {tables name the template with their index, the disable arc included} -body {
    set tree [tidemark::liberty::parse [write_sample [sample_library]]]
    list [table_templates $tree sg13g2_nand2_1] [lrange [table_templates $tree sg13g2_ebufn_2] 8 11]
} -result {{cell_rise TIMING_DELAY_7x7ds1 rise_transition TIMING_DELAY_7x7ds1 cell_fall TIMING_DELAY_7x7ds1 fall_transition TIMING_DELAY_7x7ds1 cell_rise delay_template_2x3_1 rise_transition delay_template_2x3_1 cell_fall delay_template_2x3_1 fall_transition delay_template_2x3_1} {cell_rise TIMING_DELAY_7x7ds1 rise_transition TIMING_DELAY_7x7ds1}}

test liberty-write-6 {a three-state pin and its disable arc with rise tables only} -body {
    set tree [tidemark::liberty::parse [write_sample [sample_library]]]
    set tables {}
    foreach table [tidemark::liberty::tables $tree sg13g2_ebufn_2] {
        if {[dict get $table timing_type] eq "three_state_disable"} {
            lappend tables [dict get $table table]
        }
    }
    list [dict get [tidemark::liberty::pin_attributes $tree sg13g2_ebufn_2] Z] $tables
} -result {{direction output function A three_state TE_B max_capacitance 0.6 capacitance 0.00595145 rise_capacitance 0.0044993 fall_capacitance 0.00740361} {cell_rise rise_transition}}

test liberty-write-7 {area, leakage and input pins read back to six digits} -body {
    set tree [tidemark::liberty::parse [write_sample [sample_library]]]
    list [tidemark::liberty::cell_attributes $tree sg13g2_nand2_1] \
        [tidemark::liberty::leakage $tree sg13g2_nand2_1] \
        [dict get [tidemark::liberty::pin_attributes $tree sg13g2_nand2_1] A]
} -result {{area 7.2576 cell_leakage_power 52.1235} {{when !A&!B value 40.2} {when A&B value 61.7654}} {direction input capacitance 0.0023 rise_capacitance 0.0024 fall_capacitance 0.0022}}

test liberty-write-8 {OpenSTA reads the written library without a warning} -body {
    set path [write_sample [sample_library]]
    set script [file join $scratch read.tcl]
    tidemark::write_file $script "read_liberty $path\nputs \"cells \[llength \[get_lib_cells tidemark_typ_1p20V_125C/*\]\]\"\nexit\n"
    set output [exec sta -no_init -exit $script 2>@1]
    list [regexp -nocase {warning|error} $output] [regexp -inline {cells \d+} $output]
} -result {0 {{cells 2}}}

test liberty-write-9 {Yosys reads the written library without a warning} -body {
    set path [write_sample [sample_library]]
    exec yosys -q -p "read_liberty -lib $path" 2>@1
} -result {}

test liberty-write-10 {an index equal to a template to six digits names that template} -body {
    set library [sample_library]
    set loads [dict get $library header templates TIMING_DELAY_7x7ds1 index_2]
    lset loads end [expr {[lindex $loads end] + 1e-9}]
    dict set library cells sg13g2_nand2_1 pins Y timing \
        [lreplace [dict get $library cells sg13g2_nand2_1 pins Y timing] 0 0 \
            [dict merge [lindex [dict get $library cells sg13g2_nand2_1 pins Y timing] 0] [list index_2 $loads]]]
    lrange [table_templates [tidemark::liberty::parse [write_sample $library]] sg13g2_nand2_1] 0 1
} -result {cell_rise TIMING_DELAY_7x7ds1}

test liberty-write-11 {an index that differs in the sixth digit gets a template of its own} -body {
    set library [sample_library]
    set loads [dict get $library header templates TIMING_DELAY_7x7ds1 index_2]
    lset loads end 0.300001
    dict set library cells sg13g2_nand2_1 pins Y timing \
        [lreplace [dict get $library cells sg13g2_nand2_1 pins Y timing] 0 0 \
            [dict merge [lindex [dict get $library cells sg13g2_nand2_1 pins Y timing] 0] [list index_2 $loads]]]
    lrange [table_templates [tidemark::liberty::parse [write_sample $library]] sg13g2_nand2_1] 0 1
} -result {cell_rise delay_template_7x7_1}

test liberty-write-12 {a new template skips a name the header already holds} -body {
    set library [sample_library]
    dict set library header templates delay_template_2x3_1 \
        {kind lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {1 2} index_2 {1 2 3}}
    lrange [table_templates [tidemark::liberty::parse [write_sample $library]] sg13g2_nand2_1] 8 9
} -result {cell_rise delay_template_2x3_2}

test liberty-write-13 {numbers are written with six significant digits} -body {
    set text [tidemark::read_file [write_sample [sample_library]]]
    list [regexp {cell_leakage_power : 52.1235;} $text] [regexp {"0.011, 0.0208765, 0.0307531,} $text]
} -result {1 1}

test liberty-write-14 {one row more than index_1 fails} -body {
    set library [sample_library]
    set timing [lindex [dict get $library cells sg13g2_nand2_1 pins Y timing] 1]
    dict set timing tables cell_fall [grid 3 3 0.7]
    dict set library cells sg13g2_nand2_1 pins Y timing [list $timing]
    write_sample $library
} -returnCodes error -result {liberty writer: cell sg13g2_nand2_1 pin Y timing B cell_fall has 3 rows for 2 index_1 values}

test liberty-write-15 {a row one value short fails} -body {
    set library [sample_library]
    set timing [lindex [dict get $library cells sg13g2_nand2_1 pins Y timing] 1]
    dict set timing tables cell_fall [grid 2 2 0.7]
    dict set library cells sg13g2_nand2_1 pins Y timing [list $timing]
    write_sample $library
} -returnCodes error -result {liberty writer: cell sg13g2_nand2_1 pin Y timing B cell_fall row 1 has 2 values for 3 index_2 values}

test liberty-write-16 {a missing header attribute is named} -body {
    set library [sample_library]
    dict unset library header slew_derate_from_library
    write_sample $library
} -returnCodes error -result {liberty writer: slew_derate_from_library is missing from header}

test liberty-write-17 {a value that is not a number fails} -body {
    set library [sample_library]
    dict set library cells sg13g2_nand2_1 pins A capacitance 0.0023pf
    write_sample $library
} -returnCodes error -result {liberty writer: cell sg13g2_nand2_1 pin A capacitance '0.0023pf' is not a number}

test liberty-write-18 {an unknown table name fails} -body {
    set library [sample_library]
    set timing [lindex [dict get $library cells sg13g2_nand2_1 pins Y timing] 1]
    dict set timing tables rise_power [grid 2 3 0.7]
    dict set library cells sg13g2_nand2_1 pins Y timing [list $timing]
    write_sample $library
} -returnCodes error -result {liberty writer: cell sg13g2_nand2_1 pin Y timing B has unknown table rise_power}

test liberty-write-19 {fall tables may carry a load index of their own} -body {
    set library [sample_library]
    set loads {0.0084 0.0542 0.0854 0.137 0.2234 0.3674 0.6074}
    set timing [lindex [dict get $library cells sg13g2_ebufn_2 pins Z timing] 0]
    dict set timing table_indices cell_fall index_2 $loads
    dict set timing table_indices fall_transition index_2 $loads
    dict set library cells sg13g2_ebufn_2 pins Z timing \
        [lreplace [dict get $library cells sg13g2_ebufn_2 pins Z timing] 0 0 $timing]
    set tree [tidemark::liberty::parse [write_sample $library]]
    set result {}
    foreach table [lrange [tidemark::liberty::tables $tree sg13g2_ebufn_2] 0 3] {
        lappend result [dict get $table table] [lindex [dict get $table index_2] 0]
    }
    list $result [lrange [table_templates $tree sg13g2_ebufn_2] 0 7]
} -result {{cell_rise 0.001 rise_transition 0.001 cell_fall 0.0084 fall_transition 0.0084} {cell_rise TIMING_DELAY_7x7ds1 rise_transition TIMING_DELAY_7x7ds1 cell_fall delay_template_7x7_1 fall_transition delay_template_7x7_1}}

# SECOND READER
# OpenSTA reads one nand2_1 arc on a 2 x 3 grid whose every value differs.
# The slew and load axes overlap, so the same points can also be looked up
# in the transposed table. A point whose slew equals its load reads the same
# in both, so the off-grid point keeps them apart.
set sta_slews {0.02 0.3}
set sta_loads {0.01 0.05 0.2}
set sta_tables {
    cell_rise       {{0.0312 0.0471 0.1093} {0.0685 0.0917 0.1642}}
    rise_transition {{0.0226 0.0538 0.1847} {0.0751 0.1019 0.2263}}
    cell_fall       {{0.0274 0.0395 0.0868} {0.0593 0.0779 0.1327}}
    fall_transition {{0.0189 0.0416 0.1435} {0.0648 0.0836 0.1791}}
}
set sta_points {{0.02 0.05} {0.1 0.15}}
set sta_tolerance 2e-6   ;# ns, six decimals of a single-precision table

proc transposed {rows} {
    set result {}
    foreach column [lindex $rows 0] {
        lappend result {}
    }
    foreach row $rows {
        set number 0
        foreach value $row {
            lset result $number end+1 $value
            incr number
        }
    }
    return $result
}

proc sta_library {index_1 index_2 tables} {
    global kit_header
    set timing [dict create related_pin A timing_type combinational timing_sense negative_unate \
        index_1 $index_1 index_2 $index_2 tables $tables]
    set nand2 [dict create area 7.2576 pins [dict create \
        A {direction input capacitance 0.0023} B {direction input capacitance 0.0025} \
        Y [dict create direction output function "!(A&B)" timing [list $timing]]]]
    return [dict create name tidemark_sta_trial header $kit_header cells [dict create sg13g2_nand2_1 $nand2]]
}

# Table values that report_dcalc gives for A to Y at each point, by table.
# set_input_transition and set_load take command units, so these are set to
# the library's own and each point is scaled by the unit's factor.
proc sta_query {library points} {
    global scratch cases
    set path [file join $scratch sta_nand2.lib]
    tidemark::liberty::write $library $path
    set header [dict get $library header]
    if {![regexp {^([0-9.]+)([a-z]+)$} [dict get $header time_unit] -> time_scale time_unit]} {
        error "time_unit [dict get $header time_unit] is not a scale and a unit"
    }
    lassign [dict get $header capacitive_load_unit] load_scale load_unit

    set lines [list "read_liberty $path" "read_verilog [file join $cases liberty_sta_nand2.v]" \
        "link_design liberty_sta_nand2" "set_cmd_units -time $time_unit -capacitance $load_unit"]
    set number 0
    foreach point $points {
        lassign $point slew load
        lappend lines "set_input_transition [expr {$slew * $time_scale}] \[get_ports a\]" \
            "set_load [expr {$load * $load_scale}] \[get_ports y\]" \
            "puts \"point [incr number]\"" "report_dcalc -from gate/A -to gate/Y -digits 6"
    }
    set script [file join $scratch sta_nand2.tcl]
    tidemark::write_file $script "[join $lines \n]\nexit\n"
    set output [exec sta -no_init -exit $script 2>@1]
    if {[regexp -nocase -line {^.*(warning|error).*$} $output line]} {
        error "sta: $line"
    }

    # A falling output reads cell_fall and fall_transition
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^point (\d+)$} $line -> point]} continue
        if {[regexp {^A [v^] -> Y ([v^])$} $line -> edge]} {
            set edge [expr {$edge eq "v" ? "fall" : "rise"}]
        } elseif {[regexp {^Delay = (\S+)$} $line -> value]} {
            dict set values $point cell_$edge $value
        } elseif {[regexp {^Slew = (\S+)$} $line -> value]} {
            dict set values $point ${edge}_transition $value
        }
    }
    return $values
}

test liberty-sta-1 {OpenSTA gives the table value at a grid point} -body {
    set values [sta_query [sta_library $sta_slews $sta_loads $sta_tables] $sta_points]
    set result [list [llength [lsort -unique [join [join [dict values $sta_tables]]]]] \
        [dict get $kit_header time_unit] [dict get $kit_header capacitive_load_unit]]
    dict for {table rows} $sta_tables {
        lappend result $table [format %.6g [dict get $values 1 $table]] [lindex $rows 0 1]
    }
    set result
} -result {24 1ns {1 pf} cell_rise 0.0471 0.0471 rise_transition 0.0538 0.0538 cell_fall 0.0395 0.0395 fall_transition 0.0416 0.0416}

test liberty-sta-2 {OpenSTA interpolates off the grid in both axes as bilinear does} -body {
    set values [sta_query [sta_library $sta_slews $sta_loads $sta_tables] $sta_points]
    lassign [lindex $sta_points 1] slew load
    set result {}
    dict for {table rows} $sta_tables {
        set expected [tidemark::tables::bilinear $sta_slews $sta_loads $rows $slew $load]
        lappend result $table [format %.5f $expected] \
            [expr {abs([dict get $values 2 $table] - $expected) <= $sta_tolerance}]
    }
    set result
} -result {cell_rise 0.10327 1 rise_transition 0.15357 1 cell_fall 0.08343 1 fall_transition 0.12031 1}

# The transposed table swaps rows and columns, each keeping its own index, so
# OpenSTA looks the slew up among the loads. Every queried value must move by
# far more than the tolerance, and OpenSTA must give the transposed lookup.
test liberty-sta-3 {a transposed table moves every queried value} -body {
    set flipped {}
    dict for {table rows} $sta_tables {
        dict set flipped $table [transposed $rows]
    }
    set values [sta_query [sta_library $sta_loads $sta_slews $flipped] $sta_points]
    set result {}
    set number 0
    foreach point $sta_points {
        incr number
        lassign $point slew load
        dict for {table rows} $sta_tables {
            set right [tidemark::tables::bilinear $sta_slews $sta_loads $rows $slew $load]
            set wrong [tidemark::tables::bilinear $sta_loads $sta_slews [dict get $flipped $table] $slew $load]
            set read [dict get $values $number $table]
            lappend result [expr {abs($wrong - $right) > 100 * $sta_tolerance && abs($read - $wrong) <= $sta_tolerance}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

file delete -force $scratch
cleanupTests
