package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

source [file join $here support.tcl]
set scratch [scratch bti]
file delete -force $scratch

# Our own constants for the closed-form checks, kept apart from the model's
set testEa 0.49
set testK 8.617333262e-5
set testYear [expr {365.25 * 24 * 3600}]

proc parameters {} {
    return [dict create A_nbti 0.001 A_pbti 0.0004 T0 1e-8 R 0.25 input_probability {}]
}

# CONFIGURATION
# Each case edits one line of a scratch copy of config/bti.tcl.
proc edited_config {pattern replacement} {
    set folder [config_copy [file join $::scratch config]]
    set path [file join $folder bti.tcl]
    set text [tidemark::read_file $path]
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    tidemark::write_file $path $text
    return $folder
}

proc read_edited {pattern replacement} {
    set ::env(TIDEMARK_CONFIG) [edited_config $pattern $replacement]
    try {
        return [tidemark::bti::parameters]
    } finally {
        unset ::env(TIDEMARK_CONFIG)
    }
}

test bti-config-1 {the committed parameters are positive numbers} -body {
    set parameters [tidemark::bti::parameters]
    list [lsort [dict keys $parameters]] [dict get $parameters input_probability] \
        [expr {[dict get $parameters A_nbti] > [dict get $parameters A_pbti]}]
} -result {{A_nbti A_pbti R T0 input_probability} {} 1}

test bti-config-2 {a missing key fails naming it} -body {
    read_edited {^set T0 .*$} {}
} -returnCodes error -match glob -result {configuration */bti.tcl: T0 is not set}

test bti-config-3 {a value with a unit fails naming the key} -body {
    read_edited {^set A_nbti .*$} {set A_nbti 0.96mV}
} -returnCodes error -match glob -result {configuration */bti.tcl: A_nbti '0.96mV' is not a positive number}

test bti-config-4 {a zero value fails naming the key} -body {
    read_edited {^set R .*$} {set R 0}
} -returnCodes error -match glob -result {configuration */bti.tcl: R '0' is not a positive number}

test bti-config-5 {a negative value fails naming the key} -body {
    read_edited {^set A_pbti .*$} {set A_pbti -0.00032}
} -returnCodes error -match glob -result {configuration */bti.tcl: A_pbti '-0.00032' is not a positive number}

test bti-config-6 {an empty value fails naming the key} -body {
    read_edited {^set T0 .*$} {set T0 {}}
} -returnCodes error -match glob -result {configuration */bti.tcl: T0 '' is not a positive number}

test bti-config-7 {a probability just past 1 fails naming the cell and pin} -body {
    read_edited {^set input_probability .*$} {set input_probability {sg13g2_inv_1 {A 1.001}}}
} -returnCodes error -match glob -result {configuration */bti.tcl: input_probability: sg13g2_inv_1 A: '1.001' is not a probability from 0 to 1}

test bti-config-8 {per-cell probabilities at both limits are read} -body {
    dict get [read_edited {^set input_probability .*$} {set input_probability {sg13g2_nand2_1 {A 0 B 1}}}] input_probability
} -result {sg13g2_nand2_1 {A 0.0 B 1.0}}

test bti-config-9 {a cell that the corner table lacks fails naming the cell} -body {
    read_edited {^set input_probability .*$} {set input_probability {sg13g2_invx_1 {A 0.9}}}
} -returnCodes error -match glob -result {configuration */bti.tcl: input_probability: sg13g2_invx_1 is not a cell of */config/corners.tcl}

test bti-config-10 {a pin or a cell given twice fails, whichever value comes first} -body {
    set result {}
    foreach line {
        {set input_probability {sg13g2_nand2_1 {A 0.2 A 0.9}}}
        {set input_probability {sg13g2_nand2_1 {A 0.9 A 0.2}}}
        {set input_probability {sg13g2_nand2_1 {A 0.2} sg13g2_nand2_1 {B 0.9}}}
    } {
        catch {read_edited {^set input_probability .*$} $line} message
        lappend result [regsub {^configuration .*/bti.tcl: } $message {}]
    }
    set result
} -result {{input_probability: sg13g2_nand2_1 A is given twice} {input_probability: sg13g2_nand2_1 A is given twice} {input_probability: sg13g2_nand2_1 is given twice}}

# AGE AND TEMPERATURE
test bti-age-1 {a negative age fails} -body {
    tidemark::bti::shift [parameters] pmos 1 -0.001 25
} -returnCodes error -result {age -0.001 years is negative}

test bti-age-2 {an age that is not a number fails} -body {
    tidemark::bti::shift [parameters] pmos 1 10y 25
} -returnCodes error -result {age '10y' is not a number of years}

test bti-age-3 {age 0 gives no shift} -body {
    tidemark::bti::shift [parameters] pmos 1 0 125
} -result 0.0

test bti-age-4 {variant names of ages} -body {
    lmap years {1 10 0.5 10.0 0 0.0 3.0000001 12.250} {tidemark::bti::variant $years}
} -result {1y 10y 0p5y 10y 0y 0y 3p0000001y 12p25y}

# The name must give back exactly the age it was made from, so two ages
# that differ in their last decimal never share one.
test bti-age-5 {each variant name gives back its age exactly} -body {
    lmap years {0 1 10 0.5 3 3.0000001 100000000000000000000 0.000001} {
        set back [tidemark::bti::years [tidemark::bti::variant $years]]
        list $back [expr {$back eq $years}]
    }
} -result {{0 1} {1 1} {10 1} {0.5 1} {3 1} {3.0000001 1} {100000000000000000000 1} {0.000001 1}}

test bti-age-6 {an age that is not a plain decimal fails naming the option} -body {
    lmap text {1e-7 1e20 -1 .5 010 10y {} 0x10 10.} {
        catch {tidemark::bti::variant $text --years} message
        set message
    }
} -result {{--years '1e-7' is not a plain decimal number of years (such as 10 or 0.5)} {--years '1e20' is not a plain decimal number of years (such as 10 or 0.5)} {--years -1 is a negative age} {--years '.5' is not a plain decimal number of years (such as 10 or 0.5)} {--years '010' is not a plain decimal number of years (such as 10 or 0.5)} {--years '10y' is not a plain decimal number of years (such as 10 or 0.5)} {--years '' is not a plain decimal number of years (such as 10 or 0.5)} {--years '0x10' is not a plain decimal number of years (such as 10 or 0.5)} {--years '10.' is not a plain decimal number of years (such as 10 or 0.5)}}

test bti-age-7 {a variant name that names no age fails} -body {
    lmap variant {fresh 10 1p0y 01y 0p5 p5y 1p5yy} {
        catch {tidemark::bti::years $variant} message
        set message
    }
} -result {{variant 'fresh' names no age} {variant '10' names no age} {variant '1p0y' names no age} {variant '01y' names no age} {variant '0p5' names no age} {variant 'p5y' names no age} {variant '1p5yy' names no age}}

# The documents run to 10 years, and the corner table from -40 to 125 C.
test bti-age-8 {an age just past 10 years is flagged, as a temperature past 125 C is} -body {
    lmap {years celsius} {10 125 10.001 125 10 125.01 12 150 0 -40} {
        tidemark::bti::extrapolations $years $celsius
    }
} -result {{} {{10.001 years lies past the documents' 10 years, so every shift is an extrapolation}} {{125.01 C lies outside -40 to 125 C, so every shift is an extrapolation}} {{150 C lies outside -40 to 125 C, so every shift is an extrapolation} {12 years lies past the documents' 10 years, so every shift is an extrapolation}} {}}

test bti-temp-1 {absolute zero and below fail} -body {
    list [catch {tidemark::bti::shift [parameters] nmos 1 1 -273.15} one] $one \
        [catch {tidemark::bti::shift [parameters] nmos 1 1 -300} two] $two
} -result {1 {temperature -273.15 C is at or below absolute zero} 1 {temperature -300 C is at or below absolute zero}}

test bti-temp-2 {150 C computes and is flagged} -body {
    list [expr {[tidemark::bti::shift [parameters] pmos 1 10 150] > [tidemark::bti::shift [parameters] pmos 1 10 125]}] \
        [tidemark::bti::extrapolated 150]
} -result {1 1}

test bti-temp-3 {the range ends are not flagged and just past them is} -body {
    lmap celsius {-40 125 -40.01 125.01} {tidemark::bti::extrapolated $celsius}
} -result {0 0 1 1}

# DUTY
test bti-duty-1 {duty 0 gives exactly no shift} -body {
    list [tidemark::bti::shift [parameters] pmos 0 10 125] [tidemark::bti::shift [parameters] nmos 0.0 10 125]
} -result {0.0 0.0}

test bti-duty-2 {duty 1 gives the full static shift A (C t)^(1/6)} -body {
    set kelvin [expr {125 + 273.15}]
    set C [expr {exp(-$testEa / ($testK * $kelvin)) / 1e-8}]
    set static [expr {0.001 * pow($C * 10 * $testYear, 1.0 / 6.0)}]
    set shift [tidemark::bti::shift [parameters] pmos 1 10 125]
    expr {abs($shift / $static - 1) < 1e-9}
} -result 1

test bti-duty-3 {duty just past 1 and just below 0 fail} -body {
    list [catch {tidemark::bti::shift [parameters] pmos 1.0001 1 25} one] $one \
        [catch {tidemark::bti::shift [parameters] nmos -0.0001 1 25} two] $two
} -result {1 {duty '1.0001' is not a fraction from 0 to 1} 1 {duty '-0.0001' is not a fraction from 0 to 1}}

test bti-duty-4 {a lower duty shifts less, by exp(-R (1 - duty) / duty)} -body {
    set half [tidemark::bti::shift [parameters] nmos 0.5 10 25]
    set full [tidemark::bti::shift [parameters] nmos 1 10 25]
    expr {abs($half / $full - exp(-0.25)) < 1e-9}
} -result 1

test bti-duty-5 {the NMOS takes A_pbti and the PMOS A_nbti} -body {
    format %.6f [expr {[tidemark::bti::shift [parameters] nmos 1 10 25] / [tidemark::bti::shift [parameters] pmos 1 10 25]}]
} -result 0.400000

# CLOSED FORM
# The ratios come from our own constants, so a wrong exponent or activation
# energy in the model shows here.
test bti-form-1 {ten years against one is 10^(1/6) to 0.1%} -body {
    set ratio [expr {[tidemark::bti::shift [parameters] pmos 1 10 25] / [tidemark::bti::shift [parameters] pmos 1 1 25]}]
    set expected [expr {pow(10.0, 1.0 / 6.0)}]
    list [expr {abs($ratio / $expected - 1) < 0.001}] [format %.4f $expected]
} -result {1 1.4678}

test bti-form-2 {125 C against 25 C is the Arrhenius ratio to the 1/6 to 0.1%} -body {
    set ratio [expr {[tidemark::bti::shift [parameters] nmos 0.7 1 125] / [tidemark::bti::shift [parameters] nmos 0.7 1 25]}]
    set hot [expr {exp(-$testEa / ($testK * 398.15))}]
    set room [expr {exp(-$testEa / ($testK * 298.15))}]
    set expected [expr {pow($hot / $room, 1.0 / 6.0)}]
    list [expr {abs($ratio / $expected - 1) < 0.001}] [format %.4f $expected]
} -result {1 2.2219}

test bti-form-3 {the committed parameters give about 50 mV and a third of it at 125 C in 10 years} -body {
    set parameters [tidemark::bti::parameters]
    set pmos [tidemark::bti::shift $parameters pmos 1 10 125]
    set nmos [tidemark::bti::shift $parameters nmos 1 10 125]
    list [expr {abs($pmos - 0.050) < 0.001}] [format %.3f [expr {$pmos / $nmos}]]
} -result {1 3.000}

# AGED NETLIST
# ebufn_2: P3 and N2 share the gate net1, N0 stays fresh.
test bti-netlist-1 {shifted devices get bti_ gate nodes and weakening sources} -body {
    set netlist [tidemark::cdl::load sg13g2_ebufn_2]
    set text [tidemark::bti::aged_spice $netlist {P3 0.012 N2 0.004 N0 0.0}]
    set lines [split $text \n]
    set found {}
    foreach name {P3 N2 N0} {
        set at [lsearch -glob $lines "X$name *"]
        lappend found [lrange [lindex $lines $at] 0 5] [lindex $lines $at+1]
    }
    list $found [regexp -all {VBTI_} $text]
} -result {{{XP3 Z bti_P3 net2 VDD sg13_lv_pmos} {VBTI_P3 bti_P3 net1 dc 0.012} {XN2 Z bti_N2 net4 VSS sg13_lv_nmos} {VBTI_N2 bti_N2 net1 dc -0.004} {XN0 net1 A VSS VSS sg13_lv_nmos} {XP2 net2 TE_B VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06 m=1}} 2}

test bti-netlist-2 {a device without shift keeps its kit line exactly} -body {
    set netlist [tidemark::cdl::load sg13g2_ebufn_2]
    set text [tidemark::bti::aged_spice $netlist {P3 0.012}]
    set kit [lsearch -inline -glob [split [dict get $netlist spice] \n] "XN0 *"]
    expr {[lsearch -exact [split $text \n] $kit] >= 0}
} -result 1

test bti-netlist-3 {the sign follows the type, not the sign of the value given} -body {
    set netlist [tidemark::cdl::load sg13g2_inv_1]
    set text [tidemark::bti::aged_spice $netlist {P0 -0.0123456789 N0 0.0012345}]
    lsort [regexp -all -inline -line {^VBTI_.*$} $text]
} -result {{VBTI_N0 bti_N0 A dc -0.0012345} {VBTI_P0 bti_P0 A dc 0.0123457}}

test bti-netlist-5 {notes go into the header as comment lines, before the subcircuit} -body {
    set netlist [tidemark::cdl::load sg13g2_inv_1]
    set text [tidemark::bti::aged_spice $netlist {P0 0.01} {{150 C is an extrapolation} {A and T0 are assumed}}]
    lrange [split $text \n] 1 3
} -result {{* 150 C is an extrapolation} {* A and T0 are assumed} {.subckt sg13g2_inv_1 Y A VDD VSS}}

test bti-netlist-4 {a shift for a device the netlist lacks fails} -body {
    tidemark::bti::aged_spice [tidemark::cdl::load sg13g2_inv_1] {P7 0.01}
} -returnCodes error -result {sg13g2_inv_1: device P7 has a shift but no line in the netlist}

file delete -force $scratch
cleanupTests
