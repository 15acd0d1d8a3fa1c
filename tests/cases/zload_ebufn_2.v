module zload_ebufn_2 (a, te_b, z);
  input a, te_b;
  output z;

  sg13g2_ebufn_2 driver (.A(a), .TE_B(te_b), .Z(z));
endmodule
