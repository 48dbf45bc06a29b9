* pcd_buf, the port list continued on a second line
.subckt pcd_buf Y Y_N A A_N
+ CLK CLKB VDD VSS
C0 Y VSS 1f
C1 Y_N VSS 1f
.ends pcd_buf
