* Direction latch and range register

* dir high charges the ramp, en low forces it high
.subckt latch hi lo en range dir range_q vdd vss

* Trip inputs, active low into the NAND pair
xihi hib hi vdd vss sg13g2_inv_1
xilo lob lo vdd vss sg13g2_inv_1

* SR latch
xset dir lob dirb en vdd vss sg13g2_nand3_1
xrst dirb hib dir vdd vss sg13g2_nand2_1

* Range register, loads at en rising and at each start of a charge ramp
xclk rclk dir en vdd vss sg13g2_and2_1
xreg rq rqb rclk range vdd vdd vss sg13g2_dfrbp_1
xdrv range_q rq vdd vss sg13g2_buf_2

* Estimated wire loads
cw1 hib vss 2f
cw2 lob vss 2f
cw3 dirb vss 3f
cw4 dir vss 8f
cw5 rclk vss 2f
cw6 range_q vss 5f
.ends latch
