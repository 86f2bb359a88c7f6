// one buffer between an input and an output port, for STA at a grid point of its table
module one_buffer (a, x);
  input a;
  output x;
  unripple_buf_2 u (.A(a), .X(x));
endmodule
