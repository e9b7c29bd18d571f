module buffer (in, out);
  input in;
  output out;
  wire n1;

  sky130_fd_sc_hd__buf_1 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__buf_1 u2 (.A(n1), .X(out));
endmodule
