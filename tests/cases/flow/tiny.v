// two-stage synchroniser with a buffered output, for timing.tcl tests
module tiny (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire meta, sync;
  sg13g2_dfrbpq_1 first (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(meta));
  sg13g2_dfrbpq_1 second (.CLK(clk), .D(meta), .RESET_B(rst_n), .Q(sync));
  sg13g2_buf_1 drive (.A(sync), .X(q));
endmodule
