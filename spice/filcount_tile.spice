* ==============================================================================
* filcount_tile.spice  Two by two tile of counting pixels
* ==============================================================================
* Pixel (row r, column c) uses col_c, rs_r, rst_r, vrst_r and anode_cr.

.include filcount_pixel.spice

.subckt filcount_tile col_a col_b rs_0 rs_1 rst_0 rst_1 vrst_0 vrst_1 tg tgb vq vg vs
+ anode_a0 anode_a1 anode_b0 anode_b1 vdd vss

* pixels
XA0 anode_a0 col_a rs_0 rst_0 vrst_0 tg tgb vq vg vs vdd vss filcount_pixel
XA1 anode_a1 col_a rs_1 rst_1 vrst_1 tg tgb vq vg vs vdd vss filcount_pixel
XB0 anode_b0 col_b rs_0 rst_0 vrst_0 tg tgb vq vg vs vdd vss filcount_pixel
XB1 anode_b1 col_b rs_1 rst_1 vrst_1 tg tgb vq vg vs vdd vss filcount_pixel

.ends filcount_tile
