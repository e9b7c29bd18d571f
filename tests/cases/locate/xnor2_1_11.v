module xnor2_1_11_ring (Y);
  output Y;

  wire low;
  wire K, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11;

  sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(low));

  sky130_fd_sc_hd__xnor2_1 stage1 (.A(K), .B(low), .Y(n2));
  sky130_fd_sc_hd__xnor2_1 stage2 (.A(n2), .B(low), .Y(n3));
  sky130_fd_sc_hd__xnor2_1 stage3 (.A(n3), .B(low), .Y(n4));
  sky130_fd_sc_hd__xnor2_1 stage4 (.A(n4), .B(low), .Y(n5));
  sky130_fd_sc_hd__xnor2_1 stage5 (.A(n5), .B(low), .Y(n6));
  sky130_fd_sc_hd__xnor2_1 stage6 (.A(n6), .B(low), .Y(n7));
  sky130_fd_sc_hd__xnor2_1 stage7 (.A(n7), .B(low), .Y(n8));
  sky130_fd_sc_hd__xnor2_1 stage8 (.A(n8), .B(low), .Y(n9));
  sky130_fd_sc_hd__xnor2_1 stage9 (.A(n9), .B(low), .Y(n10));
  sky130_fd_sc_hd__xnor2_1 stage10 (.A(n10), .B(low), .Y(n11));
  sky130_fd_sc_hd__xnor2_1 stage11 (.A(n11), .B(low), .Y(K));

  sky130_fd_sc_hd__buf_1 out (.A(K), .X(Y));
endmodule
