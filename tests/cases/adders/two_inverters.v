// two of the library's inverters between an input and an output port
module two_inverters (a, y);
  input a;
  output y;
  wire n;
  unripple_inv_1 u1 (.A(a), .Y(n));
  unripple_inv_1 u2 (.A(n), .Y(y));
endmodule
