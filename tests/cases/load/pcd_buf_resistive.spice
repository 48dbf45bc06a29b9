* pcd_buf as an ideal follower of each input through 100 kohm, so that the wire slows its outputs
.subckt pcd_buf A A_N CLK CLKB Y Y_N VDD VSS
bfollow_y source_y vss v = v(a)
bfollow_y_n source_y_n vss v = v(a_n)
rout_y source_y y 100k
rout_y_n source_y_n y_n 100k
.ends pcd_buf
