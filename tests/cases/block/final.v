module probe (a,
    a_n,
    clk,
    clkb,
    s,
    t,
    y,
    y_n);
 input a;
 input a_n;
 input clk;
 input clkb;
 input s;
 output t;
 output y;
 output y_n;

 wire d;
 wire d_n;

 /* routed */
 sg13g2_buf_1 static_1 (.A(s),
    .X(t));
 pcd_buf \stage_1  (.A(a),
    .A_N(a_n),
    .CLK(clk),
    .CLKB(clkb),
    .Y(d),
    .Y_N(d_n));
 pcd_buf stage_2 (.A(d),
    .A_N(d_n),
    .CLK(clk),
    .CLKB(clkb),
    .Y(y),
    .Y_N(y_n));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_1 ();
endmodule
