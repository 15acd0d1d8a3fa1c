package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

set scratch [scratch store]
file delete -force $scratch
set env(TIDEMARK_BUILD) $scratch

set arcs {cell sg13g2_inv_1 arcs {{pin Y related_pin A}} dropped {}}

# The file of one key copied to the path of another
proc copied {kind cell corner variant value otherCorner otherVariant} {
    set from [tidemark::store::write $kind $cell $corner $variant $value]
    set to [tidemark::store::path $kind $cell $otherCorner $otherVariant]
    file mkdir [file dirname $to]
    file copy -force $from $to
    return $to
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no failure: $message"
    }
    return [list [dict get $options -errorcode] [string map [list $::scratch BUILD] $message]]
}

# LAYOUT
test store-path-1 {fresh files keep the paths signoff reads, a variant gets its own library} -body {
    set paths {}
    foreach variant {fresh 10y} {
        foreach {kind cell} {arcs sg13g2_inv_1 spice sg13g2_inv_1 library {} left_out {}} {
            lappend paths [tidemark::store::path $kind $cell typ_1p20V_25C $variant]
        }
        lappend paths [tidemark::store::run_dir tables [tidemark::corner typ_1p20V_25C $variant] inv A_Y]
    }
    string map [list $scratch BUILD] $paths
} -result {BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict BUILD/netlists/typ_1p20V_25C/sg13g2_inv_1.sp BUILD/lib/typ_1p20V_25C.lib BUILD/lib/left_out/typ_1p20V_25C.lib BUILD/runs/tables/typ_1p20V_25C/inv/A_Y BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/10y/arcs.dict BUILD/netlists/typ_1p20V_25C_10y/sg13g2_inv_1.sp BUILD/lib/typ_1p20V_25C_10y.lib BUILD/lib/left_out/typ_1p20V_25C_10y.lib BUILD/runs/tables/typ_1p20V_25C_10y/inv/A_Y}

test store-path-2 {the library name carries the variant, except for fresh} -body {
    lmap variant {fresh 10y} {
        tidemark::tables::library_name [tidemark::corner typ_1p20V_125C $variant]
    }
} -result {tidemark_sg13g2_typ_1p20V_125C tidemark_sg13g2_typ_1p20V_125C_10y}

test store-name-1 {a kind outside the list, a variant that is a path and a library with a cell fail} -body {
    list [failure {tidemark::store::path slews sg13g2_inv_1 typ_1p20V_25C fresh}] \
        [failure {tidemark::store::path arcs sg13g2_inv_1 typ_1p20V_25C ../10y}] \
        [failure {tidemark::corner typ_1p20V_25C 10y/}] \
        [failure {tidemark::store::path library sg13g2_inv_1 typ_1p20V_25C fresh}]
} -result {{TIDEMARK {unknown kind 'slews' of build file; the kinds are netlist, states, arcs, tables, stress, shift, fit, spice, library, left_out}} {TIDEMARK {variant '../10y' is not a plain name (letters, digits and underscores)}} {TIDEMARK {variant '10y/' is not a plain name (letters, digits and underscores)}} {TIDEMARK {a library belongs to no one cell, yet cell 'sg13g2_inv_1' was given}}}

# STEP FILES
test store-dict-1 {a written step file reads back, begins with its keys and ends with its end record} -body {
    set path [tidemark::store::write arcs sg13g2_inv_1 typ_1p20V_25C fresh $arcs]
    set lines [split [string trimright [tidemark::read_file $path] \n] \n]
    list [expr {[tidemark::store::read arcs sg13g2_inv_1 typ_1p20V_25C fresh] eq $arcs}] \
        [lindex $lines 0] [lindex $lines end]
} -result {1 {keys {kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh}} {end arcs}}

test store-dict-2 {a file of another corner is refused under the wrong key, in both directions} -body {
    copied arcs sg13g2_inv_1 typ_1p20V_25C fresh $arcs typ_1p20V_125C fresh
    set hot [failure {tidemark::store::read arcs sg13g2_inv_1 typ_1p20V_125C fresh}]
    copied arcs sg13g2_inv_1 typ_1p20V_125C fresh $arcs typ_1p20V_25C fresh
    set typical [failure {tidemark::store::read arcs sg13g2_inv_1 typ_1p20V_25C fresh}]
    join [list $hot $typical] \n
} -cleanup {
    file delete -force $scratch
} -result {TIDEMARK {file BUILD/cells/sg13g2_inv_1/typ_1p20V_125C/fresh/arcs.dict holds kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh, not kind arcs cell sg13g2_inv_1 corner typ_1p20V_125C variant fresh}
TIDEMARK {file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict holds kind arcs cell sg13g2_inv_1 corner typ_1p20V_125C variant fresh, not kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh}}

test store-dict-3 {a file of another variant is refused under the wrong key, in both directions} -body {
    copied tables sg13g2_inv_1 typ_1p20V_25C 10y {grid aged} typ_1p20V_25C fresh
    copied tables sg13g2_nand2_1 typ_1p20V_25C fresh {grid fresh} typ_1p20V_25C 10y
    list [failure {tidemark::store::read tables sg13g2_inv_1 typ_1p20V_25C fresh}] \
        [failure {tidemark::store::read tables sg13g2_nand2_1 typ_1p20V_25C 10y}]
} -cleanup {
    file delete -force $scratch
} -result {{TIDEMARK {file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/tables.dict holds kind tables cell sg13g2_inv_1 corner typ_1p20V_25C variant 10y, not kind tables cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh}} {TIDEMARK {file BUILD/cells/sg13g2_nand2_1/typ_1p20V_25C/10y/tables.dict holds kind tables cell sg13g2_nand2_1 corner typ_1p20V_25C variant fresh, not kind tables cell sg13g2_nand2_1 corner typ_1p20V_25C variant 10y}}}

test store-dict-4 {a file of another kind or of another cell is refused} -body {
    set states [tidemark::store::write states sg13g2_inv_1 typ_1p20V_25C fresh {states {}}]
    file copy -force $states [tidemark::store::path arcs sg13g2_inv_1 typ_1p20V_25C fresh]
    copied arcs sg13g2_nand2_1 typ_1p20V_25C fresh $arcs typ_1p20V_25C 10y
    set target [tidemark::store::path arcs sg13g2_inv_1 typ_1p20V_25C 10y]
    file mkdir [file dirname $target]
    file rename [tidemark::store::path arcs sg13g2_nand2_1 typ_1p20V_25C 10y] $target
    join [list [failure {tidemark::store::read arcs sg13g2_inv_1 typ_1p20V_25C fresh}] \
        [failure {tidemark::store::read arcs sg13g2_inv_1 typ_1p20V_25C 10y}]] \n
} -cleanup {
    file delete -force $scratch
} -result {TIDEMARK {file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict holds kind states cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh, not kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh}
TIDEMARK {file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/10y/arcs.dict holds kind arcs cell sg13g2_nand2_1 corner typ_1p20V_25C variant fresh, not kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C variant 10y}}

test store-dict-5 {a missing step file fails with its path} -body {
    failure {tidemark::store::read states sg13g2_inv_1 typ_1p20V_25C fresh}
} -result {TIDEMARK {file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/states.dict is missing}}

# Just past each rule of the key record: a file that is no dictionary, data
# without the record, a record short of a key, one with a fifth key, and one
# that gives a key twice
test store-dict-6 {a garbled step file fails with its path} -body {
    set path [tidemark::store::path arcs sg13g2_inv_1 typ_1p20V_25C fresh]
    set result {}
    foreach text {
        "keys {kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh}\narcs \"open\n"
        "keys {kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh}\narcs\n"
        "cell sg13g2_inv_1\narcs {}\n"
        "keys {kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C}\narcs {}\n"
        "keys {kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh age 10y}\narcs {}\n"
        "keys {kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C corner typ_1p20V_25C}\narcs {}\n"
    } {
        tidemark::write_file $path $text
        lappend result [lindex [failure {tidemark::store::read arcs sg13g2_inv_1 typ_1p20V_25C fresh}] 1]
    }
    join $result \n
} -cleanup {
    file delete -force $scratch
} -result {file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict does not hold a dictionary
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict does not hold a dictionary
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict has no key record
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict has a garbled key record 'kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C'
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict has a garbled key record 'kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh age 10y'
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict has a garbled key record 'kind arcs cell sg13g2_inv_1 corner typ_1p20V_25C corner typ_1p20V_25C'}

test store-dict-7 {a key record in another order reads} -body {
    set path [tidemark::store::path arcs sg13g2_inv_1 typ_1p20V_25C fresh]
    tidemark::write_file $path "keys {variant fresh corner typ_1p20V_25C cell sg13g2_inv_1 kind arcs}\ncell sg13g2_inv_1\narcs {}\ndropped {}\nend arcs\n"
    tidemark::store::read arcs sg13g2_inv_1 typ_1p20V_25C fresh
} -cleanup {
    file delete -force $scratch
} -result {cell sg13g2_inv_1 arcs {} dropped {}}

test store-dict-8 {data that is no dictionary or that holds a key named keys or end is not written} -body {
    list [failure {tidemark::store::write arcs sg13g2_inv_1 typ_1p20V_25C fresh {cell}}] \
        [failure {tidemark::store::write arcs sg13g2_inv_1 typ_1p20V_25C fresh {keys {}}}] \
        [failure {tidemark::store::write arcs sg13g2_inv_1 typ_1p20V_25C fresh {cell x end arcs}}] \
        [file exists [tidemark::store::path arcs sg13g2_inv_1 typ_1p20V_25C fresh]]
} -result {{TIDEMARK {the arcs data of sg13g2_inv_1 at typ_1p20V_25C fresh is not a dictionary}} {TIDEMARK {the arcs data of sg13g2_inv_1 at typ_1p20V_25C fresh holds a key named keys}} {TIDEMARK {the arcs data of sg13g2_inv_1 at typ_1p20V_25C fresh holds a key named end}} 0}

# Each kind's keys, as its step writes them
set whole {
    netlist {cell c ports p pins p inputs i outputs o power VDD ground VSS devices d spice s}
    states  {cell c corner c vdd 1.2 inputs i outputs o logic l states s}
    arcs    {cell c arcs a dropped d}
    stress  {cell c corner c vdd 1.2 probabilities p devices d}
    shift   {cell c corner c age 10 temperature 25 configuration config/bti.tcl parameters p model m
             extrapolated 0 extrapolations {} probabilities p devices d}
    tables  {entry e transients 10 cpu 1.5}
}

test store-dict-9 {a step file without a key its kind must hold fails naming the path and the key} -body {
    set result {}
    dict for {kind data} $whole {
        tidemark::store::write $kind sg13g2_inv_1 typ_1p20V_25C fresh $data
        set read [expr {[tidemark::store::read $kind sg13g2_inv_1 typ_1p20V_25C fresh] eq [list {*}$data]}]
        set keys [dict keys $data]
        set missing {}
        foreach key [list [lindex $keys 0] [lindex $keys end]] {
            tidemark::store::write $kind sg13g2_inv_1 typ_1p20V_25C fresh [dict remove $data $key]
            lappend missing [lindex [failure {tidemark::store::read $kind sg13g2_inv_1 typ_1p20V_25C fresh}] 1]
        }
        lappend result "$kind $read" {*}$missing
    }
    join $result \n
} -cleanup {
    file delete -force $scratch
} -result {netlist 1
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/netlist.dict has no key cell, which every netlist file must hold
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/netlist.dict has no key spice, which every netlist file must hold
states 1
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/states.dict has no key cell, which every states file must hold
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/states.dict has no key states, which every states file must hold
arcs 1
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict has no key cell, which every arcs file must hold
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/arcs.dict has no key dropped, which every arcs file must hold
stress 1
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/stress.dict has no key cell, which every stress file must hold
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/stress.dict has no key devices, which every stress file must hold
shift 1
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/shift.dict has no key cell, which every shift file must hold
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/shift.dict has no key devices, which every shift file must hold
tables 1
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/tables.dict has no key entry, which every tables file must hold
file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/tables.dict has no key cpu, which every tables file must hold}

test store-dict-10 {a step file cut at any line end fails with its path} -body {
    set path [tidemark::store::write states sg13g2_inv_1 typ_1p20V_25C fresh [dict get $whole states]]
    set lines [split [string trimright [tidemark::read_file $path] \n] \n]
    set result {}
    for {set keep 1} {$keep < [llength $lines]} {incr keep} {
        tidemark::write_file $path [join [lrange $lines 0 $keep-1] \n]\n
        lappend result [lindex [failure {tidemark::store::read states sg13g2_inv_1 typ_1p20V_25C fresh}] 1]
    }
    tidemark::write_file $path [join [lreplace $lines end end "end arcs"] \n]\n
    lappend result [lindex [failure {tidemark::store::read states sg13g2_inv_1 typ_1p20V_25C fresh}] 1]
    list [llength $lines] [lsort -unique $result]
} -cleanup {
    file delete -force $scratch
} -result {9 {{file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/states.dict is cut short: its last line is not 'end states'}}}

# NETLISTS
test store-spice-1 {the netlist's first line is a comment with its keys, and a read gives the path} -body {
    set path [tidemark::store::write spice sg13g2_inv_1 typ_1p20V_25C fresh \
        [tidemark::cdl::spice_text [tidemark::cdl::load sg13g2_inv_1]]]
    list [string equal [tidemark::store::read spice sg13g2_inv_1 typ_1p20V_25C fresh] $path] \
        [lrange [split [tidemark::read_file $path] \n] 0 2]
} -cleanup {
    file delete -force $scratch
} -result {1 {{* tide-mark kind spice cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh} {* generated by tide-mark from the kit's SPICE view} {.subckt sg13g2_inv_1 Y A VDD VSS}}}

test store-spice-2 {a netlist of another variant or corner is refused, and one without keys or missing fails} -body {
    set text [tidemark::cdl::spice_text [tidemark::cdl::load sg13g2_inv_1]]
    copied spice sg13g2_inv_1 typ_1p20V_25C fresh $text typ_1p20V_125C fresh
    copied spice sg13g2_inv_1 typ_1p20V_25C 10y $text typ_1p20V_25C fresh
    tidemark::write_file [tidemark::store::path spice sg13g2_inv_1 typ_1p50V_25C fresh] $text
    join [list [failure {tidemark::store::read spice sg13g2_inv_1 typ_1p20V_25C fresh}] \
        [failure {tidemark::store::read spice sg13g2_inv_1 typ_1p20V_125C fresh}] \
        [failure {tidemark::store::read spice sg13g2_inv_1 typ_1p50V_25C fresh}] \
        [failure {tidemark::store::read spice sg13g2_inv_1 slow_1p08V_125C fresh}]] \n
} -cleanup {
    file delete -force $scratch
} -result {TIDEMARK {file BUILD/netlists/typ_1p20V_25C/sg13g2_inv_1.sp holds kind spice cell sg13g2_inv_1 corner typ_1p20V_25C variant 10y, not kind spice cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh}
TIDEMARK {file BUILD/netlists/typ_1p20V_125C/sg13g2_inv_1.sp holds kind spice cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh, not kind spice cell sg13g2_inv_1 corner typ_1p20V_125C variant fresh}
TIDEMARK {file BUILD/netlists/typ_1p50V_25C/sg13g2_inv_1.sp has no key line}
TIDEMARK {file BUILD/netlists/slow_1p08V_125C/sg13g2_inv_1.sp is missing}}

# LIBRARIES
# A stand-in inverter on a 2 x 2 grid, enough for the library writer
set inverter [dict create area 5.4432 cell_leakage_power 10.0 leakage {} pins [dict create \
    A {direction input capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002} \
    Y [dict create direction output function !A max_capacitance 0.02 timing [list [dict create \
        related_pin A timing_type combinational timing_sense negative_unate when {} sdf_cond {} \
        index_1 {0.1 0.2} index_2 {0.01 0.02} tables [dict create \
            cell_rise {{0.01 0.02} {0.03 0.04}} rise_transition {{0.01 0.02} {0.03 0.04}} \
            cell_fall {{0.01 0.02} {0.03 0.04}} fall_transition {{0.01 0.02} {0.03 0.04}}]]]]]]

proc library_of {corner variant cells} {
    set kit [tidemark::liberty::parse [tidemark::kit_file liberty $corner]]
    set record [tidemark::corner $corner $variant]
    return [dict create name [tidemark::tables::library_name $record] \
        header [tidemark::tables::library_header $kit $record] cells $cells]
}

test store-library-1 {a library is checked by its name} -body {
    set library [library_of typ_1p20V_25C fresh [dict create sg13g2_inv_1 $inverter]]
    set path [tidemark::store::write library {} typ_1p20V_25C fresh $library]
    set aged [tidemark::store::path library {} typ_1p20V_25C 10y]
    file copy $path $aged
    set plain [tidemark::store::path library {} typ_1p50V_25C fresh]
    tidemark::write_file $plain "/* no library group first */\n[tidemark::read_file $path]"
    join [list [string equal [tidemark::store::read library {} typ_1p20V_25C fresh] $path] \
        [failure {tidemark::store::read library {} typ_1p20V_25C 10y}] \
        [failure {tidemark::store::read library {} typ_1p50V_25C fresh}] \
        [failure {tidemark::store::write library {} typ_1p20V_125C fresh $library}] \
        [file exists [tidemark::store::path library {} typ_1p20V_125C fresh]]] \n
} -cleanup {
    file delete -force $scratch
} -result {1
TIDEMARK {file BUILD/lib/typ_1p20V_25C_10y.lib holds library tidemark_sg13g2_typ_1p20V_25C, not tidemark_sg13g2_typ_1p20V_25C_10y}
TIDEMARK {file BUILD/lib/typ_1p50V_25C.lib does not begin with a library group}
TIDEMARK {a library not named tidemark_sg13g2_typ_1p20V_125C cannot be written to BUILD/lib/typ_1p20V_125C.lib}
0}

# The left-out library of a corner carries a name of its own, so neither
# library is taken for the other.
test store-library-2 {a left-out library is checked by its own name} -body {
    set library [library_of typ_1p20V_25C fresh [dict create sg13g2_inv_1 $inverter]]
    set main [tidemark::store::write library {} typ_1p20V_25C fresh $library]
    set aside [tidemark::store::write left_out {} typ_1p20V_25C fresh \
        [dict replace $library name tidemark_sg13g2_typ_1p20V_25C_left_out]]
    set swapped [tidemark::store::path left_out {} typ_1p20V_25C 10y]
    file copy $main $swapped
    join [list [string equal [tidemark::store::read left_out {} typ_1p20V_25C fresh] $aside] \
        [failure {tidemark::store::read left_out {} typ_1p20V_25C 10y}] \
        [failure {tidemark::store::write left_out {} typ_1p20V_25C fresh $library}] \
        [failure {tidemark::store::path left_out sg13g2_inv_1 typ_1p20V_25C fresh}]] \n
} -cleanup {
    file delete -force $scratch
} -result {1
TIDEMARK {file BUILD/lib/left_out/typ_1p20V_25C_10y.lib holds library tidemark_sg13g2_typ_1p20V_25C, not tidemark_sg13g2_typ_1p20V_25C_10y_left_out}
TIDEMARK {a library not named tidemark_sg13g2_typ_1p20V_25C_left_out cannot be written to BUILD/lib/left_out/typ_1p20V_25C.lib}
TIDEMARK {a library belongs to no one cell, yet cell 'sg13g2_inv_1' was given}}

# LIBRARY STEP
test store-library-step-1 {a cell without tables is left out and named, and the step fails} -body {
    tidemark::store::write tables sg13g2_inv_1 typ_1p20V_25C fresh [dict create entry $inverter transients 0 cpu 0.0]
    lassign [run_tidemark library sg13g2_inv_1 sg13g2_nand2_1] code output
    set path [tidemark::store::read library {} typ_1p20V_25C fresh]
    list $code [string map [list $scratch BUILD] $output] \
        [tidemark::liberty::cell_names [tidemark::liberty::parse $path]]
} -cleanup {
    file delete -force $scratch
} -result {1 {sg13g2_nand2_1: no tables at typ_1p20V_25C, so it is left out of the library
library: BUILD/lib/typ_1p20V_25C.lib holds 1 cells; sg13g2_nand2_1 have no tables and are left out} sg13g2_inv_1}

test store-library-step-2 {with no cell's tables nothing is written, and the earlier library is gone} -body {
    set path [tidemark::store::write library {} typ_1p20V_25C fresh \
        [library_of typ_1p20V_25C fresh [dict create sg13g2_inv_1 $inverter]]]
    lassign [run_tidemark library sg13g2_inv_1] code output
    list $code $output [file exists $path]
} -cleanup {
    file delete -force $scratch
} -result {1 {sg13g2_inv_1: no tables at typ_1p20V_25C, so it is left out of the library
library: no cell has tables at typ_1p20V_25C, so no library is written} 0}

test store-library-step-3 {tables of another variant are not taken for the fresh library} -body {
    copied tables sg13g2_inv_1 typ_1p20V_25C 10y [dict create entry $inverter transients 0 cpu 0.0] typ_1p20V_25C fresh
    lassign [run_tidemark library sg13g2_inv_1] code output
    list $code [string map [list $scratch BUILD] $output] [file exists [tidemark::store::path library {} typ_1p20V_25C fresh]]
} -cleanup {
    file delete -force $scratch
} -result {1 {tidemark library: file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/tables.dict holds kind tables cell sg13g2_inv_1 corner typ_1p20V_25C variant 10y, not kind tables cell sg13g2_inv_1 corner typ_1p20V_25C variant fresh} 0}

# An aged library comes from the corner's fit and never from a variant's
# own tables.
test store-library-step-4 {a variant's tables alone give no aged library} -body {
    tidemark::store::write tables sg13g2_inv_1 typ_1p20V_25C 10y [dict create entry $inverter transients 0 cpu 0.0]
    lassign [run_tidemark library --variant 10y sg13g2_inv_1] code output
    list $code [string map [list $scratch BUILD] $output] \
        [file exists [tidemark::store::path library {} typ_1p20V_25C fresh]] \
        [file exists [tidemark::store::path library {} typ_1p20V_25C 10y]]
} -cleanup {
    file delete -force $scratch
} -result {1 {tidemark library: sg13g2_inv_1 has no fit at typ_1p20V_25C (BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/fit.dict is missing), so no aged library of typ_1p20V_25C can be written} 0 0}

test store-library-step-5 {a cell left out at a corner is named with its reason and goes to the left-out library} -setup {
    set config [config_copy [file join $scratch config]]
    set text [tidemark::read_file [file join $config corners.tcl]]
    regsub {set left_out \{.*\}\n$} $text "set left_out {typ_1p20V_25C {sg13g2_nand2_1 {a reason of our own}}}\n" text
    tidemark::write_file [file join $config corners.tcl] $text
    set ::env(TIDEMARK_CONFIG) $config
} -body {
    tidemark::store::write tables sg13g2_inv_1 typ_1p20V_25C fresh [dict create entry $inverter transients 0 cpu 0.0]
    tidemark::store::write tables sg13g2_nand2_1 typ_1p20V_25C fresh [dict create entry $inverter transients 0 cpu 0.0]
    lassign [run_tidemark library sg13g2_inv_1 sg13g2_nand2_1] code output
    set first [list $code [string map [list $scratch BUILD] $output] \
        [tidemark::liberty::cell_names [tidemark::liberty::parse [tidemark::store::read library {} typ_1p20V_25C fresh]]] \
        [tidemark::liberty::cell_names [tidemark::liberty::parse [tidemark::store::read left_out {} typ_1p20V_25C fresh]]]]

    # A run without the cell's tables leaves no earlier left-out library behind.
    file delete [tidemark::store::path tables sg13g2_nand2_1 typ_1p20V_25C fresh]
    lassign [run_tidemark library sg13g2_inv_1 sg13g2_nand2_1] code output
    lappend first $code [file exists [tidemark::store::path left_out {} typ_1p20V_25C fresh]]
} -cleanup {
    unset ::env(TIDEMARK_CONFIG)
    file delete -force $scratch
} -result {0 {sg13g2_nand2_1: left out of the library at typ_1p20V_25C: a reason of our own
library: BUILD/lib/typ_1p20V_25C.lib holds 1 cells
library: BUILD/lib/left_out/typ_1p20V_25C.lib holds the left-out sg13g2_nand2_1 for our own checks} sg13g2_inv_1 sg13g2_nand2_1 0 0}

test store-library-step-7 {a tables file without its entry fails the step with its path and the key, not a trace} -body {
    tidemark::store::write tables sg13g2_inv_1 typ_1p20V_25C fresh [dict create transients 0 cpu 0.0]
    lassign [run_tidemark library sg13g2_inv_1] code output
    list $code [string map [list $scratch BUILD] $output] [file exists [tidemark::store::path library {} typ_1p20V_25C fresh]]
} -cleanup {
    file delete -force $scratch
} -result {1 {tidemark library: file BUILD/cells/sg13g2_inv_1/typ_1p20V_25C/fresh/tables.dict has no key entry, which every tables file must hold} 0}

test store-library-step-6 {a cell that its corner's grid leaves out is named with the reason, and the step passes} -setup {
    set config [config_copy [file join $scratch config]]
    tidemark::write_file [file join $config grids typ_1p20V_25C sg13g2_nand2_1.tcl] \
        [tidemark::tables::grid_text sg13g2_nand2_1 {index_1 {0.01 0.1} index_2 {0.001 0.01} left_out {a centre of our own}} \
            typ_1p20V_25C typ_1p20V_25C]
    set ::env(TIDEMARK_CONFIG) $config
} -body {
    tidemark::store::write tables sg13g2_inv_1 typ_1p20V_25C fresh [dict create entry $inverter transients 0 cpu 0.0]
    lassign [run_tidemark library sg13g2_inv_1 sg13g2_nand2_1] code output
    list $code [string map [list $scratch BUILD] $output]
} -cleanup {
    unset ::env(TIDEMARK_CONFIG)
    file delete -force $scratch
} -result {0 {sg13g2_nand2_1: left out of the library at typ_1p20V_25C by its grid: a centre of our own
library: BUILD/lib/typ_1p20V_25C.lib holds 1 cells}}

# CORNER LIST
test store-corners-1 {the corners command lists the table's corners, one a line} -body {
    lassign [run_tidemark corners] code output
    list $code [expr {[split $output \n] eq [dict keys [dict get [tidemark::corner_table] corners]]}]
} -result {0 1}

test store-make-1 {make all builds every corner and cell of the table, ages and fits every corner, then runs both full signoffs and the corner report} -body {
    set lines [split [exec make --no-print-directory -C $::tidemark::home -n all] \n]
    set table [tidemark::corner_table]
    set cells [llength [lsearch -all -glob $lines {TIDEMARK_JOBS=1 bin/tidemark tables --corner *}]]
    set libraries [lsearch -all -inline -glob $lines {bin/tidemark library --corner *}]
    set fits [lsearch -all -inline -glob $lines {TIDEMARK_JOBS=1 bin/tidemark fit --corner * --years 1 --years 10 *}]
    set aged [lsearch -all -inline -glob $lines {TIDEMARK_JOBS=1 bin/tidemark library --corner * --years 1 * --years 10 *}]
    list [expr {$cells == [dict size [dict get $table corners]] * [llength [dict get $table cells]]}] \
        [lsort [lmap line $libraries {lindex $line 3}]] [lsort [lmap line $fits {lindex $line 4}]] \
        [lsort [lmap line $aged {lindex $line 4}]] \
        [regexp {signoff run signoff/tide-mark-full.toml} [lindex $lines end-2]] \
        [regexp {signoff run signoff/tide-mark-full-aged.toml} [lindex $lines end-1]] \
        [regexp {bin/tidemark corners --report} [lindex $lines end]]
} -result [list 1 [lsort [dict keys [dict get [tidemark::corner_table] corners]]] \
    [lsort [dict keys [dict get [tidemark::corner_table] corners]]] [lsort [dict keys [dict get [tidemark::corner_table] corners]]] 1 1 1]

file delete -force $scratch
unset env(TIDEMARK_BUILD)
cleanupTests
