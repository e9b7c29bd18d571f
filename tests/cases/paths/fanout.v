// n1 loads two pins, of which u3.C is off the path to out1
module fanout (in, out1, out2);
  input in;
  output out1, out2;
  wire n1;

  sky130_fd_sc_hd__nand3b_4 u1 (.A_N(1'b0), .B(in), .C(1'b1), .Y(n1));
  sky130_fd_sc_hd__nand3b_4 u2 (.A_N(1'b0), .B(n1), .C(1'b1), .Y(out1));
  sky130_fd_sc_hd__nand3b_4 u3 (.A_N(1'b0), .B(1'b1), .C(n1), .Y(out2));
endmodule
