package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tidemark

# HELPERS
proc truth_table {vars body} {
    namespace eval ::logic_rows {}
    set truth {}
    foreach row [tidemark::logic::assignments [llength $vars]] {
        foreach name $vars value $row {
            set ::logic_rows::$name $value
        }
        dict set truth $row [expr {[namespace eval ::logic_rows [list expr $body]] ? 1 : 0}]
    }
    return $truth
}

proc values_of {vars row} {
    set values {}
    foreach name $vars value $row {
        dict set values $name $value
    }
    return $values
}

proc column {text vars} {
    set tree [tidemark::logic::parse $text]
    lmap row [tidemark::logic::assignments [llength $vars]] {
        tidemark::logic::evaluate $tree [values_of $vars $row]
    }
}

# PARSE AND EVALUATE
test logic-parse-1 {the mux select when of the kit} -body {
    list [column {(!A0 * A1)} {A0 A1}] [tidemark::logic::variables [tidemark::logic::parse {(!A0 * A1)}]]
} -result {{0 1 0 0} {A0 A1}}

test logic-parse-2 {the nand3b function of the kit} -body {
    column {!(!A_N*B*C)} {A_N B C}
} -result {1 1 1 0 1 1 1 1}

test logic-parse-3 {the xor function of the kit} -body {
    column {(A^B)} {A B}
} -result {0 1 1 0}

test logic-parse-4 {an a221oi leakage when without parentheses} -body {
    tidemark::logic::equal {A1&!A2&!B1&!C1+!A1&A2&!B1&!C1} {(A1^A2)*!B1*!C1}
} -result 1

test logic-parse-5 {postfix not and juxtaposition} -body {
    list [tidemark::logic::equal {A B'} {A*!B}] [tidemark::logic::equal {A (B + C)'} {A&!B&!C}] \
        [tidemark::logic::equal {(A)'B} {!A*B}]
} -result {1 1 1}

test logic-parse-6 {or written both ways, constants} -body {
    list [tidemark::logic::equal {A|B} {A+B}] [column {A*1+0} {A}] [column {!0*(1^A)} {A}]
} -result {1 {0 1} {1 0}}

test logic-parse-7 {and binds tighter than or} -body {
    list [column {A+B*C} {A B C}] [column {(A+B)*C} {A B C}]
} -result {{0 0 0 1 1 1 1 1} {0 0 0 1 0 1 0 1}}

test logic-parse-8 {xor binds tighter than and} -body {
    column {A*B^C} {A B C}
} -result {0 0 0 0 0 1 1 0}

test logic-parse-9 {a trailing operator fails naming the expression} -body {
    tidemark::logic::parse {A + }
} -returnCodes error -result {garbled Boolean expression 'A + ': an operand is missing at the end}

test logic-parse-10 {an unclosed parenthesis fails} -body {
    tidemark::logic::parse {(A0 * A1}
} -returnCodes error -result {garbled Boolean expression '(A0 * A1': missing ')'}

test logic-parse-11 {a stray closing parenthesis fails} -body {
    tidemark::logic::parse {A)}
} -returnCodes error -result {garbled Boolean expression 'A)': unexpected ')'}

test logic-parse-12 {an unknown character fails} -body {
    tidemark::logic::parse {A @ B}
} -returnCodes error -result {garbled Boolean expression 'A @ B': unexpected character '@'}

test logic-parse-13 {two operators in a row fail} -body {
    tidemark::logic::parse {A ** B}
} -returnCodes error -result {garbled Boolean expression 'A ** B': an operand is missing before '*'}

test logic-parse-14 {an empty expression fails} -body {
    tidemark::logic::parse {  }
} -returnCodes error -result {garbled Boolean expression '  ': it is empty}

test logic-parse-15 {a constant other than 0 or 1 fails} -body {
    tidemark::logic::parse {2*A}
} -returnCodes error -result {garbled Boolean expression '2*A': constant '2' is neither 0 nor 1}

test logic-evaluate-1 {a variable without a value fails naming it} -body {
    tidemark::logic::evaluate [tidemark::logic::parse {A*B}] {A 1}
} -returnCodes error -result {no value for 'B' in the Boolean expression}

test logic-evaluate-2 {a value other than 0 or 1 fails} -body {
    tidemark::logic::evaluate [tidemark::logic::parse {A}] {A Z}
} -returnCodes error -result {value 'Z' of 'A' is neither 0 nor 1}

# EQUALITY
test logic-equal-1 {the kit nand3b_1 leakage when against its plain form} -body {
    tidemark::logic::equal {(B * !C) + (!B)} {!(B*C)}
} -result 1

test logic-equal-2 {different functions} -body {
    list [tidemark::logic::equal {A^B} {A+B}] [tidemark::logic::equal {A} {A*B}] \
        [tidemark::logic::equal {(!A0 * A1)} {(A0 * !A1)}]
} -result {0 0 0}

test logic-equal-3 {a variable that does not matter} -body {
    tidemark::logic::equal {A} {A*(B+!B)}
} -result 1

test logic-equal-4 {a garbled side fails} -body {
    tidemark::logic::equal {A} {A+}
} -returnCodes error -match glob -result {garbled Boolean expression 'A+': *}

# SUM OF PRODUCTS
test logic-sop-1 {mux2 table gives the kit function} -body {
    set vars {A0 A1 S}
    set function [tidemark::logic::sop [truth_table $vars {$S ? $A1 : $A0}] $vars]
    list $function [tidemark::logic::equal $function {(!S*A0)+(S*A1)}]
} -result {(A0*!S)+(A1*S) 1}

test logic-sop-2 {xor2 table gives the kit function} -body {
    set vars {A B}
    set function [tidemark::logic::sop [truth_table $vars {$A != $B}] $vars]
    list $function [tidemark::logic::equal $function {(A^B)}]
} -result {(A*!B)+(!A*B) 1}

test logic-sop-3 {a221oi table gives the kit function in four products} -body {
    set vars {A1 A2 B1 B2 C1}
    set function [tidemark::logic::sop [truth_table $vars {!(($A1 && $A2) || ($B1 && $B2) || $C1)}] $vars]
    list [llength [split $function +]] [tidemark::logic::equal $function {!((A1*A2)+(B1*B2)+C1)}]
} -result {4 1}

test logic-sop-4 {nand3b table} -body {
    set vars {A_N B C}
    set function [tidemark::logic::sop [truth_table $vars {!(!$A_N && $B && $C)}] $vars]
    list $function [tidemark::logic::equal $function {!(!A_N*B*C)}]
} -result {A_N+!B+!C 1}

test logic-sop-5 {constants} -body {
    list [tidemark::logic::sop {{0 0} 0 {0 1} 0 {1 0} 0 {1 1} 0} {A B}] \
        [tidemark::logic::sop {{0 0} 1 {0 1} 1 {1 0} 1 {1 1} 1} {A B}]
} -result {0 1}

test logic-sop-6 {released rows are don't-cares, so ebufn gives A} -body {
    tidemark::logic::sop {{0 0} 0 {0 1} 1 {1 0} - {1 1} -} {TE_B A}
} -result A

test logic-sop-7 {a missing row fails naming it} -body {
    tidemark::logic::sop {{0 0} 0 {0 1} 1 {1 0} 1} {A B}
} -returnCodes error -result {truth table over {A B} has no row {1 1}}

test logic-sop-8 {a value other than 0, 1 or - fails} -body {
    tidemark::logic::sop {{0 0} 0 {0 1} 1 {1 0} Z {1 1} 1} {A B}
} -returnCodes error -result {truth table row {1 0} holds 'Z', not 0, 1 or -}

test logic-sop-9 {an extra row fails} -body {
    tidemark::logic::sop {{0 0} 0 {0 1} 1 {1 0} 1 {1 1} 1 {1 1 1} 0} {A B}
} -returnCodes error -result {truth table over {A B} has 5 rows, not 4}

# SIDE STATES
test logic-state-1 {a221oi side state as the kit writes it} -body {
    list [tidemark::logic::minterm_string {1 1 0 0} {A2 B1 B2 C1}] \
        [tidemark::logic::sdf_cond {1 1 0 0} {A2 B1 B2 C1}]
} -result {{(A2 * B1 * !B2 * !C1)} {A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && C1 == 1'b0}}

test logic-state-2 {one side input} -body {
    list [tidemark::logic::minterm_string 0 B] [tidemark::logic::sdf_cond 0 B]
} -result {!B {B == 1'b0}}

test logic-state-3 {the minterm is true in its own state only} -body {
    column [tidemark::logic::minterm_string {0 1} {A0 A1}] {A0 A1}
} -result {0 1 0 0}

test logic-state-4 {a state of the wrong length fails} -body {
    tidemark::logic::minterm_string {1 0} {A B C}
} -returnCodes error -result {state {1 0} does not give one value for each of {A B C}}

test logic-state-5 {a value other than 0 or 1 fails} -body {
    tidemark::logic::sdf_cond {1 Z} {A B}
} -returnCodes error -result {value 'Z' of 'B' is neither 0 nor 1}

cleanupTests
