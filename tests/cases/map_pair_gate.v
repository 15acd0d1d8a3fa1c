module pair (a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  wire n1;
  wire n2;
  case_nand2 u1 (.A(a), .B(b), .Y(n1));
  case_inv u2 (.A(c), .Y(n2));
  case_nand2 u3 (.A(n1), .B(n2), .Y(y));
  case_inv u4 (.A(a), .Y(z));
endmodule
