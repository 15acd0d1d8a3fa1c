package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require tidemark
source [file join $here support.tcl]

# SET-UP
# One scratch build with the fresh netlists of the chain's cells at
# typ_1p20V_25C, read with the kit's header of that corner.
set cases [file join $here cases]
set chainFile [file join [file dirname $here] designs chain.v]
set scratch [scratch chainsim]
file delete -force $scratch
file mkdir $scratch
set ::env(TIDEMARK_BUILD) $scratch
set corner [tidemark::corner typ_1p20V_25C]
set header [tidemark::liberty::header [tidemark::liberty::parse [tidemark::kit_file liberty typ_1p20V_25C]]]
set levels [tidemark::tables::levels $header 1.2]
set netlists {}
foreach cell {sg13g2_buf_8 sg13g2_nand3b_1 sg13g2_xor2_1 sg13g2_a221oi_1 sg13g2_mux2_2 sg13g2_ebufn_2 sg13g2_inv_1} {
    dict set netlists $cell [tidemark::store::write spice $cell typ_1p20V_25C fresh \
        [tidemark::cdl::spice_text [tidemark::cdl::load $cell]]]
}
set slew 0.1e-9
set load 0.01e-12

# HELPERS
proc failure {script} {
    try {
        uplevel 1 $script
    } trap TIDEMARK {message} {
        return $message
    }
    return "no failure"
}

# A copy of a file in scratch with string map pairs applied
proc variant {path to pairs} {
    set text [tidemark::read_file $path]
    set changed [string map $pairs $text]
    if {$changed eq $text} {
        error "variant $to of $path changes nothing"
    }
    set copy [file join $::scratch $to]
    tidemark::write_file $copy $changed
    return $copy
}

proc brief {stages} {
    return [lmap stage $stages {
        list [dict get $stage instance] [dict get $stage from] [dict get $stage to] [dict get $stage sides] \
            [dict get $stage input] [dict get $stage output] [dict get $stage sense]
    }]
}

# The input and output edge of every measure of a deck, in order
proc measured_edges {deck} {
    lmap {- from to} [regexp -all -inline -line {^meas tran tm_\S+ trig \S+ val=\S+ (rise|fall)=1 targ \S+ val=\S+ (rise|fall)=1$} $deck] {
        list $from $to
    }
}

proc with_fake {mode rounds script} {
    set ::env(TIDEMARK_NGSPICE) [file join $::cases chainsim_fake_ngspice.sh]
    set ::env(FAKE_MODE) $mode
    set ::env(FAKE_ROUNDS) $rounds
    try {
        uplevel 1 $script
    } finally {
        unset ::env(TIDEMARK_NGSPICE) ::env(FAKE_MODE) ::env(FAKE_ROUNDS)
    }
}

# The hand deck of tests/cases/chainsim_inv_1.sp, as {EDGE {delay s near s}},
# where near is the time the output comes within 1% of VDD of its rail.
proc inv_deck {} {
    set dir [file join $::scratch inv_deck]
    set deck [string map [list @NETLIST@ [file normalize [dict get $::netlists sg13g2_inv_1]]] \
        [tidemark::read_file [file join $::cases chainsim_inv_1.sp]]]
    tidemark::spice::prepare $dir $deck
    set values {}
    foreach record [tidemark::spice::records [tidemark::spice::run $dir]] {
        if {[lindex $record 0] in {rise fall}} {
            dict set values [lindex $record 0] [dict create delay [lindex $record 1] near [lindex $record 2]]
        }
    }
    return $values
}

# PARSER
test chainsim-stages-1 {designs/chain.v gives its seven stages in order with their side levels and senses} -body {
    brief [tidemark::chainsim::stages $chainFile]
} -result {{u1 A X {} in n1 positive} {u2 A_N Y {B 1 C 1} n1 n2 positive} {u3 A X {B 0} n2 n3 positive}\
    {u4 C1 Y {A1 0 A2 0 B1 0 B2 0} n3 n4 negative} {u5 S X {A0 0 A1 1} n4 n5 positive}\
    {u6 A Z {TE_B 0} n5 n6 positive} {u7 A Y {} n6 out negative}}

test chainsim-stages-2 {each stage names its cell} -body {
    lmap stage [tidemark::chainsim::stages $chainFile] {dict get $stage cell}
} -result {sg13g2_buf_8 sg13g2_nand3b_1 sg13g2_xor2_1 sg13g2_a221oi_1 sg13g2_mux2_2 sg13g2_ebufn_2 sg13g2_inv_1}

# A reduced chain joins the input net of a missing stage to its output net,
# by one name or by an assign.
test chainsim-stages-3 {a chain with stages removed, joined by name and by assign} -body {
    set pairs [list "    sg13g2_a221oi_1 u4 (.A1(1'b0), .A2(1'b0), .B1(1'b0), .B2(1'b0), .C1(n3), .Y(n4));\n" {} \
        "    sg13g2_mux2_2 u5 (.A0(1'b0), .A1(1'b1), .S(n4), .X(n5));\n" {}]
    set renamed [variant $chainFile reduced_renamed.v [concat $pairs {{.A(n5), .TE_B} {.A(n3), .TE_B}}]]
    set joined [variant $chainFile reduced_assign.v [concat $pairs [list "endmodule" "    assign n5 = n3;\nendmodule"]]]
    list [brief [tidemark::chainsim::stages $renamed]] [brief [tidemark::chainsim::stages $joined]]
} -result [lrepeat 2 {{u1 A X {} in n1 positive} {u2 A_N Y {B 1 C 1} n1 n2 positive} {u3 A X {B 0} n2 n3 positive}\
    {u6 A Z {TE_B 0} n3 n6 positive} {u7 A Y {} n6 out negative}}]

test chainsim-stages-4 {bare ports declared in the body read as the header's} -body {
    set bare [variant $chainFile bare.v [list "chain (\n    input  wire in,\n    output wire out\n);" \
        "chain (in, out);\n    input in;\n    output out;"]]
    expr {[tidemark::chainsim::stages $bare] eq [tidemark::chainsim::stages $chainFile]}
} -result 1

test chainsim-stages-5 {the one-stage case chain} -body {
    brief [tidemark::chainsim::stages [file join $cases chainsim_inv_1.v]]
} -result {{u1 A Y {} in out negative}}

test chainsim-errors-1 {a net driven twice fails, naming it and both drivers} -body {
    failure {tidemark::chainsim::stages [file join $cases chainsim_twice.v]}
} -match glob -result {*chainsim_twice.v: net n1 is driven twice, by u1 X and u2 Y}

test chainsim-errors-2 {an unknown line fails, naming it} -body {
    failure {tidemark::chainsim::stages [file join $cases chainsim_unknown.v]}
} -match glob -result {*chainsim_unknown.v line 4: 'reg' has no place in a chain file}

test chainsim-errors-3 {a path that stops before out fails, naming the net} -body {
    failure {tidemark::chainsim::stages [file join $cases chainsim_short.v]}
} -match glob -result {*chainsim_short.v: the path stops at net n1, which drives no input, before it reaches out}

# Each variant of designs/chain.v breaks one rule, with the message it must
# give.
set broken {
    fanout    {{.A(n2), .B(1'b0)} {.A(n1), .B(1'b0)}}
        {*: net n1 drives u2 A_N and u3 A, and a chain has one path}
    side      {{.B(1'b0), .X} {.B(n6), .X}}
        {*line 15: side input B of u3 is on net n6, not tied to a level}
    unpassed  {{.A0(1'b0), .A1(1'b1)} {.A0(1'b0), .A1(1'b0)}}
        {*line 21: u5 does not pass an edge from S to X with A0 = 0, A1 = 0: X is 0 for S = 0 and 0 for S = 1}
    undeclared {{.Y(n4)} {.Y(n44)}}
        {*line 18: net n44 on pin Y of u4 is not declared}
    open      {{.B(1'b1), .C(1'b1)} {.B(1'b1)}}
        {*line 12: pin C of u2 is not connected}
    pin       {{.A(n6), .Y(out)} {.A(n6), .Q(out)}}
        {*line 27: Q is not an input or output of sg13g2_inv_1}
    cell      {{sg13g2_inv_1 u7} {sg13g2_nocell u7}}
        {*line 27: instance u7: *sg13g2_nocell*}
    wide      {{.B(1'b0), .X} {.B(2'b00), .X}}
        {*line 15: pin B of u3 is tied to 2'b00, not to 1'b0 or 1'b1}
    positional {{sg13g2_inv_1 u7 (.A(n6), .Y(out))} {sg13g2_inv_1 u7 (n6, out)}}
        {*line 27: expected '.' before a pin name (pins are connected by name), found 'n6'}
    repeated  {{.A(n6), .Y(out)} {.A(n6), .A(n6), .Y(out)}}
        {*line 27: pin A of u7 is connected twice}
    driver    {endmodule "    sg13g2_inv_1 u8 (.A(1'b0), .Y(n6));\nendmodule"}
        {*: net n6 is driven twice, by u6 Z and u8 Y}
    spare     {{wire n1, n2, n3, n4, n5, n6;} {wire n1, n2, n3, n4, n5, n6, n7;} endmodule
               "    sg13g2_inv_1 u8 (.A(1'b0), .Y(n7));\nendmodule"}
        {*line 28: instance u8 is not on the path from in to out}
    outload   {endmodule "    sg13g2_inv_1 u8 (.A(out), .Y(n7));\n    wire n7;\nendmodule"}
        {*: out also drives u8 A}
    noend     {endmodule {}}
        {*: module chain has no endmodule}
    comment   {{// A to Y} {/* A to Y}}
        {*line 26: the comment is never closed}
    semicolon {{.Y(n2));} {.Y(n2))}}
        {*line 15: expected ';', found 'sg13g2_xor2_1'}
    port      {{output wire out} {output wire out, output wire spare}}
        {*: port spare is neither in nor out}
    direction {{output wire out} {input  wire out}}
        {*: the module has no output port out}
    bracket   {{wire n1, n2} {wire [1:0] n1, n2}}
        {*line 6: expected a net name, found '\['}
    joined    {endmodule "    assign out = in;\nendmodule"}
        {*: ports in and out are joined}
    second    {endmodule "endmodule\nmodule other;\nendmodule"}
        {*line 29: text after endmodule}
}
set number 4
foreach {name pairs message} $broken {
    test chainsim-errors-[incr number] "a chain with a $name fault fails, naming the line or net" -body {
        failure {tidemark::chainsim::stages [variant $chainFile broken_$name.v $pairs]}
    } -match glob -result $message
}

# DECK
test chainsim-deck-1 {every cell's ports are connected by name in its .subckt order, sides to the rails} -body {
    set deck [tidemark::chainsim::deck [tidemark::chainsim::stages $chainFile] $corner $netlists $levels $slew $load rise]
    regexp -all -inline -line {^X.*$} $deck
} -result {{Xu1 n1 in vdd vss sg13g2_buf_8} {Xu2 n2 n1 vdd vdd vdd vss sg13g2_nand3b_1}\
    {Xu3 n3 n2 vss vdd vss sg13g2_xor2_1} {Xu4 n4 vss vss vss vss n3 vdd vss sg13g2_a221oi_1}\
    {Xu5 n5 vss vdd n4 vdd vss sg13g2_mux2_2} {Xu6 n6 n5 vss vdd vss sg13g2_ebufn_2} {Xu7 out n6 vdd vss sg13g2_inv_1}}

test chainsim-deck-2 {a netlist whose .subckt lists its ports in another order is connected by name} -body {
    set moved [variant [dict get $netlists sg13g2_inv_1] moved_inv_1.sp {{sg13g2_inv_1 Y A VDD VSS} {sg13g2_inv_1 VSS A
+ VDD Y}}]
    set deck [tidemark::chainsim::deck [tidemark::chainsim::stages [file join $cases chainsim_inv_1.v]] $corner \
        [dict create sg13g2_inv_1 $moved] $levels $slew $load rise]
    regexp -all -inline -line {^X.*$} $deck
} -result {{Xu1 vss in vdd out sg13g2_inv_1}}

test chainsim-deck-3 {the edge of every measure follows the senses, for both input edges} -body {
    set chain [tidemark::chainsim::stages $chainFile]
    lmap edge {rise fall} {
        measured_edges [tidemark::chainsim::deck $chain $corner $netlists $levels $slew $load $edge]
    }
} -result {{{rise rise} {rise rise} {rise rise} {rise rise} {rise fall} {fall fall} {fall fall} {fall rise}}\
    {{fall fall} {fall fall} {fall fall} {fall fall} {fall rise} {rise rise} {rise rise} {rise fall}}}

# The ramp is checked at two derates and two spans, so that a ramp that
# leaves out either one is off.
test chainsim-deck-4 {the ramp's threshold-to-threshold time times the derate is the slew} -body {
    set chain [tidemark::chainsim::stages [file join $cases chainsim_inv_1.v]]
    set result {}
    foreach derate {1 0.5} span {0.6 0.8} edge {rise fall} {
        set changed [dict replace $levels derate $derate span_$edge $span]
        set deck [tidemark::chainsim::deck $chain $corner $netlists $changed $slew $load $edge]
        regexp -line {^VIN in 0 pwl\(0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$} $deck -> from start - end to
        lappend result $from $to [format %.6g [expr {($end - $start) * $span * $derate}]]
    }
    set result
} -result {0.0 1.2 1e-10 1.2 0.0 1e-10}

test chainsim-deck-5 {the thresholds of the measures are the library's, by edge} -body {
    set chain [tidemark::chainsim::stages [file join $cases chainsim_inv_1.v]]
    set changed [dict replace $levels input_rise 0.5 output_fall 0.7 input_fall 0.4 output_rise 0.8]
    lmap edge {rise fall} {
        regexp -all -inline -line {^meas tran tm_path .*$} [tidemark::chainsim::deck $chain $corner $netlists $changed \
            $slew $load $edge]
    }
} -result {{{meas tran tm_path trig v(in) val=0.5 rise=1 targ v(out) val=0.7 fall=1}}\
    {{meas tran tm_path trig v(in) val=0.4 fall=1 targ v(out) val=0.8 rise=1}}}

test chainsim-deck-6 {the load, the corner's models and temperature, one thread and the path's levels as nodesets} -body {
    set deck [tidemark::chainsim::deck [tidemark::chainsim::stages $chainFile] $corner $netlists $levels $slew $load fall]
    list [regexp -all -inline -line {^(?:CLOAD|\.lib|\.temp|\.nodeset|set num_threads).*$} $deck] \
        [regexp -all -line {^\.include } $deck]
} -result {{{.lib cornerMOSlv.lib mos_tt} {.temp 25} {CLOAD out 0 0.01e-12}\
    {.nodeset v(n1)=1.2 v(n2)=1.2 v(n3)=1.2 v(n4)=0.0 v(n5)=0.0 v(n6)=0.0 v(out)=1.2} {set num_threads=1}} 7}

test chainsim-deck-7 {a cell without a netlist, a file without its .subckt or with other ports, and a bad edge fail} -body {
    set chain [tidemark::chainsim::stages [file join $cases chainsim_inv_1.v]]
    set inv [dict get $netlists sg13g2_inv_1]
    list [failure {tidemark::chainsim::deck $chain $corner {} $levels $slew $load rise}] \
        [failure {tidemark::chainsim::deck $chain $corner [dict create sg13g2_inv_1 [dict get $netlists sg13g2_buf_8]] \
            $levels $slew $load rise}] \
        [failure {tidemark::chainsim::deck $chain $corner [dict create sg13g2_inv_1 \
            [variant $inv extra_inv_1.sp {{Y A VDD VSS} {Y A VDD VSS B}}]] $levels $slew $load rise}] \
        [failure {tidemark::chainsim::deck $chain $corner [dict create sg13g2_inv_1 \
            [variant $inv twice_inv_1.sp {.ends ".ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends"}]] $levels $slew $load rise}] \
        [failure {tidemark::chainsim::deck $chain $corner $netlists $levels $slew $load both}]
} -match glob -result {{no netlist is given for sg13g2_inv_1} {*sg13g2_buf_8.sp has 0 .subckt lines of sg13g2_inv_1, not one}\
    {*extra_inv_1.sp: the ports of sg13g2_inv_1 are Y A VDD VSS B, not those of the kit's Y A VDD VSS}\
    {*twice_inv_1.sp has 2 .subckt lines of sg13g2_inv_1, not one} {input edge 'both' is not rise or fall}}

test chainsim-deck-8 {nets that SPICE would read as a supply or as one node fail} -body {
    set chain [tidemark::chainsim::stages $chainFile]
    list [failure {tidemark::chainsim::deck [lreplace $chain 0 0 [dict replace [lindex $chain 0] output VDD]] $corner \
            $netlists $levels $slew $load rise}] \
        [failure {tidemark::chainsim::deck [lreplace $chain 1 1 [dict replace [lindex $chain 1] output N1]] $corner \
            $netlists $levels $slew $load rise}]
} -result {{net VDD would be the deck's node vdd} {nets n1 and N1 differ only in case}}

# RESULTS
set inv [tidemark::chainsim::stages [file join $cases chainsim_inv_1.v]]
set two [list [lindex $inv 0] [dict replace [lindex $inv 0] instance u2]]
test chainsim-results-1 {whole results, in seconds, with the run's other lines passed over} -body {
    tidemark::chainsim::results "TM start chain rise\nTM path 1.5E-10\nTM stage u2 8E-11\nTM stage u1 7E-11\nTM stop\nTM cpu 0.1 0.0" \
        run $two
} -result {path 1.5e-10 stages {u2 8e-11 u1 7e-11}}

test chainsim-results-2 {a missing, repeated, garbled or foreign result line fails, naming it} -body {
    set outputs {
        "TM stage u1 7E-11\nTM stage u2 8E-11"
        "TM path 1.5E-10\nTM stage u1 7E-11"
        "TM path 1.5E-10\nTM stage u1 7E-11\nTM stage u1 7E-11\nTM stage u2 8E-11"
        "TM path 1.5E-10\nTM path 1.5E-10\nTM stage u1 7E-11\nTM stage u2 8E-11"
        "TM path 1.5E-10\nTM stage u1\nTM stage u2 8E-11"
        "TM path 1.5E-10\nTM stage u1 nan\nTM stage u2 8E-11"
        "TM path 1.5E-10ps\nTM stage u1 7E-11\nTM stage u2 8E-11"
        "TM path 1.5E-10\nTM stage u1 7E-11\nTM stage u2 8E-11\nTM stage u3 9E-11"
        "TM path 1.5E-10\nTM stage u1 7E-11\nTM stage u2 8E-11\nTM point 0 0 rise ok"
        "TM unsettled 2e-9\nTM stage u1 7E-11"
        "TM unsettled"
    }
    lmap output $outputs {failure {tidemark::chainsim::results $output run $two}}
} -result {{run: the path delay did not come back} {run: the delay of stage u2 did not come back}\
    {run: stage u1 came back twice} {run: the path delay came back twice} {run: garbled result line 'TM stage u1'}\
    {run: delay of u1 'nan' is not a number} {run: path delay '1.5E-10ps' is not a number}\
    {run: stage u3 came back but is not in the chain} {run: unparsed result line 'TM point 0 0 rise ok'}\
    {run: delays came back from an unsettled run} {run: garbled result line 'TM unsettled'}}

test chainsim-results-3 {an unsettled run gives its allowance} -body {
    tidemark::chainsim::results "TM start chain rise\nTM unsettled 2e-09\nTM stop" run $two
} -result {unsettled 2e-9}

# RUNS
# The one-stage chain against tests/cases/chainsim_inv_1.sp, which takes the
# 50% time of A from its literal ramp and runs with ngspice's default
# integration. The two edges differ by more than 5 ps, so a swapped edge
# lies far past the limit.
test chainsim-inv-1 {the one-stage chain against a separately written deck, both edges within 0.1 ps} -body {
    set check [inv_deck]
    set result {}
    foreach edge {rise fall} {
        set ours [tidemark::chainsim::run [file join $scratch inv_$edge] $inv $corner $netlists $levels $slew $load $edge]
        set other [expr {[dict get $check $edge delay] * 1e12}]
        puts [format "chainsim-inv-1: %s %.4f ps, deck written apart %.4f ps" $edge [dict get $ours path] $other]
        lappend result [expr {abs([dict get $ours path] - $other) <= 0.1}] \
            [expr {[dict get $ours path] == [dict get [lindex [dict get $ours stages] 0] delay]}]
    }
    lappend result [expr {abs([dict get $check rise delay] - [dict get $check fall delay]) > 5e-12}]
} -result {1 1 1 1 1}

# The separately written deck gives the time at which the output comes within
# 1% of VDD of its rail. A stop time 2 ps past it settles and one 2 ps short
# of it does not, with no doubling allowed.
test chainsim-settle-1 {an output just inside and just outside 1% of its rail at the stop time} -body {
    set check [inv_deck]
    set saved [list $tidemark::chainsim::wait $tidemark::chainsim::doublings]
    set result {}
    try {
        set tidemark::chainsim::doublings 0
        foreach edge {rise fall} {
            set ramp [tidemark::tables::ramp $levels $slew $edge]
            set edgeEnd [expr {$tidemark::chainsim::start + $ramp}]
            foreach margin {2e-12 -2e-12} {
                set tidemark::chainsim::wait [expr {[dict get $check $edge near] - $edgeEnd \
                    + $tidemark::chainsim::step + $margin}]
                lappend result [failure {tidemark::chainsim::run [file join $scratch settle_$edge] $inv $corner \
                    $netlists $levels $slew $load $edge}]
            }
        }
    } finally {
        lassign $saved tidemark::chainsim::wait tidemark::chainsim::doublings
    }
    set result
} -match glob -result {{no failure} {*round0: the output is still more than 1% of VDD off its rail at the stop time after 0 doublings*}\
    {no failure} {*round0: the output is still more than 1% of VDD off its rail at the stop time after 0 doublings*}}

test chainsim-doublings-1 {three unsettled rounds are run again, and a fourth fails} -body {
    set plain [tidemark::chainsim::run [file join $scratch plain] $inv $corner $netlists $levels $slew $load rise]
    set three [with_fake unsettled 3 {
        tidemark::chainsim::run [file join $scratch three] $inv $corner $netlists $levels $slew $load rise
    }]
    set four [with_fake unsettled 4 {
        failure {tidemark::chainsim::run [file join $scratch four] $inv $corner $netlists $levels $slew $load rise}
    }]
    list [expr {abs([dict get $three path] - [dict get $plain path]) < 0.01}] \
        [format %.6g [lindex [regexp -inline -line {^stop when time > (\S+)$} \
            [tidemark::read_file [file join $scratch three round3 deck.sp]]] 1]] \
        [lsort [glob -tails -directory [file join $scratch three] round*]] $four
} -match glob -result {1 8.26667e-09 {round0 round1 round2 round3}\
    {*four/round3: the output is still more than 1% of VDD off its rail at the stop time after 3 doublings of the time after the ramp (8e-09 s)}}

test chainsim-doublings-2 {each round doubles the time after the ramp} -body {
    with_fake unsettled 2 {
        tidemark::chainsim::run [file join $scratch rounds] $inv $corner $netlists $levels $slew $load rise
    }
    lmap round {0 1 2} {
        lindex [regexp -inline -line {^echo TM unsettled (\S+)$} [tidemark::read_file [file join $scratch rounds round$round deck.sp]]] 1
    }
} -result {1e-9 2e-9 4e-9}

test chainsim-run-1 {a missing, garbled or repeated result line of a run fails} -body {
    lmap mode {missing garbled twice} {
        with_fake $mode 0 {
            failure {tidemark::chainsim::run [file join $scratch fake_$mode] $inv $corner $netlists $levels $slew $load rise}
        }
    }
} -match glob -result {{*fake_missing/round0: the delay of stage u1 did not come back}\
    {*fake_garbled/round0: path delay '7.4E-11ps' is not a number} {*fake_twice/round0: stage u1 came back twice}}

test chainsim-chain-1 {the whole chain at typ_1p20V_25C: a positive path delay, the sum of its stages within 0.5 ps} -body {
    set chain [tidemark::chainsim::stages $chainFile]
    set result {}
    foreach edge {rise fall} {
        set outcome [tidemark::chainsim::run [file join $scratch chain_$edge] $chain $corner $netlists $levels $slew $load $edge]
        set sum 0.0
        set parts {}
        foreach stage [dict get $outcome stages] {
            set sum [expr {$sum + [dict get $stage delay]}]
            lappend parts [format "%s %.3f" [dict get $stage instance] [dict get $stage delay]]
        }
        puts [format "chainsim-chain-1: %s at in, path %.3f ps, stages %s, sum %.3f ps, %.2f s CPU" $edge \
            [dict get $outcome path] [join $parts {, }] $sum [dict get $outcome cpu]]
        lappend result [expr {[dict get $outcome path] > 0}] [expr {abs([dict get $outcome path] - $sum) <= 0.5}] \
            [lmap stage [dict get $outcome stages] {dict get $stage instance}]
    }
    set result
} -result {1 1 {u1 u2 u3 u4 u5 u6 u7} 1 1 {u1 u2 u3 u4 u5 u6 u7}}

unset ::env(TIDEMARK_BUILD)
cleanupTests
