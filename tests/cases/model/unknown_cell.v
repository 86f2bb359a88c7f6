// an adder netlist that instantiates a cell with no description
module addone1 (a, b, ci, s, co);
  input [0:0] a;
  input [0:0] b;
  input ci;
  output [0:0] s;
  output co;
  unripple_nokit_1 b0_fa_0 (.A(a[0]), .B(b[0]), .CI(ci), .CO(co), .S(s[0]));
endmodule
