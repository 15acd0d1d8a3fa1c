// A register declaration, which a structural chain does not hold.
module chainsim_unknown (input wire in, output wire out);
    wire n1;
    reg spare;
    sg13g2_buf_8 u1 (.A(in), .X(n1));
    sg13g2_inv_1 u2 (.A(n1), .Y(out));
endmodule
