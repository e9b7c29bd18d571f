module path6 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, carry;

  sky130_fd_sc_hd__a221oi_1 u1 (.A1(in), .A2(1'b1), .B1(1'b0), .B2(1'b0), .C1(1'b0), .Y(n1));
  sky130_fd_sc_hd__mux2i_2 u2 (.A0(n1), .A1(1'b0), .S(1'b0), .Y(n2));
  sky130_fd_sc_hd__xnor2_1 u3 (.A(n2), .B(1'b1), .Y(n3));
  sky130_fd_sc_hd__nand3b_4 u4 (.A_N(1'b0), .B(n3), .C(1'b1), .Y(n4));
  sky130_fd_sc_hd__o2bb2ai_1 u5 (.A1_N(1'b0), .A2_N(1'b0), .B1(n4), .B2(1'b0), .Y(n5));
  sky130_fd_sc_hd__fa_1 u6 (.A(n5), .B(1'b0), .CIN(1'b0), .COUT(carry), .SUM(out));
endmodule
