// two eight-stage pcd_buf chains on the power clocks, pcd_and2 behind chains
// of one and two pcd_buf and ahead of a further one, and two static chains of
// two sg13g2_buf_1 in the same rows
module vireo_block (clk, clkb, a0, a0_n, y0, y0_n, a1, a1_n, y1, y1_n,
                    a2, a2_n, b2, b2_n, y2, y2_n, s0, t0, s1, t1);
  input clk, clkb;
  input a0, a0_n, a1, a1_n, a2, a2_n, b2, b2_n;
  output y0, y0_n, y1, y1_n, y2, y2_n;
  input s0, s1;
  output t0, t1;

  wire d0_1, d0_1_n, d0_2, d0_2_n, d0_3, d0_3_n, d0_4, d0_4_n, d0_5, d0_5_n, d0_6, d0_6_n, d0_7, d0_7_n;
  wire d1_1, d1_1_n, d1_2, d1_2_n, d1_3, d1_3_n, d1_4, d1_4_n, d1_5, d1_5_n, d1_6, d1_6_n, d1_7, d1_7_n;
  wire d2_a, d2_a_n, d2_b1, d2_b1_n, d2_b, d2_b_n, d2_y, d2_y_n;
  wire u0, u1;

  pcd_buf chain0_1 (.A(a0),     .A_N(a0_n),   .CLK(clk), .CLKB(clkb), .Y(d0_1), .Y_N(d0_1_n));
  pcd_buf chain0_2 (.A(d0_1),   .A_N(d0_1_n), .CLK(clk), .CLKB(clkb), .Y(d0_2), .Y_N(d0_2_n));
  pcd_buf chain0_3 (.A(d0_2),   .A_N(d0_2_n), .CLK(clk), .CLKB(clkb), .Y(d0_3), .Y_N(d0_3_n));
  pcd_buf chain0_4 (.A(d0_3),   .A_N(d0_3_n), .CLK(clk), .CLKB(clkb), .Y(d0_4), .Y_N(d0_4_n));
  pcd_buf chain0_5 (.A(d0_4),   .A_N(d0_4_n), .CLK(clk), .CLKB(clkb), .Y(d0_5), .Y_N(d0_5_n));
  pcd_buf chain0_6 (.A(d0_5),   .A_N(d0_5_n), .CLK(clk), .CLKB(clkb), .Y(d0_6), .Y_N(d0_6_n));
  pcd_buf chain0_7 (.A(d0_6),   .A_N(d0_6_n), .CLK(clk), .CLKB(clkb), .Y(d0_7), .Y_N(d0_7_n));
  pcd_buf chain0_8 (.A(d0_7),   .A_N(d0_7_n), .CLK(clk), .CLKB(clkb), .Y(y0),   .Y_N(y0_n));

  pcd_buf chain1_1 (.A(a1),     .A_N(a1_n),   .CLK(clk), .CLKB(clkb), .Y(d1_1), .Y_N(d1_1_n));
  pcd_buf chain1_2 (.A(d1_1),   .A_N(d1_1_n), .CLK(clk), .CLKB(clkb), .Y(d1_2), .Y_N(d1_2_n));
  pcd_buf chain1_3 (.A(d1_2),   .A_N(d1_2_n), .CLK(clk), .CLKB(clkb), .Y(d1_3), .Y_N(d1_3_n));
  pcd_buf chain1_4 (.A(d1_3),   .A_N(d1_3_n), .CLK(clk), .CLKB(clkb), .Y(d1_4), .Y_N(d1_4_n));
  pcd_buf chain1_5 (.A(d1_4),   .A_N(d1_4_n), .CLK(clk), .CLKB(clkb), .Y(d1_5), .Y_N(d1_5_n));
  pcd_buf chain1_6 (.A(d1_5),   .A_N(d1_5_n), .CLK(clk), .CLKB(clkb), .Y(d1_6), .Y_N(d1_6_n));
  pcd_buf chain1_7 (.A(d1_6),   .A_N(d1_6_n), .CLK(clk), .CLKB(clkb), .Y(d1_7), .Y_N(d1_7_n));
  pcd_buf chain1_8 (.A(d1_7),   .A_N(d1_7_n), .CLK(clk), .CLKB(clkb), .Y(y1),   .Y_N(y1_n));

  pcd_buf gate2_a1 (.A(a2), .A_N(a2_n), .CLK(clk), .CLKB(clkb), .Y(d2_a), .Y_N(d2_a_n));
  pcd_buf gate2_b1 (.A(b2), .A_N(b2_n), .CLK(clk), .CLKB(clkb), .Y(d2_b1), .Y_N(d2_b1_n));
  pcd_buf gate2_b2 (.A(d2_b1), .A_N(d2_b1_n), .CLK(clk), .CLKB(clkb), .Y(d2_b), .Y_N(d2_b_n));
  pcd_and2 gate2 (.A(d2_a), .A_N(d2_a_n), .B(d2_b), .B_N(d2_b_n), .CLK(clk), .CLKB(clkb),
                  .Y(d2_y), .Y_N(d2_y_n));
  pcd_buf gate2_y (.A(d2_y), .A_N(d2_y_n), .CLK(clk), .CLKB(clkb), .Y(y2), .Y_N(y2_n));

  sg13g2_buf_1 static0_1 (.A(s0), .X(u0));
  sg13g2_buf_1 static0_2 (.A(u0), .X(t0));
  sg13g2_buf_1 static1_1 (.A(s1), .X(u1));
  sg13g2_buf_1 static1_2 (.A(u1), .X(t1));
endmodule
