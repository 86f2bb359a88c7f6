// two inverters in a ring
module ring (a, b, ci, s, co);
  input [0:0] a;
  input [0:0] b;
  input ci;
  output [0:0] s;
  output co;
  unripple_inv_1 b0_inv_a (.A(co), .Y(s[0]));
  unripple_inv_1 b0_inv_b (.A(s[0]), .Y(co));
endmodule
