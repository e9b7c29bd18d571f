module mux4 (data, select, out);
  input [3:0] data;
  input [1:0] select;
  output out;

  assign out = select[1] ? (select[0] ? data[3] : data[2])
                         : (select[0] ? data[1] : data[0]);
endmodule
