package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

set root [file dirname $here]
set scratch [scratch cli]
file delete -force $scratch

# A build and configuration of their own, with a 2 x 2 grid for inv_1 and
# nand2_1 so that their tables run in a few seconds.
proc small_build {} {
    global scratch
    file delete -force $scratch
    config_copy [file join $scratch config]
    foreach cell {sg13g2_inv_1 sg13g2_nand2_1} {
        file copy -force [file join $::here cases grid_inv_1_small.tcl] [file join $scratch config grids $cell.tcl]
    }
    set ::env(TIDEMARK_BUILD) [file join $scratch build]
    set ::env(TIDEMARK_CONFIG) [file join $scratch config]
    foreach step {netlist function arcs} {
        lassign [run_tidemark $step sg13g2_inv_1 sg13g2_nand2_1] code output
        if {$code != 0} {
            error "$step step failed: $output"
        }
    }
}

proc end_build {} {
    foreach name {TIDEMARK_BUILD TIDEMARK_CONFIG TIDEMARK_NGSPICE FAIL_CELL} {
        unset -nocomplain ::env($name)
    }
    file delete -force $::scratch
}

proc plant_earlier_run {} {
    set library [tidemark::store::path library {} typ_1p20V_25C fresh]
    tidemark::write_file $library "library (tidemark_sg13g2_typ_1p20V_25C) {\n}\n"
    foreach cell {sg13g2_inv_1 sg13g2_nand2_1} {
        tidemark::store::write tables $cell typ_1p20V_25C fresh {grid earlier}
    }
    return $library
}

proc tables_written {} {
    lmap cell {sg13g2_inv_1 sg13g2_nand2_1} {
        file exists [tidemark::store::path tables $cell typ_1p20V_25C fresh]
    }
}

# FAILED TABLES RUNS
test cli-tables-1 {a failed cell gets no tables, and the library holds the cells that passed} -setup {
    small_build
} -body {
    set library [plant_earlier_run]
    set ::env(TIDEMARK_NGSPICE) [file join $::here cases fail_cell_ngspice.sh]
    set ::env(FAIL_CELL) sg13g2_nand2_1
    lassign [run_tidemark tables sg13g2_inv_1 sg13g2_nand2_1] code output
    set written [tables_written]
    lassign [run_tidemark library sg13g2_inv_1 sg13g2_nand2_1] libraryCode libraryOutput
    set tree [tidemark::liberty::parse $library]
    list $code [regexp {sg13g2_nand2_1: FAILED: .*ngspice exited with 1} $output] $written \
        $libraryCode [regexp {sg13g2_nand2_1: no tables at typ_1p20V_25C} $libraryOutput] \
        [tidemark::liberty::cell_names $tree]
} -cleanup {
    end_build
} -result {1 1 {1 0} 1 1 sg13g2_inv_1}

test cli-tables-2 {a run in which no cell passes leaves the library step nothing to write} -setup {
    small_build
} -body {
    set library [plant_earlier_run]
    set ::env(TIDEMARK_NGSPICE) [file join $::here cases fail_cell_ngspice.sh]
    set ::env(FAIL_CELL) sg13g2_
    lassign [run_tidemark tables sg13g2_inv_1 sg13g2_nand2_1] code output
    set written [tables_written]
    lassign [run_tidemark library sg13g2_inv_1 sg13g2_nand2_1] libraryCode libraryOutput
    list $code [regexp {no cell passed at typ_1p20V_25C} $output] $written $libraryCode \
        [regexp {no cell has tables at typ_1p20V_25C, so no library is written} $libraryOutput] [file exists $library]
} -cleanup {
    end_build
} -result {1 1 {0 0} 1 1 0}

test cli-tables-3 {a cell that its grid leaves out gets no tables, and the step passes} -setup {
    small_build
} -body {
    tidemark::write_file [file join $scratch config grids typ_1p20V_25C sg13g2_nand2_1.tcl] \
        [tidemark::tables::grid_text sg13g2_nand2_1 {index_1 {0.01 0.1} index_2 {0.001 0.01} left_out {a centre of our own}} \
            typ_1p20V_25C typ_1p20V_25C]
    lassign [run_tidemark tables sg13g2_nand2_1] code output
    list $code $output [tables_written]
} -cleanup {
    end_build
} -match glob -result {0 {sg13g2_nand2_1: left out of the library: a centre of our own
tables: 0 transients, 0.0 s CPU, * s wall on 2 workers
tables: every cell asked for is left out at typ_1p20V_25C} {0 0}}

# PENDING LIST
test cli-pending-1 {a row whose key and reason ran together fails naming the file and line} -body {
    run_tidemark pending [file join $here cases pending_run_together]
} -match glob -result "1 {tidemark pending: */tests/cases/pending_run_together line 2: a row needs a key, two spaces and a reason: 'todo:step5:threshold-shiftnot built yet'}"

test cli-pending-2 {the step prints the file it was given} -body {
    set path [file join $here cases pending_one_row]
    lassign [run_tidemark pending $path] code output
    list $code [string equal [lindex [split $output \n] 0] "$path: 1 rows"]
} -result {0 1}

# PROGRAMMING ERRORS
# A fault in tide-mark itself must stop the step with its trace, never turn
# into one cell's FAILED line.
test cli-function-1 {a programming error in the function step stops with its trace} -body {
    set script [file join $scratch fault.tcl]
    tidemark::write_file $script [string map [list @ROOT@ $root] {
        lappend auto_path [file join @ROOT@ lib]
        package require tidemark
        proc tidemark::function::states {args} { error "deliberate programming error" }
        set argv {function sg13g2_inv_1}
        set argv0 [file join @ROOT@ bin tidemark]
        source $argv0
    }]
    set ::env(TIDEMARK_BUILD) [file join $scratch build]
    exec env PDK=ihp-sg13g2 [file join $root bin tidemark] netlist sg13g2_inv_1
    set code [catch {exec env PDK=ihp-sg13g2 tclsh $script 2>@1} output]
    list $code [regexp {FAILED} $output] [regexp {deliberate programming error\n    while executing} $output]
} -cleanup {
    unset -nocomplain ::env(TIDEMARK_BUILD)
    file delete -force $scratch
} -result {1 0 1}

test cli-package-1 {a missing part of the package fails loading} -body {
    set copy [file join $scratch lib]
    file mkdir $scratch
    file copy [file join $root lib] $copy
    file delete [file join $copy tidemark report.tcl]
    set script [file join $scratch load.tcl]
    tidemark::write_file $script "lappend auto_path [list $copy]\npackage require tidemark\n"
    set code [catch {exec tclsh $script 2>@1} output]
    list $code [regexp {couldn't read file ".*/report.tcl"} $output]
} -cleanup {
    file delete -force $scratch
} -result {1 1}

# USAGE ERRORS
# Each names the option at fault on its last line, after the usage lines.
test cli-usage-1 {an option without its value, an unknown option and a misplaced one are named} -body {
    lmap command {
        {stress --corner}
        {stress --probability}
        {age --years}
        {vth --years}
        {vth --years 1 --variant 1y}
        {vth sg13g2_inv_1}
        {function --variant}
        {stress --variant 10y}
        {stress --speed 2}
        {map --top}
    } {
        lassign [run_tidemark {*}$command] code output
        list $code [lindex [split $output \n] end]
    }
} -result {{2 {tidemark stress: --corner needs a value}} {2 {tidemark stress: --probability needs a value}} {2 {tidemark age: --years needs a value}} {2 {tidemark vth: --years needs a value}} {2 {tidemark vth: give one of --years and --variant, once}} {2 {tidemark vth: an age is needed (--years or --variant)}} {2 {tidemark function: --variant needs a value}} {2 {tidemark stress: the stress step takes no --variant}} {2 {tidemark stress: unknown option --speed}} {2 {tidemark map: --top needs a value}}}

# AGE 0
# make ageing on a scratch build and report folder with one cell: the Vth
# step passes, says that nothing was extracted, and its report says so.
test cli-ageing-1 {make ageing YEARS=0 passes and says that no device is shifted} -setup {
    file delete -force $scratch
    set ::env(TIDEMARK_BUILD) [file join $scratch build]
    set ::env(TIDEMARK_REPORTS) [file join $scratch reports]
} -body {
    set code [catch {exec make --no-print-directory -C $root ageing YEARS=0 CELLS=sg13g2_inv_1 2>@1} output]
    set report [tidemark::read_file [file join $scratch reports vth_typ_1p20V_25C_0y.txt]]
    list $code [regexp -line {^sg13g2_inv_1: no device is shifted at 0y, so nothing was extracted$} $output] \
        [regexp -line {^vth: no device of any cell is shifted at 0y, so nothing was extracted$} $report] \
        [file exists [file join $scratch reports stress_typ_1p20V_25C.txt]]
} -cleanup {
    unset -nocomplain ::env(TIDEMARK_REPORTS)
    end_build
} -result {0 1 1 1}

# STALE BUILDS
test cli-make-1 {make test empties the build folder before its first step} -body {
    set lines [split [exec make --no-print-directory -C $root -n test] \n]
    lindex $lines 0
} -result {rm -rf build}

cleanupTests
