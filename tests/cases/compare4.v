module compare4 (a, b, less, equal);
  input [3:0] a, b;
  output less, equal;

  assign less = a < b;
  assign equal = a == b;
endmodule
