// two pcd_buf stages and a static buffer
module probe (clk, clkb, a, a_n, y, y_n, s, t);
  input clk, clkb, a, a_n, s;
  output y, y_n, t;
  wire d, d_n;

  pcd_buf stage_1 (.A(a), .A_N(a_n), .CLK(clk), .CLKB(clkb), .Y(d), .Y_N(d_n));
  pcd_buf stage_2 (.A(d), .A_N(d_n), .CLK(clk), .CLKB(clkb), .Y(y), .Y_N(y_n));
  sg13g2_buf_1 static_1 (.A(s), .X(t));
endmodule
