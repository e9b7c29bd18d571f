// in reaches out only through u1 and u2, which need s high and s low
module false_path (in, s, out);
  input in, s;
  output out;
  wire n1;

  sky130_fd_sc_hd__nand3b_4 u1 (.A_N(1'b0), .B(in), .C(s), .Y(n1));
  sky130_fd_sc_hd__nand3b_4 u2 (.A_N(s), .B(n1), .C(1'b1), .Y(out));
endmodule
