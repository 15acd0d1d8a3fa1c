// One inverter between in and out.
module chainsim_inv_1 (input wire in, output wire out);
    sg13g2_inv_1 u1 (.A(in), .Y(out));
endmodule
