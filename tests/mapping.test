package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

set cases [file join $here cases]
set scratch [scratch mapping]
file delete -force $scratch
file mkdir $scratch
set library [file join $cases map_cells.lib]
set tree [tidemark::liberty::parse $library]
set design [file join $cases map_pair.v]

# HELPERS
proc case_file {name} {
    return [file join $::cases $name]
}

# A copy of a case file in scratch, with string map pairs applied
proc variant {name to pairs} {
    set text [tidemark::read_file [case_file $name]]
    set changed [string map $pairs $text]
    if {$changed eq $text} {
        error "variant $to of $name changes nothing"
    }
    set path [file join $::scratch $to]
    tidemark::write_file $path $changed
    return $path
}

proc failure {script} {
    try {
        uplevel 1 $script
    } trap TIDEMARK {message} {
        return $message
    }
    return "no failure"
}

proc collect {line} {
    lappend ::reported $line
}

set three_state_cell {  cell (case_tbuf) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (OE_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      three_state : "OE_N";
    }
  }
}

# LOG CHECK
test mapping-log-1 {a clean Yosys log passes} -body {
    expr {[tidemark::mapping::check_log [case_file map_clean.log]] > 0}
} -result 1

test mapping-log-2 {one warning line fails, named by number and text} -body {
    failure {tidemark::mapping::check_log [case_file map_warning.log]}
} -match regexp -result {map_warning\.log line 14 is a warning: Warning: Identifier `\\n3' is implicitly declared}

test mapping-log-3 {an ERROR line fails, named by number and text} -body {
    failure {tidemark::mapping::check_log [case_file map_error.log]}
} -match regexp -result {map_error\.log line 21 is an error: ERROR: ABC failed with status B$}

test mapping-log-4 {a warning that ABC passes on counts as well} -body {
    set path [variant map_clean.log abc_warning.log {"ABC: + source " "ABC: Warning: The network is combinational.\nABC: + source "}]
    failure {tidemark::mapping::check_log $path}
} -match regexp -result {line 34 is a warning: ABC: Warning: The network is combinational\.$}

test mapping-log-5 {a log cut before Yosys's closing line fails} -body {
    set path [variant map_clean.log cut.log {"End of script." "Dumping"}]
    failure {tidemark::mapping::check_log $path}
} -match glob -result {*cut.log stops before the end of its script}

test mapping-log-6 {a missing log fails with its name} -body {
    failure {tidemark::mapping::check_log [file join $scratch none.log]}
} -match glob -result {file */none.log is missing}

# CELL CHECK
test mapping-cells-1 {a netlist of library cells passes with its counts} -body {
    tidemark::mapping::check_cells [case_file map_pair_gate.v] $tree
} -result {case_inv 2 case_nand2 2}

test mapping-cells-2 {a cell that the library lacks fails, named} -body {
    set unknown [variant map_pair_gate.v unknown.v {"case_nand2 u3" "case_nor2 u3"}]
    failure {tidemark::mapping::check_cells $unknown $tree}
} -match glob -result {*unknown.v line 11: cell case_nor2 (instance u3) is not in library map_case}

test mapping-cells-3 {a generic Yosys cell fails, named} -body {
    set generic [variant map_pair_gate.v generic.v {"case_nand2 u1" "\\$_AND_ u1"}]
    failure {tidemark::mapping::check_cells $generic $tree}
} -match glob -result {*generic.v line 9: generic Yosys cell $_AND_ (instance u1) is left in module pair}

test mapping-cells-4 {an assign that connects nets passes, one with logic fails} -body {
    set plain [variant map_pair_gate.v plain_assign.v {"  case_inv u4 (.A(a), .Y(z));" "  assign z = n1;"}]
    set logic [variant map_pair_gate.v logic_assign.v {"  case_inv u4 (.A(a), .Y(z));" "  assign z = ~a;"}]
    list [tidemark::mapping::check_cells $plain $tree] [failure {tidemark::mapping::check_cells $logic $tree}]
} -match glob -result {{case_inv 1 case_nand2 2} {*logic_assign.v line 12: assign z = ~ a in module pair holds logic outside the library's cells}}

test mapping-cells-5 {a netlist cut short or with text outside a module fails} -body {
    set cut [variant map_pair_gate.v cut.v {endmodule {}}]
    set outside [variant map_pair_gate.v outside.v {"module pair" "case_inv u0 (.A(a), .Y(z));\nmodule pair"}]
    set behaviour [variant map_pair_gate.v behaviour.v {"  case_inv u4 (.A(a), .Y(z));" "  always @* z = ~a;"}]
    list [failure {tidemark::mapping::check_cells $cut $tree}] \
        [failure {tidemark::mapping::check_cells $outside $tree}] \
        [failure {tidemark::mapping::check_cells $behaviour $tree}]
} -match glob -result {{*cut.v: module pair has no endmodule} {*outside.v line 1: 'case_inv' outside a module} {*behaviour.v line 12: 'always' in module pair; a mapped netlist holds cells only}}

test mapping-cells-6 {a missing netlist fails with its name} -body {
    failure {tidemark::mapping::check_cells [file join $scratch none.v] $tree}
} -match glob -result {netlist */none.v is missing}

# LIBRARY FOR ABC
test mapping-abc-1 {a buffer, an inverter and a 2-input NAND are enough} -body {
    tidemark::mapping::abc_cells $tree
} -result {}

test mapping-abc-2 {a library without a buffer fails before Yosys runs} -body {
    set path [variant map_cells.lib no_buffer.lib {case_buf case_inv_second {function : "A";} {function : "!A";}}]
    failure {tidemark::mapping::abc_cells [tidemark::liberty::parse $path]}
} -match glob -result {liberty *no_buffer.lib has no buffer, which abc needs to map}

test mapping-abc-3 {a three-state cell is returned, to be kept out of abc} -body {
    set path [variant map_cells.lib three_state.lib [list "\n\}\n" "\n$three_state_cell\}\n"]]
    tidemark::mapping::abc_cells [tidemark::liberty::parse $path]
} -result case_tbuf

# EQUIVALENCE
test mapping-equivalence-1 {the right gate netlist is proven equal to the RTL} -body {
    tidemark::mapping::equivalence $design [case_file map_pair_gate.v] $library pair [file join $scratch right]
} -result 2

test mapping-equivalence-2 {an inverter swapped for a buffer fails, naming the output} -body {
    set swapped [variant map_pair_gate.v swapped.v {"case_inv u2" "case_buf u2"}]
    failure {tidemark::mapping::equivalence $design $swapped $library pair [file join $scratch swapped]}
} -match glob -result {mapped netlist *swapped.v does not match *map_pair.v: y unproven (see *pair_equiv.log)}

# WHOLE FLOW
test mapping-run-1 {the case design maps onto the case library and passes every check} -body {
    set ::reported {}
    set result [tidemark::mapping::run $design $library [file join $scratch flow] pair collect]
    set cells [dict keys [dict get $result counts]]
    list [llength $::reported] [expr {[llength $cells] > 0}] \
        [expr {[llength [lmap cell $cells {expr {$cell in {case_buf case_inv case_nand2}}}]] == [llength $cells]}] \
        [file isfile [dict get $result netlist]]
} -result {4 1 1 1}

test mapping-run-2 {a three-state cell in the library is kept out of abc, with no warning} -body {
    set path [variant map_cells.lib flow_three_state.lib [list "\n\}\n" "\n$three_state_cell\}\n"]]
    set ::reported {}
    set result [tidemark::mapping::run $design $path [file join $scratch three_state] pair collect]
    list [lindex $::reported 0] [dict exists $result counts case_tbuf]
} -match glob -result {{library *flow_three_state.lib: 4 cells, three-state case_tbuf kept out of abc} 0}

test mapping-run-3 {a Yosys error fails the run, named from the log} -body {
    failure {tidemark::mapping::run $design $library [file join $scratch wrong_top] {} {apply {{line} {}}}}
} -match glob -result {yosys log *map_pair.log line * is an error: ERROR: Module `map_pair' not found!}

test mapping-run-4 {a missing design or library fails with the file named} -body {
    list [failure {tidemark::mapping::run [file join $scratch none.v] $library $scratch pair}] \
        [failure {tidemark::mapping::run $design [file join $scratch none.lib] $scratch pair}]
} -match glob -result {{design file */none.v is missing} {library */none.lib is missing}}

test mapping-cli-1 {the map step names the corner's missing library} -setup {
    set ::env(TIDEMARK_BUILD) [file join $scratch build]
} -body {
    run_tidemark map --corner typ_1p20V_25C $design
} -cleanup {
    unset -nocomplain ::env(TIDEMARK_BUILD)
} -match glob -result {1 {tidemark map: file */build/lib/typ_1p20V_25C.lib is missing}}

test mapping-cli-2 {the map step takes exactly one design} -body {
    lindex [run_tidemark map --corner typ_1p20V_25C] 0
} -result 2

file delete -force $scratch
cleanupTests
