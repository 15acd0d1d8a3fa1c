package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

source [file join $here support.tcl]
set scratch [scratch stress]
file delete -force $scratch
set env(TIDEMARK_BUILD) $scratch

# Step 1 of one cell at typ_1p20V_25C, the real function run, once per cell
proc step1 {cell} {
    if {![file exists [tidemark::store::path states $cell typ_1p20V_25C fresh]]} {
        set netlist [tidemark::cdl::load $cell]
        tidemark::store::write netlist $cell typ_1p20V_25C fresh $netlist
        set path [tidemark::store::write spice $cell typ_1p20V_25C fresh [tidemark::cdl::spice_text $netlist]]
        tidemark::function::run $netlist typ_1p20V_25C fresh $path
    }
    return [list [tidemark::store::read netlist $cell typ_1p20V_25C fresh] \
        [tidemark::store::read states $cell typ_1p20V_25C fresh]]
}

proc stress_map {cell {overrides {}}} {
    lassign [step1 $cell] netlist states
    set probabilities [tidemark::stress::probabilities $netlist {} $overrides]
    return [tidemark::stress::map $netlist [dict get $states states] [dict get $states vdd] $probabilities]
}

# PREDICATE
# VDD 1.2 V puts the limit at 0.6 V. The source is the higher diffusion of
# the PMOS and the lower one of the NMOS, so each case also swaps d and s.
test stress-predicate-1 {PMOS just past and just short of VDD/2, source on either side} -body {
    set pmos {type pmos d X g G s VDD}
    set swapped {type pmos d VDD g G s X}
    lmap {device gate} [list $pmos 0.5999 $pmos 0.6001 $swapped 0.5999 $swapped 0.6001] {
        tidemark::stress::stressed $device [dict create VDD 1.2 X 0.3 G $gate] 1.2
    }
} -result {1 0 1 0}

test stress-predicate-2 {NMOS just past and just short of VDD/2, source on either side} -body {
    set nmos {type nmos d X g G s VSS}
    set swapped {type nmos d VSS g G s X}
    lmap {device gate} [list $nmos 0.6001 $nmos 0.5999 $swapped 0.6001 $swapped 0.5999] {
        tidemark::stress::stressed $device [dict create VSS 0.0 X 0.9 G $gate] 1.2
    }
} -result {1 0 1 0}

# 1.2 - 0.6 and 1.2 / 2 are both exactly 0.6 in doubles, so these sit on the
# limit itself.
test stress-predicate-5 {a gate exactly VDD/2 from the source counts as stressed, for both types and both orders} -body {
    list [tidemark::stress::stressed {type pmos d X g G s VDD} {VDD 1.2 X 0.3 G 0.6} 1.2] \
        [tidemark::stress::stressed {type pmos d VDD g G s X} {VDD 1.2 X 0.3 G 0.6} 1.2] \
        [tidemark::stress::stressed {type nmos d X g G s VSS} {VSS 0.0 X 0.9 G 0.6} 1.2] \
        [tidemark::stress::stressed {type nmos d VSS g G s X} {VSS 0.0 X 0.9 G 0.6} 1.2]
} -result {1 1 1 1}

test stress-predicate-3 {a stack node takes the source, not the rail} -body {
    list [tidemark::stress::stressed {type nmos d Y g G s n1} {Y 1.2 G 1.2 n1 0.61} 1.2] \
        [tidemark::stress::stressed {type nmos d Y g G s n1} {Y 1.2 G 1.2 n1 0.59} 1.2]
} -result {0 1}

test stress-predicate-4 {a net without a voltage fails} -body {
    tidemark::stress::stressed {type pmos d Y g G s VDD} {VDD 1.2 Y 0.0} 1.2
} -returnCodes error -result {net G has no voltage in the operating point}

# PROBABILITIES
test stress-probability-1 {defaults, then config/bti.tcl, then the option} -body {
    set netlist [tidemark::cdl::load sg13g2_nand3b_1]
    list [tidemark::stress::probabilities $netlist {}] \
        [tidemark::stress::probabilities $netlist {sg13g2_nand3b_1 {B 0.25} sg13g2_inv_1 {A 0.1}} {C 0.75}] \
        [tidemark::stress::probabilities $netlist {sg13g2_nand3b_1 {B 0.25}} {B 0.75}]
} -result {{A_N 0.5 B 0.5 C 0.5} {A_N 0.5 B 0.25 C 0.75} {A_N 0.5 B 0.75 C 0.5}}

test stress-probability-2 {a pin that is not an input fails} -body {
    tidemark::stress::probabilities [tidemark::cdl::load sg13g2_nand3b_1] {sg13g2_nand3b_1 {Y 0.2}}
} -returnCodes error -result {sg13g2_nand3b_1: config/bti.tcl gives a probability for Y, which is not an input (A_N, B, C)}

test stress-probability-3 {a probability just past 1 or garbled fails} -body {
    set netlist [tidemark::cdl::load sg13g2_inv_1]
    list [catch {tidemark::stress::probabilities $netlist {} {A 1.0001}} one] $one \
        [catch {tidemark::stress::probabilities $netlist {} {A half}} two] $two
} -result {1 {sg13g2_inv_1: --probability gives A the probability '1.0001', not a number from 0 to 1} 1 {sg13g2_inv_1: --probability gives A the probability 'half', not a number from 0 to 1}}

# EBUFN_2
# N2 and P3 drive Z, both gated by net1 (the inverse of A). N2 is stressed
# with A = 0 and Z driven low (1/4) and, with TE_B = 1, only at the point
# held at 0 (1/8). P3 likewise with A = 1, at the point held at 1. Untied,
# Z floats near 0.631 V with A = 0, which leaves N2 just short of the limit.
test stress-ebufn-1 {MN2 and MP3 of ebufn_2 at a duty of exactly 0.375} -body {
    set devices [stress_map sg13g2_ebufn_2]
    list [dict get $devices N2 duty] [dict get $devices P3 duty] \
        [lmap entry [dict get $devices N2 stressed] {tidemark::stress::point_text $entry}] \
        [lmap entry [dict get $devices P3 stressed] {tidemark::stress::point_text $entry}]
} -result {0.375 0.375 {{A=0 TE_B=0} {A=0 TE_B=1 held at 0}} {{A=1 TE_B=0} {A=1 TE_B=1 held at 1}}}

test stress-ebufn-2 {the untied point of A = 0, TE_B = 1 floats Z and leaves N2 unstressed} -body {
    lassign [step1 sg13g2_ebufn_2] netlist states
    set untied [dict get $states states {0 1} untied nets]
    list [format %.2f [dict get $untied Z]] \
        [tidemark::stress::stressed [dict get $netlist devices N2] $untied [dict get $states vdd]]
} -result {0.63 0}

# NAND3B_1
# N2 is gated by B and sits between N1 (gated by net1, the inverse of A_N)
# above and N3 (gated by C) below. With B = 1 its source is low when C = 1,
# or when A_N = 1 turns N1 off and the stack floats low (0.22 V). With
# A_N = 0 and C = 0, N1 pulls the stack up to about 1 V. Its stressed states
# are therefore (A_N B C) = 011, 110 and 111.
proc nand3b_expected {pAN pB pC} {
    set total 0.0
    foreach {aN b c} {0 1 1 1 1 0 1 1 1} {
        set weight 1.0
        foreach value [list $aN $b $c] p [list $pAN $pB $pC] {
            set weight [expr {$weight * ($value ? $p : 1.0 - $p)}]
        }
        set total [expr {$total + $weight}]
    }
    return $total
}

test stress-nand3b-1 {MN2 of nand3b_1 against its duty worked out from the states, p(A_N) = 0.9 and p(B) = 0.1, and swapped} -body {
    set one [dict get [stress_map sg13g2_nand3b_1 {A_N 0.9 B 0.1}] N2]
    set two [dict get [stress_map sg13g2_nand3b_1 {A_N 0.1 B 0.9}] N2]
    list [lmap entry [dict get $one stressed] {tidemark::stress::point_text $entry}] \
        [expr {abs([dict get $one duty] - [nand3b_expected 0.9 0.1 0.5]) < 1e-12}] \
        [expr {abs([dict get $two duty] - [nand3b_expected 0.1 0.9 0.5]) < 1e-12}] \
        [format "%.3f %.3f" [dict get $one duty] [dict get $two duty]]
} -result {{{A_N=0 B=1 C=1} {A_N=1 B=1 C=0} {A_N=1 B=1 C=1}} 1 1 {0.095 0.495}}

# STRESS COMMAND
# Each failing case must leave the earlier stress map and report exactly as
# they were. The report goes to a scratch folder through TIDEMARK_REPORTS.
proc planted_report {name} {
    set folder [file join $::scratch reports]
    set ::env(TIDEMARK_REPORTS) $folder
    set path [file join $folder $name]
    tidemark::write_file $path "an earlier report\n"
    return $path
}

proc earlier_stress {} {
    step1 sg13g2_inv_1
    return [tidemark::store::write stress sg13g2_inv_1 typ_1p20V_25C fresh \
        {cell sg13g2_inv_1 corner typ_1p20V_25C vdd 1.2 probabilities {A 0.5} devices {}}]
}

# {exit, message, stress map untouched, report untouched}
proc refused {args} {
    set map [earlier_stress]
    set report [planted_report stress_typ_1p20V_25C.txt]
    set before [tidemark::read_file $map]
    lassign [run_tidemark stress {*}$args] code output
    list $code [string map [list $::scratch SCRATCH] $output] \
        [expr {[file exists $map] && [tidemark::read_file $map] eq $before}] \
        [string equal [tidemark::read_file $report] "an earlier report\n"]
}

proc config_with {line} {
    set folder [config_copy [file join $::scratch config]]
    set path [file join $folder bti.tcl]
    set text [regsub -line {^set input_probability .*$} [tidemark::read_file $path] $line]
    tidemark::write_file $path $text
    set ::env(TIDEMARK_CONFIG) $folder
}

proc end_command {} {
    unset -nocomplain ::env(TIDEMARK_REPORTS) ::env(TIDEMARK_CONFIG)
    file delete -force [file join $::scratch reports] [file join $::scratch config]
}

test stress-command-1 {the stress step on a scratch build writes the stress map and leaves reports/ alone} -body {
    step1 sg13g2_inv_1
    set report [file join $::tidemark::home reports stress_typ_1p20V_25C.txt]
    set before [tidemark::read_file $report]
    lassign [run_tidemark stress --corner typ_1p20V_25C --probability A=0.25 sg13g2_inv_1] code output
    list $code [dict get [tidemark::store::read stress sg13g2_inv_1 typ_1p20V_25C fresh] devices P0 duty] \
        [string equal $before [tidemark::read_file $report]]
} -result {0 0.75 1}

test stress-command-2 {a passing run writes its report where TIDEMARK_REPORTS says, naming the configuration} -body {
    set report [planted_report stress_typ_1p20V_25C.txt]
    lassign [run_tidemark stress --probability A=0.25 sg13g2_inv_1] code output
    set text [tidemark::read_file $report]
    list $code [string match "Stress map at typ_1p20V_25C, made by 'bin/tidemark stress --corner typ_1p20V_25C --probability A=0.25 sg13g2_inv_1' at commit *" $text] \
        [regexp {are assumed values \(config/bti.tcl\)} $text] [regexp -line {^sg13g2_inv_1 P0   pmos duty 0.75 } $text]
} -cleanup {
    end_command
} -result {0 1 1 1}

test stress-command-3 {a --probability pin that no cell given has fails and writes nothing} -body {
    refused --probability Q=0.3 sg13g2_inv_1
} -cleanup {
    end_command
} -result {1 {tidemark stress: --probability Q: no cell given has an input Q} 1 1}

test stress-command-4 {a pin given twice fails in either order and writes nothing} -body {
    list [refused --probability A=0.2 --probability A=0.9 sg13g2_inv_1] \
        [refused --probability A=0.9 --probability A=0.2 sg13g2_inv_1]
} -cleanup {
    end_command
} -result {{1 {tidemark stress: --probability A is given twice (0.2 and 0.9)} 1 1} {1 {tidemark stress: --probability A is given twice (0.9 and 0.2)} 1 1}}

test stress-command-5 {a configured cell that the corner table lacks fails naming it, and nothing is written} -body {
    config_with {set input_probability {sg13g2_invx_1 {A 0.9}}}
    refused sg13g2_inv_1
} -cleanup {
    end_command
} -result {1 {tidemark stress: configuration SCRATCH/config/bti.tcl: input_probability: sg13g2_invx_1 is not a cell of SCRATCH/config/corners.tcl} 1 1}

test stress-command-6 {a configured pin that is not an input names the file read, and nothing is written} -body {
    config_with {set input_probability {sg13g2_inv_1 {Y 0.3}}}
    refused sg13g2_inv_1
} -cleanup {
    end_command
} -result {1 {tidemark stress: sg13g2_inv_1: SCRATCH/config/bti.tcl gives a probability for Y, which is not an input (A)} 1 1}

test stress-command-7 {a states file cut at a line end fails with its path, and the cell keeps no stress map} -setup {
    step1 sg13g2_inv_1
    set states [tidemark::store::path states sg13g2_inv_1 typ_1p20V_25C fresh]
    file copy -force $states $states.whole
} -body {
    set report [planted_report stress_typ_1p20V_25C.txt]
    earlier_stress
    set lines [split [string trimright [tidemark::read_file $states] \n] \n]
    tidemark::write_file $states [join [lrange $lines 0 end-2] \n]\n
    lassign [run_tidemark stress sg13g2_inv_1] code output
    list $code [string map [list $scratch SCRATCH] $output] \
        [file exists [tidemark::store::path stress sg13g2_inv_1 typ_1p20V_25C fresh]] \
        [string equal [tidemark::read_file $report] "an earlier report\n"]
} -cleanup {
    file rename -force $states.whole $states
    end_command
} -result {1 {tidemark stress: file SCRATCH/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/states.dict is cut short: its last line is not 'end states'} 0 1}

test stress-command-8 {an option without its value names the option} -body {
    lassign [run_tidemark stress --corner] code output
    list $code [string match usage:* $output] [lindex [split $output \n] end]
} -result {2 1 {tidemark stress: --corner needs a value}}

# AGE COMMAND
# inv_1 with A always high: the NMOS is stressed always and the PMOS never,
# so the netlist gets one source, and the PMOS keeps its kit line.
proc inverter_stress {} {
    set devices [stress_map sg13g2_inv_1 {A 1}]
    tidemark::store::write stress sg13g2_inv_1 typ_1p20V_25C fresh \
        [dict create cell sg13g2_inv_1 corner typ_1p20V_25C vdd 1.2 probabilities {A 1.0} devices $devices]
}

# Variants of inv_1 at typ_1p20V_25C that hold a shift record or a netlist
proc aged_variants {} {
    set found {}
    foreach path [glob -nocomplain -directory $::scratch cells/sg13g2_inv_1/typ_1p20V_25C/*/shift.dict \
            netlists/typ_1p20V_25C_*/sg13g2_inv_1.sp] {
        if {[regexp {/typ_1p20V_25C/([^/]+)/shift.dict$} $path -> variant]
                || [regexp {/typ_1p20V_25C_([^/]+)/sg13g2_inv_1.sp$} $path -> variant]} {
            lappend found $variant
        }
    }
    lsort -unique $found
}

proc clear_aged {} {
    foreach variant [aged_variants] {
        file delete [tidemark::store::path shift sg13g2_inv_1 typ_1p20V_25C $variant] \
            [tidemark::store::path spice sg13g2_inv_1 typ_1p20V_25C $variant]
    }
}

proc header_line {variant} {
    lindex [split [tidemark::read_file [tidemark::store::read spice sg13g2_inv_1 typ_1p20V_25C $variant]] \n] 2
}

test stress-age-1 {age writes the shift record and an aged netlist with one source} -body {
    inverter_stress
    lassign [run_tidemark age --corner typ_1p20V_25C --years 10 sg13g2_inv_1] code output
    set record [tidemark::store::read shift sg13g2_inv_1 typ_1p20V_25C 10y]
    set text [tidemark::read_file [tidemark::store::read spice sg13g2_inv_1 typ_1p20V_25C 10y]]
    set static [tidemark::bti::shift [tidemark::bti::parameters] nmos 1 10 25]
    list $code [dict get $record age] [dict get $record temperature] [dict get $record extrapolated] \
        [dict get $record devices P0 shift] [expr {[dict get $record devices N0 shift] == $static}] \
        [regexp -all {VBTI_} $text] [regexp -line {^XP0 Y A VDD VDD } $text] \
        [regexp -line "^VBTI_N0 bti_N0 A dc [format %.6g [expr {-$static}]]\$" $text] \
        [file tail [file dirname [tidemark::store::path spice sg13g2_inv_1 typ_1p20V_25C 10y]]]
} -cleanup {
    clear_aged
} -result {0 10 25 0 0.0 1 1 1 1 typ_1p20V_25C_10y}

test stress-age-2 {age without a stress map fails naming the file} -body {
    run_tidemark age --corner typ_1p20V_25C --years 1 sg13g2_buf_8
} -match glob -result {1 {tidemark age: file */sg13g2_buf_8/typ_1p20V_25C/fresh/stress.dict is missing}}

test stress-age-3 {a negative age fails} -body {
    run_tidemark age --corner typ_1p20V_25C --years -1 sg13g2_inv_1
} -result {1 {tidemark age: --years -1 is a negative age}}

test stress-age-4 {age without --years fails} -body {
    run_tidemark age --corner typ_1p20V_25C sg13g2_inv_1
} -result {1 {tidemark age: no age given (--years)}}

# Each record and netlist header must hold its own age, and the shifts
# scale by 10^(1/6) between them.
test stress-age-5 {two ages in one run each write their own variant with their own age} -body {
    inverter_stress
    lassign [run_tidemark age --years 1 --years 10 sg13g2_inv_1] code output
    set one [tidemark::store::read shift sg13g2_inv_1 typ_1p20V_25C 1y]
    set ten [tidemark::store::read shift sg13g2_inv_1 typ_1p20V_25C 10y]
    set ratio [expr {[dict get $ten devices N0 shift] / [dict get $one devices N0 shift]}]
    list $code [aged_variants] [dict get $one age] [dict get $ten age] \
        [expr {abs($ratio / pow(10.0, 1.0 / 6.0) - 1) < 1e-9}] \
        [regexp -inline {^\* \S+ years at \S+ C\.} [header_line 1y]] \
        [regexp -inline {^\* \S+ years at \S+ C\.} [header_line 10y]]
} -cleanup {
    clear_aged
} -result {0 {10y 1y} 1 10 1 {{* 1 years at 25 C.}} {{* 10 years at 25 C.}}}

test stress-age-6 {two ages of one variant name fail and write nothing, two close ones keep apart} -body {
    inverter_stress
    set same [run_tidemark age --years 3 --years 3.0 sg13g2_inv_1]
    set none [aged_variants]
    lassign [run_tidemark age --years 3 --years 3.0000001 sg13g2_inv_1] code
    list $same $none $code [aged_variants] \
        [dict get [tidemark::store::read shift sg13g2_inv_1 typ_1p20V_25C 3y] age] \
        [dict get [tidemark::store::read shift sg13g2_inv_1 typ_1p20V_25C 3p0000001y] age]
} -cleanup {
    clear_aged
} -result {{1 {tidemark age: --years 3 and --years 3.0 are one age, which names the variant 3y}} {} 0 {3p0000001y 3y} 3 3.0000001}

test stress-age-7 {an age in exponent form fails naming --years, before anything is written} -body {
    inverter_stress
    list [run_tidemark age --years 1 --years 1e20 sg13g2_inv_1] [run_tidemark age --years 1e-7 sg13g2_inv_1] \
        [run_tidemark vth --years 1e-7 sg13g2_inv_1] [aged_variants]
} -result {{1 {tidemark age: --years '1e20' is not a plain decimal number of years (such as 10 or 0.5)}} {1 {tidemark age: --years '1e-7' is not a plain decimal number of years (such as 10 or 0.5)}} {1 {tidemark vth: --years '1e-7' is not a plain decimal number of years (such as 10 or 0.5)}} {}}

test stress-age-8 {an age past 10 years is computed and flagged in the record and the netlist} -body {
    inverter_stress
    lassign [run_tidemark age --years 12 sg13g2_inv_1] code output
    set record [tidemark::store::read shift sg13g2_inv_1 typ_1p20V_25C 12y]
    set text [tidemark::read_file [tidemark::store::read spice sg13g2_inv_1 typ_1p20V_25C 12y]]
    list $code [dict get $record extrapolated] [dict get $record extrapolations] \
        [regexp -line {^\* 12 years lies past the documents' 10 years, so every shift is an extrapolation$} $text] \
        [expr {[dict get $record devices N0 shift] > 0}]
} -cleanup {
    clear_aged
} -result {0 1 {{12 years lies past the documents' 10 years, so every shift is an extrapolation}} 1 1}

test stress-age-9 {a stress map without its devices fails naming the file and key, and the earlier variant is gone} -body {
    inverter_stress
    run_tidemark age --years 10 sg13g2_inv_1
    tidemark::store::write stress sg13g2_inv_1 typ_1p20V_25C fresh {cell sg13g2_inv_1 corner typ_1p20V_25C vdd 1.2 probabilities {A 1.0}}
    lassign [run_tidemark age --years 10 sg13g2_inv_1] code output
    list $code [string map [list $scratch SCRATCH] $output] [aged_variants]
} -cleanup {
    clear_aged
} -result {1 {tidemark age: file SCRATCH/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/stress.dict has no key devices, which every stress file must hold} {}}

test stress-age-10 {a device of the stress map without its duty fails naming the file and the device} -body {
    tidemark::store::write stress sg13g2_inv_1 typ_1p20V_25C fresh \
        {cell sg13g2_inv_1 corner typ_1p20V_25C vdd 1.2 probabilities {A 1.0} devices {N0 {type nmos}}}
    lassign [run_tidemark age --years 10 sg13g2_inv_1] code output
    list $code [string map [list $scratch SCRATCH] $output] [aged_variants]
} -cleanup {
    clear_aged
} -result {1 {tidemark age: file SCRATCH/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/stress.dict: device N0 has no type and duty: 'type nmos'} {}}

unset env(TIDEMARK_BUILD)
file delete -force $scratch
cleanupTests
