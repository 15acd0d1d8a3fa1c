package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

set root [file dirname $here]
set scratch [scratch plots]
set corner typ_1p20V_25C

# A build folder holding signoff's reference table and our library, and a
# kit whose Liberty is the kit-like case file, all under build/tests
proc plots_setup {} {
    global scratch here corner
    file delete -force $scratch
    set lib [file join $scratch pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    file mkdir $lib [file join $scratch build lib] [file join $scratch build signoff tide-mark models]
    file copy [file join $here cases report_kit.lib] [file join $lib sg13g2_stdcell_$corner.lib]
    tidemark::write_file [file join $scratch build lib $corner.lib] \
        [string map [list "library (case_own)" "library (tidemark_sg13g2_$corner)"] \
            [tidemark::read_file [file join $here cases report_own.lib]]]
    file copy [file join $here cases report_reference.csv] \
        [file join $scratch build signoff tide-mark models reference.$corner.csv]
}

# Runs bin/tidemark with that build and kit and the given PATH; returns the
# exit code and the output.
proc plots_run {path args} {
    global scratch root
    set command [list env PATH=$path PDK=ihp-sg13g2 PDK_ROOT=[file join $scratch pdk] \
        TIDEMARK_BUILD=[file join $scratch build] \
        [info nameofexecutable] [file join $root bin tidemark] {*}$args]
    if {![catch {exec {*}$command 2>@1} output options]} {
        return [list 0 $output]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $status 2] $output]
}

proc images {} {
    lsort [lmap path [glob -nocomplain -directory [file join $::scratch build plots] *.png] {file tail $path}]
}

test plots-1 {the plots step writes one PNG per arc class} -setup plots_setup -body {
    lassign [plots_run $::env(PATH) plots --corner $corner] code output
    set magic {}
    foreach name [images] {
        set channel [open [file join $scratch build plots $name] rb]
        lappend magic [string equal [read $channel 8] "\x89PNG\r\n\x1a\n"]
        close $channel
    }
    list $code [images] [lsort -unique $magic]
} -cleanup {
    file delete -force $scratch
} -result {0 {combinational_cell_fall.png combinational_cell_rise.png combinational_fall_transition.png combinational_rise_transition.png three_state_disable_cell_fall.png three_state_disable_cell_rise.png three_state_disable_fall_transition.png three_state_disable_rise_transition.png} 1}

test plots-2 {the plots step fails when gnuplot is not on PATH} -setup plots_setup -body {
    set empty [file join $scratch bin]
    file mkdir $empty
    lassign [plots_run $empty plots --corner $corner] code output
    list $code $output [images]
} -cleanup {
    file delete -force $scratch
} -result {1 {tidemark plots: gnuplot is not on PATH (Debian package gnuplot-nox), so the histograms cannot be drawn} {}}

test plots-3 {the plots step fails without our library} -setup plots_setup -body {
    file delete [file join $scratch build lib $corner.lib]
    plots_run $::env(PATH) plots --corner $corner
} -cleanup {
    file delete -force $scratch
} -match glob -result {1 {tidemark plots: file */build/lib/typ_1p20V_25C.lib is missing}}

test plots-4 {a class that makes no plain file name fails} -body {
    set entry [tidemark::report::summary {0.5 3}]
    tidemark::report::plot [tidemark::report::gnuplot] [dict create {combinational cell/rise} $entry] {} \
        [file join $scratch build plots] $corner
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result {arc class 'combinational cell/rise' does not make a plain file name}

test plots-5 {make test draws the plots after the histograms} -body {
    set lines [split [exec make --no-print-directory -C $root -n test] \n]
    set histograms [lsearch -glob $lines {*bin/step histograms *}]
    set plots [lsearch -glob $lines {*bin/step plots bin/tidemark plots --corner typ_1p20V_25C || status=1*}]
    list [expr {$histograms >= 0 && $plots == $histograms + 1}] [exec make --no-print-directory -C $root -n plots]
} -result {1 {bin/tidemark plots --corner typ_1p20V_25C}}

cleanupTests
