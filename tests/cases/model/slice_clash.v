// an add-one slice whose A and AN are one net, so its pass node is pulled both ways and Y floats
module slice (a, b, ci, s, co);
  input [0:0] a;
  input [0:0] b;
  input ci;
  output [0:0] s;
  output co;
  unripple_addonel_1 b0_slice_1 (.A(a[0]), .AN(a[0]), .CI(ci), .Y(s[0]));
  unripple_inv_1 b0_inv (.A(b[0]), .Y(co));
endmodule
