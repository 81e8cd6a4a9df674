* Clock output buffer

.subckt buffer dir clk_out vdd vss
xi1 mid dir vdd vss sg13g2_inv_2
xi2 clk_out mid vdd vss sg13g2_inv_4
cw1 mid vss 3f
.ends buffer
