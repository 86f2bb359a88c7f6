// the 16-bit adder as a user would write it for the kit's cells
module adder16 (a, b, ci, s, co);
  input [15:0] a;
  input [15:0] b;
  input ci;
  output [15:0] s;
  output co;
  assign {co, s} = a + b + ci;
endmodule
