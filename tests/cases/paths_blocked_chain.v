// The chain with A1 and A2 of u4 both high, which holds Y low whatever C1.
module chain (
    input  wire in,
    output wire out
);
    wire n1, n2, n3, n4, n5, n6;

    // A to X
    sg13g2_buf_8 u1 (.A(in), .X(n1));

    // A_N to Y with B = 1 and C = 1: Y = A_N
    sg13g2_nand3b_1 u2 (.A_N(n1), .B(1'b1), .C(1'b1), .Y(n2));

    // A to X with B = 0: X = A
    sg13g2_xor2_1 u3 (.A(n2), .B(1'b0), .X(n3));

    // C1 to Y, blocked: A1 and A2 high hold Y low
    sg13g2_a221oi_1 u4 (.A1(1'b1), .A2(1'b1), .B1(1'b0), .B2(1'b0), .C1(n3), .Y(n4));

    // S to X with A0 = 0 and A1 = 1: X = S, the arc with when !A0&A1
    sg13g2_mux2_2 u5 (.A0(1'b0), .A1(1'b1), .S(n4), .X(n5));

    // A to Z with TE_B = 0: Z = A
    sg13g2_ebufn_2 u6 (.A(n5), .TE_B(1'b0), .Z(n6));

    // A to Y: Y = !A
    sg13g2_inv_1 u7 (.A(n6), .Y(out));
endmodule
