package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark

source [file join $here support.tcl]
set scratch [scratch vth]
file delete -force $scratch
set env(TIDEMARK_BUILD) $scratch

set inverter {N0 {type nmos duty 1 shift 0.004} P0 {type pmos duty 1 shift 0.012}}

proc case {name} {
    return [file join $::here cases $name]
}

# An aged netlist text written to the scratch folder
proc aged_file {name text} {
    set path [file join $::scratch cases $name]
    tidemark::write_file $path $text
    return $path
}

proc millivolts {values} {
    return [lmap value $values {format %.4f [expr {$value * 1e3}]}]
}

# REAL RUNS
# The three sessions run once, together through the pool, for the tests
# below that read them. The test files share one interpreter, so the result
# has a name of its own.
unset -nocomplain ::vth_outcomes
proc real_runs {} {
    if {[info exists ::vth_outcomes]} {
        return $::vth_outcomes
    }
    set widths {}
    foreach name {P1 P2 P3} {
        dict set widths $name {type pmos duty 1 shift 0.01}
    }
    foreach name {N1 N2 N3} {
        dict set widths $name {type nmos duty 1 shift 0.01}
    }
    set jobs [list \
        [tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C 10y [case vth_inv_1.sp] $::inverter] \
        [tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C wrong_sign [case vth_inv_1_wrong_sign.sp] $::inverter] \
        [tidemark::vth::prepare vth_widths typ_1p20V_25C 10y [case vth_widths.sp] $widths]]
    set runs [tidemark::pool::run [lmap job $jobs {dict get $job dir}]]
    set ::vth_outcomes {}
    foreach job $jobs {
        lassign [dict get $runs [dict get $job dir]] code output
        lappend ::vth_outcomes [tidemark::vth::finish $job $code $output]
    }
    return $::vth_outcomes
}

# CHECK LIMITS
test vth-check-1 {0.5 mV between extracted and applied, just inside and just past on both sides} -body {
    lmap extracted {0.01249 0.01251 0.01151 0.01149} {tidemark::vth::difference_ok 0.012 $extracted}
} -result {1 0 1 0}

test vth-check-2 {the sign is judged only above 1 mV applied} -body {
    list [tidemark::vth::sign_ok 0.0009 -0.0002] [tidemark::vth::sign_ok 0.0011 -0.0002] \
        [tidemark::vth::sign_ok 0.0011 0.0002] [tidemark::vth::sign_ok 0.012 0.0]
} -result {1 0 1 0}

# Below 1 mV a wrong sign still fails on the difference, so the sign rule
# never fails a device alone.
test vth-check-3 {the verdict names each failing device with its applied and extracted shift} -body {
    tidemark::vth::verdict cell {
        A {type pmos applied 0.0009 extracted -0.0002}
        B {type nmos applied 0.0011 extracted -0.0002}
        C {type pmos applied 0.012 extracted 0.01249}
        D {type nmos applied 0.0004 extracted 0.0001}
    }
} -result {{cell: pmos A applied 0.900 mV, extracted -0.200 mV: differs by more than 0.5 mV} {cell: nmos B applied 1.100 mV, extracted -0.200 mV: differs by more than 0.5 mV and moves the wrong way}}

test vth-worst-1 {the device furthest from its applied shift, in both orders and either sign} -body {
    set first {A {applied 0.01 extracted 0.0102}}
    set second {B {applied 0.01 extracted 0.0097}}
    list [tidemark::vth::worst [dict create one $first two $second]] \
        [tidemark::vth::worst [dict create two $second one $first]]
} -match glob -result {{-0.000299999999999* two B} {-0.000299999999999* two B}}

# INTERPOLATION
test vth-crossing-1 {off the grid, in the last interval and at both ends, rising and falling} -body {
    set volts {0 0.001 0.002 0.003}
    list [tidemark::vth::crossing $volts {1 2 4 8} 3] \
        [tidemark::vth::crossing $volts {1 2 4 8} 6] \
        [tidemark::vth::crossing $volts {3 4 5 6} 3] \
        [tidemark::vth::crossing $volts {1 2 4 6} 6] \
        [tidemark::vth::crossing $volts {8 4 2 1} 3] \
        [tidemark::vth::crossing $volts {8 4 2 1} 1.5] \
        [tidemark::vth::crossing $volts {8 4 2 1} 8] \
        [tidemark::vth::crossing $volts {8 4 2 1} 1]
} -result {0.0015 0.0025 0 0.003 0.0015 0.0025 0 0.003}

test vth-crossing-2 {a level never reached fails} -body {
    tidemark::vth::crossing {0 0.001 0.002} {1 2 4} 5
} -returnCodes error -result {the current never reaches 5 A between 0 and 0.002 V}

test vth-crossing-3 {a level crossed twice fails} -body {
    tidemark::vth::crossing {0 0.001 0.002} {1 4 1} 3
} -returnCodes error -result {the current crosses 3 A 2 times, at 0.000667, 0.001333 V}

test vth-crossing-4 {voltages and currents of unequal count fail} -body {
    tidemark::vth::crossing {0 0.001 0.002} {1 4} 3
} -returnCodes error -result {a sweep of 3 voltages and 2 currents has no crossing}

# RESULT LINES
set device {N0 {type nmos}}
set good "TM columns N0:aged N0:fresh\nTM point 0 1e-9 2e-9\nTM point 0.001 -2e-9 4e-9\nTM point 0.002 4e-9 8e-9\n"

test vth-sweep-1 {every point is read, currents as magnitudes} -body {
    tidemark::vth::sweep $good $device 0.002
} -result {gate {0.0 0.001 0.002} N0:aged {1e-9 2e-9 4e-9} N0:fresh {2e-9 4e-9 8e-9}}

test vth-sweep-2 {a missing point line fails} -body {
    tidemark::vth::sweep [string map {"TM point 0.001 -2e-9 4e-9\n" ""} $good] $device 0.002
} -returnCodes error -result {the sweep output has 2 points, not 3}

test vth-sweep-3 {a garbled value fails} -body {
    tidemark::vth::sweep [string map {4e-9\n nan\n} $good] $device 0.002
} -returnCodes error -result {sweep value 'nan' is not a number}

test vth-sweep-4 {a point short of a value fails} -body {
    tidemark::vth::sweep [string map {"0.001 -2e-9 4e-9" "0.001 -2e-9"} $good] $device 0.002
} -returnCodes error -result {sweep point 'point 0.001 -2e-9' has 1 values for 2 columns}

test vth-sweep-5 {a missing column line fails} -body {
    tidemark::vth::sweep [string map {"TM columns N0:aged N0:fresh\n" ""} $good] $device 0.002
} -returnCodes error -result {the sweep output has a point before its column line}

test vth-sweep-6 {a point off the 1 mV grid fails} -body {
    tidemark::vth::sweep [string map {"TM point 0.002" "TM point 0.0025"} $good] $device 0.002
} -returnCodes error -result {sweep point 2 is at 0.0025 V, not 0.002 V}

# AGED NETLIST
test vth-netlist-1 {a shifted device without its VBTI_ line fails} -body {
    set text [regsub -line {^VBTI_P0 .*$\n} [tidemark::read_file [case vth_inv_1.sp]] {}]
    tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C 10y [aged_file no_source.sp $text] $inverter
} -returnCodes error -result {sg13g2_inv_1: the aged netlist has no VBTI_P0 line for shifted device P0}

test vth-netlist-2 {a shifted device whose gate is still the driving net fails} -body {
    set text [string map {"XP0 Y bti_P0" "XP0 Y A"} [tidemark::read_file [case vth_inv_1.sp]]]
    tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C 10y [aged_file old_gate.sp $text] $inverter
} -returnCodes error -result {sg13g2_inv_1: device P0 has gate A in the aged netlist, not bti_P0}

test vth-netlist-3 {a source on a device the record leaves unshifted is measured against zero} -body {
    set job [tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C 10y [case vth_inv_1.sp] \
        {N0 {type nmos duty 0 shift 0} P0 {type pmos duty 1 shift 0.012}}]
    dict map {name device} [dict get $job devices] {dict get $device shift}
} -result {N0 0.0 P0 0.012}

test vth-netlist-4 {a type that differs between record and netlist fails} -body {
    tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C 10y [case vth_inv_1.sp] \
        {N0 {type pmos duty 1 shift 0.004} P0 {type pmos duty 1 shift 0.012}}
} -returnCodes error -result {sg13g2_inv_1: device N0 is nmos in the aged netlist and pmos in the shift record}

test vth-netlist-5 {a garbled shift record fails} -body {
    tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C 10y [case vth_inv_1.sp] {N0 {type nmos duty 1}}
} -returnCodes error -result {sg13g2_inv_1: the shift record of N0 is garbled: 'type nmos duty 1'}

test vth-netlist-6 {the deck copies the written device and source lines, renaming only their nodes} -body {
    set job [tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C 10y [case vth_inv_1_wrong_sign.sp] $inverter]
    set deck [tidemark::read_file [file join [dict get $job dir] deck.sp]]
    regexp -all -inline -line {^(?:XP0|VBTI_P0|XFRESH_P0|VDA_P0) .*$} $deck
} -result {{XP0 da_p0 bti_P0 hi hi sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1} {VBTI_P0 bti_P0 gate dc -0.012} {XFRESH_P0 df_p0 gate hi hi sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1} {VDA_P0 da_p0 0 1.15}}

# A device with no shift keeps its kit line and gets no source, so the step
# must not ask for one.
test vth-netlist-7 {a device whose record shift is exactly 0 and that keeps its kit line is not measured} -body {
    set job [tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C 10y [case vth_inv_1_p0_only.sp] \
        {N0 {type nmos duty 0 shift 0.0} P0 {type pmos duty 1 shift 0.012}}]
    set deck [tidemark::read_file [file join [dict get $job dir] deck.sp]]
    list [dict keys [dict get $job devices]] [regexp -all -line {^(XN0|XFRESH_N0|VDA_N0) } $deck]
} -result {P0 0}

test vth-netlist-8 {with no device shifted there is nothing to run} -body {
    set job [tidemark::vth::prepare sg13g2_inv_1 typ_1p20V_25C 0y [case vth_inv_1_unshifted.sp] \
        {N0 {type nmos duty 1 shift 0.0} P0 {type pmos duty 0 shift 0.0}}]
    list [dict get $job devices] [dict get $job dir] \
        [file exists [tidemark::store::run_dir vth [tidemark::corner typ_1p20V_25C 0y] sg13g2_inv_1]]
} -result {{} {} 0}

test vth-level-1 {the criterion scales with w and m over l, not with ng} -body {
    lmap device {{w 1.12e-6 l 1.3e-7 m 1} {w 1.12e-6 l 1.3e-7 m 2 ng 2} {w 1.12e-6 l 1.3e-7 m 1 ng 2}} {
        format %.6g [tidemark::vth::level $device]
    }
} -result {8.61538e-07 1.72308e-06 8.61538e-07}

# NGSPICE RUNS
test vth-run-1 {inv_1 with the right signs extracts every applied shift within 0.5 mV} -body {
    set outcome [lindex [real_runs] 0]
    list [dict map {name result} [dict get $outcome devices] {millivolts [dict get $result extracted]}] \
        [dict get $outcome failures]
} -result {{N0 4.0000 P0 12.0000} {}}

test vth-run-2 {a PMOS source written with the NMOS sign fails its cell} -body {
    set outcome [lindex [real_runs] 1]
    dict get $outcome failures
} -result {{sg13g2_inv_1: pmos P0 applied 12.000 mV, extracted -12.000 mV: differs by more than 0.5 mV and moves the wrong way}}

# Two fingers of w/2 and two devices of w/2 have the same criterion and
# threshold. Taking w per finger, or leaving out m, would double one
# criterion and move its threshold by tens of millivolts.
test vth-run-3 {w spread over ng fingers and over m devices gives one threshold} -body {
    set devices [dict get [lindex [real_runs] 2] devices]
    set fresh [dict map {name result} $devices {dict get $result fresh}]
    list [expr {abs([dict get $fresh N1] - [dict get $fresh N3]) < 0.001}] \
        [expr {abs([dict get $fresh P1] - [dict get $fresh P3]) < 0.001}] \
        [dict map {name result} $devices {millivolts [dict get $result extracted]}]
} -result {1 1 {N1 10.0000 N2 10.0000 N3 10.0000 P1 10.0000 P2 10.0000 P3 10.0000}}

# The drain of each device sits 50 mV from its source. A PMOS drain 50 mV
# from ground instead puts 1.15 V across it, which moves its fresh threshold
# by tens of millivolts while leaving every extracted shift as it was, so
# the fresh thresholds are held to a deck written apart.
test vth-run-4 {the fresh thresholds of inv_1 agree with the deck written apart within 0.1 mV} -body {
    set devices [dict get [lindex [real_runs] 0] devices]
    set dir [file join $scratch written]
    tidemark::spice::prepare $dir [tidemark::read_file [case vth_fresh_inv_1.sp]]
    set written {}
    foreach record [tidemark::spice::records [tidemark::spice::run $dir]] {
        if {[lindex $record 0] eq "fresh"} {
            set written [lmap text [lrange $record 1 end] {expr {[tidemark::spice::number $text] * 1e-6}}]
        }
    }
    lassign $written pmos nmos
    puts [format "vth-run-4: fresh P0 %.4f mV (written %.4f mV), N0 %.4f mV (written %.4f mV)" \
        [expr {[dict get $devices P0 fresh] * 1e3}] [expr {$pmos * 1e3}] \
        [expr {[dict get $devices N0 fresh] * 1e3}] [expr {$nmos * 1e3}]]
    list [expr {abs([dict get $devices P0 fresh] - $pmos) < 1e-4}] [expr {abs([dict get $devices N0 fresh] - $nmos) < 1e-4}]
} -result {1 1}

# COMMAND
# The step's reports go to a scratch folder through TIDEMARK_REPORTS, where
# an earlier report stands that a failed run must leave as it is.
proc planted_report {variant} {
    set folder [file join $::scratch reports]
    set ::env(TIDEMARK_REPORTS) $folder
    set path [file join $folder vth_typ_1p20V_25C_$variant.txt]
    tidemark::write_file $path "an earlier report\n"
    return $path
}

proc untouched {path} {
    string equal [tidemark::read_file $path] "an earlier report\n"
}

proc shift_record {devices {changes {}}} {
    dict merge [dict create cell sg13g2_inv_1 corner typ_1p20V_25C age 10 temperature 25 \
        configuration config/bti.tcl parameters {A_nbti 0.00096 A_pbti 0.00032 T0 1e-8 R 0.25} \
        model {} extrapolated 0 extrapolations {} probabilities {A 0.5} devices $devices] $changes
}

# A shift record and an aged netlist of inv_1 under a variant of the scratch store
proc aged_build {variant netlist devices {changes {}}} {
    tidemark::store::write shift sg13g2_inv_1 typ_1p20V_25C $variant [shift_record $devices $changes]
    tidemark::store::write spice sg13g2_inv_1 typ_1p20V_25C $variant [tidemark::read_file [case $netlist]]
}

proc end_command {} {
    unset -nocomplain ::env(TIDEMARK_REPORTS) ::env(TIDEMARK_NGSPICE) ::env(TIDEMARK_CONFIG)
    file delete -force [file join $::scratch reports]
}

test vth-command-1 {a cell without a shift record fails the step and leaves the report} -body {
    set report [planted_report 10y]
    lassign [run_tidemark vth --years 10 sg13g2_inv_1] code output
    list $code [string match {sg13g2_inv_1: FAILED: file */sg13g2_inv_1/typ_1p20V_25C/10y/shift.dict is missing*} $output] \
        [untouched $report]
} -cleanup {
    end_command
} -result {1 1 1}

test vth-command-2 {no age or two are a usage error, a garbled age fails, and 1.5 years names the age step's variant} -body {
    lassign [run_tidemark vth --years x sg13g2_inv_1] garbled garbledText
    lassign [run_tidemark vth --years 1.5 sg13g2_inv_1] half halfText
    list [lindex [run_tidemark vth sg13g2_inv_1] 0] [lindex [run_tidemark vth --years 1 --variant 1y] 0] \
        $garbled $garbledText $half [string match "*typ_1p20V_25C/1p5y/shift.dict*" $halfText]
} -result {2 2 1 {tidemark vth: --years 'x' is not a plain decimal number of years (such as 10 or 0.5)} 1 1}

# The exit status itself is checked, not only the FAILED line.
test vth-command-3 {a wrong-sign aged netlist fails the step with a non-zero exit and leaves the report} -body {
    aged_build wrong vth_inv_1_wrong_sign.sp $inverter
    set report [planted_report wrong]
    lassign [run_tidemark vth --variant wrong sg13g2_inv_1] code output
    list $code [regexp -line {^FAILED sg13g2_inv_1: pmos P0 applied 12.000 mV, extracted -12.000 mV: } $output] \
        [untouched $report]
} -cleanup {
    end_command
} -result {1 1 1}

test vth-command-4 {a passing run exits 0 and writes its report, with the assumed parameters} -body {
    aged_build right vth_inv_1.sp $inverter
    set report [planted_report right]
    lassign [run_tidemark vth --variant right sg13g2_inv_1] code output
    set text [tidemark::read_file $report]
    list $code [string match {Threshold shift extraction at typ_1p20V_25C right, made by 'bin/tidemark vth --corner typ_1p20V_25C --variant right sg13g2_inv_1' at commit *} $text] \
        [regexp {are assumed values \(config/bti.tcl\)} $text] \
        [regexp -line {^sg13g2_inv_1: pmos P0 applied 12.0000 mV, extracted 12.0000 mV, difference [-+]0.0000 mV$} $text]
} -cleanup {
    end_command
} -result {0 1 1 1}

test vth-command-5 {failed runs leave the report as it was} -body {
    set result {}
    aged_build source vth_inv_1.sp $inverter
    set path [tidemark::store::path spice sg13g2_inv_1 typ_1p20V_25C source]
    tidemark::write_file $path [regsub -line {^VBTI_P0 .*$\n} [tidemark::read_file $path] {}]
    aged_build exit vth_inv_1.sp $inverter
    aged_build netlist vth_inv_1.sp $inverter
    file delete [tidemark::store::path spice sg13g2_inv_1 typ_1p20V_25C netlist]
    foreach {variant ngspice pattern} [list \
            source {} {*the aged netlist has no VBTI_P0 line for shifted device P0*} \
            exit [case exit_3_ngspice.sh] {*ngspice exited with 3*} \
            netlist {} {*typ_1p20V_25C_netlist/sg13g2_inv_1.sp is missing*} \
            5y {} {*typ_1p20V_25C/5y/shift.dict is missing*}] {
        set report [planted_report $variant]
        if {$ngspice ne {}} {
            set ::env(TIDEMARK_NGSPICE) $ngspice
        }
        lassign [run_tidemark vth --variant $variant sg13g2_inv_1] code output
        unset -nocomplain ::env(TIDEMARK_NGSPICE)
        lappend result $variant $code [string match $pattern $output] [untouched $report]
    }
    set result
} -cleanup {
    end_command
} -result {source 1 1 1 exit 1 1 1 netlist 1 1 1 5y 1 1 1}

test vth-command-6 {at an age with no shifted device the step passes, and it and its report say nothing was extracted} -body {
    aged_build 0y vth_inv_1_unshifted.sp {N0 {type nmos duty 1 shift 0.0} P0 {type pmos duty 0 shift 0.0}} {age 0}
    set report [planted_report 0y]
    lassign [run_tidemark vth --years 0 sg13g2_inv_1] code output
    set text [tidemark::read_file $report]
    list $code [lrange [split $output \n] end-2 end] \
        [regexp -line {^sg13g2_inv_1: no device is shifted at 0y, so nothing was extracted$} $text] \
        [regexp -line {^vth: no device of any cell is shifted at 0y, so nothing was extracted$} $text]
} -cleanup {
    end_command
} -result {0 {{sg13g2_inv_1: no device is shifted at 0y, so nothing was extracted} {vth: no device of any cell is shifted at 0y, so nothing was extracted} {vth: 0 ngspice sessions, 0.00 s CPU}} 1 1}

# The steps from netlist to vth at a corner of 150 C, added to a copy of the
# corner table. The shift is computed there and flagged as an extrapolation,
# and the Vth report says so again.
test vth-command-7 {at 150 C the report repeats the extrapolation flag of the shift record} -setup {
    set config [config_copy [file join $scratch config]]
    set table [file join $config corners.tcl]
    tidemark::write_file $table [string map [list "set corners \{\n" "set corners \{\n    typ_1p20V_150C  {section mos_tt vdd 1.20 temp 150 process tt kit sg13g2_stdcell_typ_1p20V_25C.lib unlike_kit {a test corner past the table's range}}\n"] [tidemark::read_file $table]]
    set ::env(TIDEMARK_CONFIG) $config
    set ::env(TIDEMARK_REPORTS) [file join $scratch reports]
} -body {
    set codes {}
    foreach step {netlist function stress {age --years 1} {vth --years 1}} {
        lassign [run_tidemark {*}$step --corner typ_1p20V_150C sg13g2_inv_1] code output
        lappend codes $code
    }
    set text [tidemark::read_file [file join $scratch reports vth_typ_1p20V_150C_1y.txt]]
    list $codes [regexp -line {^150 C lies outside -40 to 125 C, so every shift is an extrapolation$} $text] \
        [regexp -line {^vth: worst difference } $text]
} -cleanup {
    end_command
    file delete -force $config
} -result {{0 0 0 0 0} 1 1}

file delete -force $scratch
unset env(TIDEMARK_BUILD)
unset -nocomplain ::vth_outcomes
cleanupTests
