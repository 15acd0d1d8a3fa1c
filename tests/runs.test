package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

source [file join $here support.tcl]
set scratch [scratch runs]
file delete -force $scratch
set env(TIDEMARK_BUILD) $scratch

# inv_1 on a 2 x 2 grid, one arc state (A_Y) with eight edges in three
# sessions: first (the fastest slew at both loads), column0 (1 fF) and
# column1 (10 fF), each at the slower slew. The stand-in
# reads the deck, so the points it answers are the ones the deck asks for.
set netlist [tidemark::cdl::load sg13g2_inv_1]
set path [tidemark::store::write spice sg13g2_inv_1 typ_1p20V_25C fresh [tidemark::cdl::spice_text $netlist]]
set corner [tidemark::corner typ_1p20V_25C]
set header [tidemark::liberty::header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]]
set arcs [tidemark::arcs::discover $netlist [tidemark::switch::truth $netlist]]
set job [dict create tag inv netlist $netlist path $path arcs $arcs grid {index_1 {0.0186 0.1} index_2 {0.001 0.01}}]
set runs [tidemark::build_dir runs tables typ_1p20V_25C inv A_Y]

proc simulate_with {settings {corner {}}} {
    if {$corner eq {}} {
        set corner $::corner
    }
    set ::env(TIDEMARK_NGSPICE) [file join $::here cases runs_fake_ngspice.sh]
    dict for {name value} $settings {
        set ::env(FAKE_$name) $value
    }
    try {
        return [dict get [tidemark::tables::simulate [list $::job] $corner $::header] inv]
    } finally {
        unset ::env(TIDEMARK_NGSPICE)
        foreach name [dict keys $settings] {
            unset ::env(FAKE_$name)
        }
    }
}

proc failure {outcome} {
    if {![dict exists $outcome failed]} {
        return "not failed: [dict keys $outcome]"
    }
    return [string map [list $::runs RUNS] [dict get $outcome failed]]
}

proc rounds {} {
    lsort [glob -nocomplain -tails -directory $::runs */round*]
}

# SETTLING
# The first point's edges wait 1.062 ns in round 0 and the stand-in counts the
# others as 1 ns, so round 3 waits 8.496 ns and 8 ns. A column session
# starts once the first session has both edges of its load. The stand-in's
# rising-input delay at 0.0186 ns (a 31 ps ramp) and 1 fF is 15 + 1 + 3.1 ps.
test runs-settle-1 {edges that settle at once give tables from round 0 alone} -body {
    set outcome [simulate_with {SETTLE 0}]
    list [dict get $outcome transients] [dict get $outcome states {Y A {} combinational} tables cell_fall] [rounds]
} -result {8 {{0.0191 0.0281} {0.0326667 0.0416667}} {column0/round0 column1/round0 first/round0}}

test runs-settle-2 {edges that settle on the third doubling pass after rounds 0 to 3} -body {
    set outcome [simulate_with {SETTLE 8e-9}]
    list [dict exists $outcome states] [dict get $outcome transients] [rounds]
} -result {1 32 {column0/round0 column0/round1 column0/round2 column0/round3 column1/round0 column1/round1 column1/round2 column1/round3 first/round0 first/round1 first/round2 first/round3}}

test runs-settle-3 {edges that need a fourth doubling fail the cell after round 3} -body {
    set outcome [simulate_with {SETTLE 8.5e-9}]
    list [failure $outcome] [rounds]
} -result {{RUNS/first/round3: arc state A_Y, point 0 0 rise (and 3 more): the output is still more than 1% of VDD off its rail at the stop time after 3 doublings of the time after the edge (8.496e-09 s)} {first/round0 first/round1 first/round2 first/round3}}

test runs-settle-4 {edges that never settle fail the cell after round 3, with no round 4} -body {
    set outcome [simulate_with {SETTLE 1}]
    list [failure $outcome] [rounds]
} -result {{RUNS/first/round3: arc state A_Y, point 0 0 rise (and 3 more): the output is still more than 1% of VDD off its rail at the stop time after 3 doublings of the time after the edge (8.496e-09 s)} {first/round0 first/round1 first/round2 first/round3}}

test runs-settle-5 {a rerun asks only for its unsettled edges, with the wait doubled each round} -body {
    simulate_with {SETTLE 1}
    list [regexp -all -line {^tran } [tidemark::read_file [file join $runs first round3 deck.sp]]] \
        [regexp -all -line {^let tm_wait = 8\.496e-9$} [tidemark::read_file [file join $runs first round3 deck.sp]]]
} -result {4 2}

test runs-settle-6 {a later run clears the rounds of an earlier one} -body {
    simulate_with {SETTLE 1}
    simulate_with {SETTLE 0}
    rounds
} -result {column0/round0 column1/round0 first/round0}

# WARNINGS AT A POINT
test runs-line-1 {a singular-matrix warning fails the cell at its point, though ngspice exits 0} -body {
    failure [simulate_with {MODE line POINT {1 0 fall} LINE {Warning: singular matrix:  check node out}}]
} -result {RUNS/column0/round0: point 1 0 fall: ngspice: Warning: singular matrix:  check node out}

test runs-line-2 {a timestep-too-small line fails the cell at its point, though ngspice exits 0} -body {
    failure [simulate_with {MODE line POINT {0 1 rise}
        LINE {doAnalyses: TRAN:  Timestep too small; time = 1.87113e-09, timestep = 1.25e-24: trouble with node "out"}}]
} -result {RUNS/first/round0: point 0 1 rise: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.87113e-09, timestep = 1.25e-24: trouble with node "out"}

test runs-exit-1 {a simulator that cannot be started fails the cell with the wrapper's reason} -body {
    set ::env(TIDEMARK_NGSPICE) [file join $here cases no_such_ngspice.sh]
    try {
        failure [dict get [tidemark::tables::simulate [list $job] $corner $header] inv]
    } finally {
        unset ::env(TIDEMARK_NGSPICE)
    }
} -match glob -result {RUNS/first/round0: ngspice exited with 127: stdbuf: failed to run command *no_such_ngspice.sh*: No such file or directory}

# POINTS THAT DO NOT COME BACK
test runs-missing-1 {a run that prints nothing and exits 0 fails naming the first point} -body {
    failure [simulate_with {MODE silent}]
} -result {RUNS/first/round0: point 0 0 rise did not come back (4 of 4 points missing)}

test runs-missing-2 {a run that leaves out one point fails naming it} -body {
    failure [simulate_with {MODE missing POINT {1 1 fall}}]
} -result {RUNS/column1/round0: point 1 1 fall did not come back (1 of 2 points missing)}

test runs-value-1 {a delay of nan or failed fails naming the folder and the point} -body {
    list [failure [simulate_with {MODE value POINT {0 1 rise} VALUE nan}]] \
        [failure [simulate_with {MODE value POINT {1 0 fall} VALUE failed}]]
} -result {{RUNS/first/round0: point 0 1 rise: delay 'nan' is not a number} {RUNS/column0/round0: point 1 0 fall: delay 'failed' is not a number}}

test runs-results-1 {a point that comes back twice or unasked, or with a garbled wait, fails} -body {
    set asked {{0 0 rise} {} {0 0 fall} {}}
    lmap output {
        "TM point 0 0 rise ok 1 2 3\nTM point 0 0 rise ok 1 2 3\nTM point 0 0 fall ok 1 2 3"
        "TM point 0 0 rise ok 1 2 3\nTM point 0 0 fall ok 1 2 3\nTM point 0 1 rise ok 1 2 3"
        "TM point 0 0 rise ok 1 2 3\nTM point 0 0 fall unsettled"
        "TM point 0 0 rise ok 1 2 3\nTM point 0 0 fall ok 1 \"2 3"
        "TM point 0 0 rise ok 1 2 3\nTM point 0 0 fall unsettled 2e-9"
    } {
        try {
            lindex [tidemark::tables::results $output run $asked] 1
        } trap TIDEMARK {message} {
            set message
        }
    }
} -result {{run: point 0 0 rise came back twice} {run: point 0 1 rise came back but was not asked for} {run: point 0 0 fall: wait '' is not a number} {run: point 0 0 fall: transition '"2' is not a number} {{0 0 fall} 2e-9}}

# MODEL SECTION
# A corner table whose typical section is misspelt: both steps refuse to run
# and no ngspice folder is made.
test runs-section-1 {a corner section missing from cornerMOSlv.lib stops both steps before ngspice runs} -setup {
    set config [config_copy [file join $scratch config]]
    set table [tidemark::read_file [file join $config corners.tcl]]
    tidemark::write_file [file join $config corners.tcl] [string map {"section mos_tt vdd 1.20 temp 25 " "section mos_xx vdd 1.20 temp 25 "} $table]
    set ::env(TIDEMARK_CONFIG) $config
} -body {
    set messages {}
    try {
        simulate_with {SETTLE 0} [tidemark::corner typ_1p20V_25C]
    } trap TIDEMARK {message} {
        lappend messages [string map [list $runs RUNS] $message]
    }
    try {
        tidemark::function::run $netlist typ_1p20V_25C fresh $path
    } trap TIDEMARK {message} {
        lappend messages [string map [list [tidemark::store::run_dir states $corner sg13g2_inv_1] STATES] $message]
    }
    list {*}$messages [file exists $runs] [file exists [tidemark::store::run_dir states $corner sg13g2_inv_1]]
} -cleanup {
    unset ::env(TIDEMARK_CONFIG)
    file delete -force $config
} -match glob -result {{RUNS/first/round0: model file */cornerMOSlv.lib has no section mos_xx} {STATES: model file */cornerMOSlv.lib has no section mos_xx} 0 0}

# PROGRAMMING ERRORS
# A fault that is not a project error must leave simulate with its own
# message and trace, never as a FAILED cell.
proc inject {name body script} {
    rename $name saved_proc
    proc $name args $body
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list $message [dict get $options -errorcode] \
            [string match "*tidemark::tables::simulate*" [dict get $options -errorinfo]]]
    } finally {
        rename $name {}
        rename saved_proc $name
    }
    return "no error"
}

test runs-trap-1 {an error in reading the CPU time stops the run with its trace} -body {
    inject tidemark::spice::cpu {error "injected fault"} {simulate_with {SETTLE 0}}
} -result {{injected fault} NONE 1}

test runs-trap-2 {an error in building the tables stops the run with its trace} -body {
    inject tidemark::tables::assemble {error "injected fault"} {simulate_with {SETTLE 0}}
} -result {{injected fault} NONE 1}

test runs-trap-3 {an error inside the pool's read handler stops the run rather than hanging it} -body {
    inject tidemark::write_file {
        if {[file tail [lindex $args 0]] eq "output.txt"} {
            error "injected fault"
        }
        saved_proc {*}$args
    } {simulate_with {SETTLE 0}}
} -result {{injected fault} NONE 1}

test runs-trap-4 {the pool is usable after a run that stopped on an error} -body {
    dict get [simulate_with {SETTLE 0}] transients
} -result 8

unset env(TIDEMARK_BUILD)
file delete -force $scratch
cleanupTests
