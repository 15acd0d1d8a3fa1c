// u2 hangs on n2, which nothing drives, so the path ends at n1.
module chainsim_short (input wire in, output wire out);
    wire n1, n2;
    sg13g2_buf_8 u1 (.A(in), .X(n1));
    sg13g2_inv_1 u2 (.A(n2), .Y(out));
endmodule
