// an adder netlist cut short before its endmodule
module addone1 (a, b, ci, s, co);
  input [0:0] a;
  input [0:0] b;
  input ci;
  output [0:0] s;
  output co;
