# a base-0 rail floats at 0 while its partner rises with clk, and every wire
# beside it lifts the 0 through its coupling (doc/block.rst), so the data nets
# keep 0.6 um from other wires on every routing layer
create_ndr -name base0 \
  -spacing {Metal2 0.6 Metal3 0.6 Metal4 0.6 Metal5 0.6} \
  -width {Metal2 0.2 Metal3 0.2 Metal4 0.2 Metal5 0.2}
foreach net [get_nets {a0 a0_n a1 a1_n y0 y0_n y1 y1_n a2 a2_n b2 b2_n y2 y2_n d0_* d1_* d2_*}] {
  assign_ndr -ndr base0 -net [get_full_name $net]
}
