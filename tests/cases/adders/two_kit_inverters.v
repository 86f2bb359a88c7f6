// two of the kit's inverters between an input and an output port
module two_kit_inverters (a, y);
  input a;
  output y;
  wire n;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n));
  sky130_fd_sc_hd__inv_1 u2 (.A(n), .Y(y));
endmodule
