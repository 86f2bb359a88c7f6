// two inverters drive one net
module twice (a, b, ci, s, co);
  input [0:0] a;
  input [0:0] b;
  input ci;
  output [0:0] s;
  output co;
  unripple_inv_1 b0_inv_a (.A(a[0]), .Y(s[0]));
  unripple_inv_1 b0_inv_b (.A(b[0]), .Y(s[0]));
  unripple_inv_1 b0_inv_c (.A(ci), .Y(co));
endmodule
