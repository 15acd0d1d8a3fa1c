// Net n1 has two drivers, u1 and u2.
module chainsim_twice (input wire in, output wire out);
    wire n1;
    sg13g2_buf_8 u1 (.A(in), .X(n1));
    sg13g2_inv_1 u2 (.A(in), .Y(n1));
    sg13g2_inv_1 u3 (.A(n1), .Y(out));
endmodule
