package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

# Bad inputs to the netlist step, run through bin/tidemark: each must exit 1
# with its message on one line and leave no netlist.dict or written netlist
# that a later step would take as good. Every run has its own scratch copy of
# config/ (TIDEMARK_CONFIG) and its own build folder (TIDEMARK_BUILD); the
# reader cases also have their own kit (PDK_ROOT) made of two case files.
source [file join $here support.tcl]
set cases [file join $here cases]
set scratch [scratch inputs]
set runs 0

# A run's folders: corners is a case's corner table or "" for the committed
# one, kit a case's pair of views or "" for the real kit.
proc setup {corners kit} {
    global scratch cases here runs
    set dir [file join $scratch [incr runs]]
    set config [config_copy [file join $dir config]]
    if {$corners ne ""} {
        file copy -force [file join $cases inputs_corners_$corners.tcl] [file join $config corners.tcl]
    }
    set run [dict create config $config build [file join $dir build] pdk ""]
    if {$kit ne ""} {
        dict set run pdk [file join $dir pdk]
        use_kit $run $kit
    }
    return $run
}

proc use_kit {run kit} {
    set cells [file join [dict get $run pdk] ihp-sg13g2 libs.ref sg13g2_stdcell]
    file mkdir [file join $cells cdl] [file join $cells spice]
    file copy -force [file join $::cases $kit.cdl] [file join $cells cdl sg13g2_stdcell.cdl]
    file copy -force [file join $::cases $kit.spice] [file join $cells spice sg13g2_stdcell.spice]
}

# Exit code and the output, stdout and stderr together. The environment is
# changed and restored name by name: unsetting ::env whole would cut it off
# from the process environment.
proc run {run args} {
    set names {TIDEMARK_CONFIG TIDEMARK_BUILD PDK PDK_ROOT}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(TIDEMARK_CONFIG) [dict get $run config]
    set ::env(TIDEMARK_BUILD) [dict get $run build]
    set ::env(PDK) ihp-sg13g2
    if {[dict get $run pdk] ne ""} {
        set ::env(PDK_ROOT) [dict get $run pdk]
    }
    try {
        return [run_tidemark {*}$args]
    } finally {
        foreach name $names {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

# Outputs of the netlist step under a build folder
proc outputs {run} {
    set build [dict get $run build]
    lsort [lmap path [glob -nocomplain -directory $build cells/*/*/*/netlist.dict netlists/*/*.sp] {
        string range $path [string length $build/] end
    }]
}

# Stale outputs from an earlier run, which a failing run must delete
proc seed {run cell {corner typ_1p20V_25C}} {
    tidemark::write_file [file join [dict get $run build] cells $cell $corner fresh netlist.dict] "cell $cell\n"
    tidemark::write_file [file join [dict get $run build] netlists $corner $cell.sp] "* stale\n"
}

# CASE 1: CELL NAMES AND THE CELL LIST
test inputs-cells-1 {an empty cell list in config/corners.tcl fails naming the file} -body {
    set run [setup no_cells ""]
    list {*}[run $run netlist] [outputs $run]
} -match glob -result [list 1 "tidemark netlist: configuration */inputs-*/config/corners.tcl: cells is empty" {}]

test inputs-cells-2 {an empty cell name on the command line} -body {
    set run [setup "" ""]
    list {*}[run $run netlist ""] [outputs $run]
} -result {1 {tidemark netlist: the cell name is empty} {}}

test inputs-cells-3 {a cell name that is a path} -body {
    set run [setup "" ""]
    list {*}[run $run netlist sg13g2_inv_1 ../sg13g2_inv_1] [outputs $run]
} -result {1 {tidemark netlist: cell name '../sg13g2_inv_1' is not a plain name (letters, digits and underscores)} {}}

test inputs-cells-4 {--corner without a name prints the usage} -body {
    set run [setup "" ""]
    lassign [run $run netlist sg13g2_inv_1 --corner] code output
    list $code [string match usage:* $output] [outputs $run]
} -result {2 1 {}}

# CASE 4: THE CORNER TABLE
# Just inside every limit the step runs, on the edge corner as the default.
test inputs-corners-1 {a table just inside every limit runs} -body {
    set run [setup edge ""]
    lassign [run $run netlist sg13g2_inv_1] code output
    list $code [lindex [split $output \n] 0] [outputs $run]
} -result {0 {sg13g2_inv_1: 2 devices, CDL and SPICE views agree} {cells/sg13g2_inv_1/edge_0p001V_m273C/fresh/netlist.dict netlists/edge_0p001V_m273C/sg13g2_inv_1.sp}}

set number 2
foreach {case message} {
    brace       {line 2: missing close-brace}
    command     {line 8: invalid command name "sett"}
    cell_name   {: cells: cell name '' is not a plain name}
    vdd_unit    {: corner slow_1p08V_125C: vdd '1.08V' is not a positive number of volts}
    vdd_zero    {: corner slow_1p08V_125C: vdd '0' is not a positive number of volts}
    temp        {: corner slow_1p08V_125C: temp '125C' is not a number of degrees Celsius}
    temp_octal  {: corner slow_1p08V_125C: temp '0125' is not a number of degrees Celsius}
    section     {: corner slow_1p08V_125C: section 'mos ss' is not a plain word}
    process     {: corner slow_1p08V_125C: process '' is not a plain word}
    kit         {: corner slow_1p08V_125C: kit '../sg13g2_stdcell_slow_1p08V_125C.lib' is not a .lib file name}
    kit_suffix  {: corner slow_1p08V_125C: kit 'sg13g2_stdcell_slow_1p08V_125C.db' is not a .lib file name}
    unknown_key {: corner slow_1p08V_125C: unknown key 'volts' (value '1.08'); the keys are section, vdd, temp, process, kit, unlike_kit}
    missing_key {: corner slow_1p08V_125C: key temp is missing}
    twice       {: corner slow_1p08V_125C: key vdd is given twice}
    pairs       {: corner slow_1p08V_125C: settings * are not key and value pairs}
    default     {: default_corner 'typ_1p2V_25C' is not a corner of the table}
    ci_cells    {: ci_sample: tide-mark: 'sg13g2_buf_8' is not in cells}
    ci_corners  {: ci_sample: tide-mark: 'fast' is not in corners}
} {
    # The run asks for the good corner; the bad one is checked all the same.
    test inputs-corners-$number "corner table case $case stops the step" -body {
        set run [setup $case ""]
        list {*}[run $run netlist --corner typ_1p20V_25C sg13g2_inv_1] [outputs $run]
    } -match glob -result [list 1 "tidemark netlist: configuration */inputs-*/config/corners.tcl[expr {[string match line* $message] ? " " : ""}]$message" {}]
    incr number
}

# CASES 2 AND 3: THE READER
test inputs-reader-1 {just inside the limits: w=1f, l=1f, ng=1, m=1 pass and are written} -body {
    set run [setup "" inputs_kit]
    lassign [run $run netlist inputs_small] code output
    set written [tidemark::read_file [file join [dict get $run build] netlists typ_1p20V_25C inputs_small.sp]]
    list $code [lindex [split $output \n] 0] [outputs $run] [regexp -line {^XN0 .* w=1f } $written]
} -result {0 {inputs_small: 2 devices, CDL and SPICE views agree} {cells/inputs_small/typ_1p20V_25C/fresh/netlist.dict netlists/typ_1p20V_25C/inputs_small.sp} 1}

set number 2
foreach {cell message} {
    inputs_w_zero     {cdl */sg13g2_stdcell.cdl line 12: device MN0: w=0 is not positive}
    inputs_l_negative {cdl */sg13g2_stdcell.cdl line 19: device MP0: l=-130.00n is not positive}
    inputs_ng_zero    {cdl */sg13g2_stdcell.cdl line 24: device MN0: ng=0 is not a positive integer}
    inputs_m_fraction {cdl */sg13g2_stdcell.cdl line 31: device MP0: m=1.5 is not a positive integer}
    inputs_open_cdl   {cdl */sg13g2_stdcell.cdl line 35: no .ends before the .subckt on line 40}
    inputs_open_spice {spice */sg13g2_stdcell.spice line 39: no .ends before the .subckt on line 43}
    inputs_pass       {input B reaches the source or drain of device N0, which the switch model does not handle}
} {
    # Outputs of an earlier run are there before, and gone after.
    test inputs-reader-$number "$cell fails and leaves no output" -body {
        set run [setup "" inputs_kit]
        seed $run $cell
        set before [outputs $run]
        list [llength $before] {*}[run $run netlist $cell] [outputs $run]
    } -match glob -result [list 2 1 "tidemark netlist: $cell: $message" {}]
    incr number
}

# CASE 5: A CELL THAT NOW FAILS
test inputs-rerun-1 {a cell that passed and now has w=0 leaves no netlist behind} -body {
    set run [setup "" inputs_kit]
    lassign [run $run netlist inputs_small] first
    set before [outputs $run]
    use_kit $run inputs_kit_changed
    list $first $before {*}[run $run netlist inputs_small] [outputs $run]
} -match glob -result [list 0 {cells/inputs_small/typ_1p20V_25C/fresh/netlist.dict netlists/typ_1p20V_25C/inputs_small.sp} \
    1 "tidemark netlist: inputs_small: cdl */pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl line 6: device MN0: w=0 is not positive" {}]

test inputs-rerun-2 {a failed step leaves no netlist of any cell it was asked for} -body {
    set run [setup "" inputs_kit]
    lassign [run $run netlist inputs_small inputs_after] first
    set before [outputs $run]
    use_kit $run inputs_kit_changed
    lassign [run $run netlist inputs_small inputs_after] second
    list $first [llength $before] $second [outputs $run]
} -result {0 4 1 {}}

test inputs-rerun-3 {a later step on the failed cell stops at the missing netlist} -body {
    set run [setup "" inputs_kit]
    run $run netlist inputs_small
    use_kit $run inputs_kit_changed
    run $run netlist inputs_small
    run $run arcs inputs_small
} -match glob -result {1 {tidemark arcs: file */cells/inputs_small/typ_1p20V_25C/fresh/netlist.dict is missing}}

file delete -force $scratch
cleanupTests
