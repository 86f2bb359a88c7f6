// an adder netlist whose third instance line is cut short
module addone1 (a, b, ci, s, co);
  input [0:0] a;
  input [0:0] b;
  input ci;
  output [0:0] s;
  output co;
  wire b0_zero;
  unripple_tielo_1 b0_tielo (.LO(b0_zero));
  unripple_fa_1 b0_fa_0 (.A(a[0]), .B(b[0]), .CI(b0_zero), .CO(b0_c_0),
endmodule
