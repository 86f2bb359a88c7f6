// three of the kit's cells, whose Liberty areas add up to 27.5264 um2 by hand
module three_cells (a, b, c, y, s, co);
  input a;
  input b;
  input c;
  output y;
  output s;
  output co;
  wire n;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n), .B(b), .Y(y));
  sky130_fd_sc_hd__fa_1 u3 (.A(a), .B(b), .CIN(c), .COUT(co), .SUM(s));
endmodule
