module liberty_sta_nand2 (a, b, y);
  input a, b;
  output y;

  sg13g2_nand2_1 gate (.A(a), .B(b), .Y(y));
endmodule
