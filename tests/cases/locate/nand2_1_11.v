module nand2_1_11_ring (Y);
  output Y;

  wire high;
  wire K, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11;

  sky130_fd_sc_hd__conb_1 tie (.HI(high), .LO());

  sky130_fd_sc_hd__nand2_1 stage1 (.A(K), .B(high), .Y(n2));
  sky130_fd_sc_hd__nand2_1 stage2 (.A(n2), .B(high), .Y(n3));
  sky130_fd_sc_hd__nand2_1 stage3 (.A(n3), .B(high), .Y(n4));
  sky130_fd_sc_hd__nand2_1 stage4 (.A(n4), .B(high), .Y(n5));
  sky130_fd_sc_hd__nand2_1 stage5 (.A(n5), .B(high), .Y(n6));
  sky130_fd_sc_hd__nand2_1 stage6 (.A(n6), .B(high), .Y(n7));
  sky130_fd_sc_hd__nand2_1 stage7 (.A(n7), .B(high), .Y(n8));
  sky130_fd_sc_hd__nand2_1 stage8 (.A(n8), .B(high), .Y(n9));
  sky130_fd_sc_hd__nand2_1 stage9 (.A(n9), .B(high), .Y(n10));
  sky130_fd_sc_hd__nand2_1 stage10 (.A(n10), .B(high), .Y(n11));
  sky130_fd_sc_hd__nand2_1 stage11 (.A(n11), .B(high), .Y(K));

  sky130_fd_sc_hd__buf_1 out (.A(K), .X(Y));
endmodule
