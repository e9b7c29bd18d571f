// 3 nand2_1 in a row on A, B high, the last loaded by the A pin of one more
module nand2_1_3 (in, out);
  input in;
  output out;
  wire n1, n2, open;

  sky130_fd_sc_hd__nand2_1 u1 (.A(in), .B(1'b1), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__nand2_1 u3 (.A(n2), .B(1'b1), .Y(out));
  sky130_fd_sc_hd__nand2_1 load (.A(out), .B(1'b1), .Y(open));
endmodule
