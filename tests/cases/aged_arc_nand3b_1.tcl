# AGED ARC CASE
# sg13g2_nand3b_1, B to Y rising (B falls with A_N low and C high), at
# typ_1p20V_125C, 0.3294 ns and 0.0234 pF. B's own probability is skewed,
# because P2, gated by B alone, keeps a duty of 1 - p(B) under the correct
# and the inverted predicate alike when only A_N and C are skewed.
set cell sg13g2_nand3b_1
set corner typ_1p20V_125C
set related B
set pin Y
set side {A_N 0 C 1}
set slew 0.3294
set load 0.0234
set probabilities {A_N 0.2 B 0.1 C 0.7}

# Test parameters of our own, not the assumed ones of config/bti.tcl. At
# 125 C and 10 years, T0 = 1 ms gives C.t of about 2e5, so an exponent of
# 1/4 multiplies every shift by (C.t)^(1/12), about 2.8.
set parameters {A_nbti 0.0208 A_pbti 0.0069 T0 1e-3 R 0.5}
set years 10
set temperature 125

# STRESS MAP, LABELLED FROM THE NETLIST AND THE UNTIED DC POINTS
# States are {A_N B C}. The stack runs Y, N1 (gate net1), net2, N2 (gate B),
# net3, N3 (gate C), VSS, and net1 is A_N inverted by P0 and N0.
# - P0, P2, P3: gate A_N, B, C, source VDD; stressed while the gate is low.
# - P1: gate net1, source VDD; stressed while A_N is high.
# - N0, N3: gate A_N, C, source VSS; stressed while the gate is high.
# - N1: gate net1, high while A_N is low, but its source (net2) sits near
#   1.02 V unless B and C are both high, so only {0 1 1} stresses it.
# - N2: gate B, source net3; {0 1 0} leaves net3 at 0.98 V, so it is
#   stressed in {0 1 1}, {1 1 0} (net3 at 0.06 V) and {1 1 1}.
set stressed {
    P0 {pmos {{0 0 0} {0 0 1} {0 1 0} {0 1 1}}}
    P1 {pmos {{1 0 0} {1 0 1} {1 1 0} {1 1 1}}}
    P2 {pmos {{0 0 0} {0 0 1} {1 0 0} {1 0 1}}}
    P3 {pmos {{0 0 0} {0 1 0} {1 0 0} {1 1 0}}}
    N0 {nmos {{1 0 0} {1 0 1} {1 1 0} {1 1 1}}}
    N1 {nmos {{0 1 1}}}
    N2 {nmos {{0 1 1} {1 1 0} {1 1 1}}}
    N3 {nmos {{0 0 1} {0 1 1} {1 0 1} {1 1 1}}}
}

# DUTIES WITH AND WITHOUT EACH FAULT
# The inverted predicate counts a PMOS as stressed while its gate is high,
# so each PMOS takes the other states' weight. The exponent and sign faults
# leave the duties as they are. P2 pulls Y up on this arc, and N1 to N3 are
# the opposing stack.
set duties {
    P0 {correct 0.8   inverted 0.2   exponent 0.8   sign 0.8}
    P1 {correct 0.2   inverted 0.8   exponent 0.2   sign 0.2}
    P2 {correct 0.9   inverted 0.1   exponent 0.9   sign 0.9}
    P3 {correct 0.3   inverted 0.7   exponent 0.3   sign 0.3}
    N0 {correct 0.2   inverted 0.2   exponent 0.2   sign 0.2}
    N1 {correct 0.056 inverted 0.056 exponent 0.056 sign 0.056}
    N2 {correct 0.076 inverted 0.076 exponent 0.076 sign 0.076}
    N3 {correct 0.7   inverted 0.7   exponent 0.7   sign 0.7}
}
