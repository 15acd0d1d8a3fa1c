// A short path through sg13g2_ebufn_2 between two inverters, from in to out.
module chain (
    input  wire in,
    output wire out
);
    wire n1, n2;

    // A to Y: Y = !A
    sg13g2_inv_1 u1 (.A(in), .Y(n1));

    // A to Z with TE_B = 0: Z = A
    sg13g2_ebufn_2 u2 (.A(n1), .TE_B(1'b0), .Z(n2));

    // A to Y: Y = !A
    sg13g2_inv_1 u3 (.A(n2), .Y(out));
endmodule
