package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tidemark
source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [scratch util]

# The corner table of a case, read as config/corners.tcl through
# TIDEMARK_CONFIG
proc with_corners {case script} {
    global cases scratch
    set dir [file join $scratch $case]
    file mkdir $dir
    file copy -force [file join $cases inputs_corners_$case.tcl] [file join $dir corners.tcl]
    set saved [array get ::env TIDEMARK_CONFIG]
    set ::env(TIDEMARK_CONFIG) $dir
    try {
        uplevel 1 $script
    } finally {
        unset ::env(TIDEMARK_CONFIG)
        array set ::env $saved
    }
}

test util-kit-1 {a wrong kit name fails} -body {
    tidemark::check_kit nokit
} -returnCodes error -match glob -result {kit 'nokit' is not supported*}

test util-kit-2 {the kit name ihp-sg13g2 is taken} -body {
    tidemark::check_kit ihp-sg13g2
} -result ihp-sg13g2

test util-corner-1 {an unknown corner fails} -body {
    tidemark::corner nocorner
} -returnCodes error -result {unknown corner 'nocorner'}

test util-corner-2 {seven corners with their voltages} -body {
    set corners [dict get [tidemark::config corners] corners]
    list [dict size $corners] [dict get $corners slow_1p08V_125C vdd] [dict get $corners typ_1p20V_125C temp]
} -result {7 1.08 125}

test util-corner-3 {the unknown corner is named} -body {
    tidemark::corner typ_1p2V_25C
} -returnCodes error -errorCode TIDEMARK -result {unknown corner 'typ_1p2V_25C'}

# CORNER TABLE CHECKS
test util-corners-1 {the committed table passes, with all eight cells at both typical corners in CI} -body {
    set table [tidemark::corner_table]
    set sample [dict get $table ci_sample tide-mark]
    list [dict size [dict get $table corners]] [dict get $table default_corner] [llength [dict get $table cells]] \
        [expr {[lsort [dict get $sample cells]] eq [lsort [dict get $table cells]]}] [dict get $sample corners]
} -result {7 typ_1p20V_25C 8 1 {typ_1p20V_25C typ_1p20V_125C}}

test util-corners-2 {just inside every limit passes} -body {
    with_corners edge {
        list [tidemark::corner edge_0p001V_m273C] [dict get [tidemark::corner_table] default_corner]
    }
} -result {{section mos_ss vdd 0.001 temp -273 process ss kit a.lib unlike_kit {not in the kit; 1 mV} name edge_0p001V_m273C variant fresh} edge_0p001V_m273C}

set number 3
foreach {case message} {
    no_cells    {cells is empty}
    cell_name   {cells: cell name '' is not a plain name}
    vdd_unit    {corner slow_1p08V_125C: vdd '1.08V' is not a positive number of volts}
    vdd_zero    {corner slow_1p08V_125C: vdd '0' is not a positive number of volts}
    temp        {corner slow_1p08V_125C: temp '125C' is not a number of degrees Celsius}
    temp_octal  {corner slow_1p08V_125C: temp '0125' is not a number of degrees Celsius}
    section     {corner slow_1p08V_125C: section 'mos ss' is not a plain word}
    process     {corner slow_1p08V_125C: process '' is not a plain word}
    kit         {corner slow_1p08V_125C: kit '../sg13g2_stdcell_slow_1p08V_125C.lib' is not a .lib file name}
    kit_suffix  {corner slow_1p08V_125C: kit 'sg13g2_stdcell_slow_1p08V_125C.db' is not a .lib file name}
    unknown_key {corner slow_1p08V_125C: unknown key 'volts' (value '1.08'); the keys are section, vdd, temp, process, kit, unlike_kit}
    missing_key {corner slow_1p08V_125C: key temp is missing}
    twice       {corner slow_1p08V_125C: key vdd is given twice}
    pairs       {corner slow_1p08V_125C: settings 'section mos_ss vdd 1.08 temp 125 process ss kit sg13g2_stdcell_slow_1p08V_125C.lib unlike_kit' are not key and value pairs}
    default     {default_corner 'typ_1p2V_25C' is not a corner of the table}
    ci_cells    {ci_sample: tide-mark: 'sg13g2_buf_8' is not in cells}
    ci_corners  {ci_sample: tide-mark: 'fast' is not in corners}
    ci_twice    {ci_sample: library typ_1p20V_25C is in both tide-mark and tide-mark-extremes}
    ci_settings {ci_sample: tide-mark: settings 'corners typ_1p20V_25C' are not 'corners {...} cells {...}' with 'ages {...}' for aged libraries}
    ci_aged_corner {ci_sample: tide-mark-aged: corner slow_1p08V_125C is aged but not built fresh by any entry}
    ci_aged_cell {ci_sample: tide-mark-aged: sg13g2_nand2_1 is aged at typ_1p20V_25C but not built fresh there}
    ci_aged_age {ci_sample: tide-mark-aged: age '1e1' is not a plain decimal number of years (such as 10 or 0.5)}
    ci_aged_twice {ci_sample: library typ_1p20V_25C_10y is in both tide-mark-aged and tide-mark-old}
    left_corner {left_out: 'fast' is not in corners}
    left_cell   {left_out: typ_1p20V_25C: 'sg13g2_buf_8' is not in cells}
    left_reason {left_out: typ_1p20V_25C: sg13g2_inv_1 has no reason}
    brace       {line 2: missing close-brace}
    command     {line 8: invalid command name "sett"}
} {
    # The default corner is good in every case: the whole table is checked
    # on every read, whichever corner is asked for.
    test util-corners-$number "corner table case $case fails naming the file" -body {
        with_corners $case {
            tidemark::corner typ_1p20V_25C
        }
    } -returnCodes error -errorCode TIDEMARK -match glob \
        -result "configuration */util-*/$case/corners.tcl[expr {[string match line* $message] ? " " : ": "}]$message"
    incr number
}

# CELL NAMES
test util-name-1 {an empty cell name} -body {
    tidemark::check_cell_name ""
} -returnCodes error -errorCode TIDEMARK -result {the cell name is empty}

test util-name-2 {a cell name with a slash} -body {
    tidemark::check_cell_name ../sg13g2_inv_1
} -returnCodes error -errorCode TIDEMARK -result {cell name '../sg13g2_inv_1' is not a plain name (letters, digits and underscores)}

test util-name-3 {a plain cell name} -body {
    tidemark::check_cell_name sg13g2_inv_1
} -result sg13g2_inv_1

file delete -force $scratch
cleanupTests
