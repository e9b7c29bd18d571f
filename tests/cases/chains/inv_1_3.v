// 3 inv_1 in a row on A, the last loaded by the A pin of one more
module inv_1_3 (in, out);
  input in;
  output out;
  wire n1, n2, open;

  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(out));
  sky130_fd_sc_hd__inv_1 load (.A(out), .Y(open));
endmodule
