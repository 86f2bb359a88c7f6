// an inverter reads a net that nothing drives
module undriven (a, b, ci, s, co);
  input [0:0] a;
  input [0:0] b;
  input ci;
  output [0:0] s;
  output co;
  wire floating;
  unripple_inv_1 b0_inv_a (.A(floating), .Y(s[0]));
  unripple_inv_1 b0_inv_c (.A(ci), .Y(co));
endmodule
