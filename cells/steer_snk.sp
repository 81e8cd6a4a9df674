* Sink steering array

* One unit: 45 nA NMOS sink drawn from the shared node or from vdd
.subckt steer_snk_unit vbias sel selb nsh vdd vss
* Long and wide enough for about 3% current sigma at 45 nA
xmu y vbias vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* Minimum switches, at 45 nA they sit in weak inversion
xmon nsh sel y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmoff vdd selb y vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends steer_snk_unit

.subckt steer_snk b0 b1 b2 vbias nsh vdd vss

* Local bit inverters
xi0 b0b b0 vdd vss sg13g2_inv_1
xi1 b1b b1 vdd vss sg13g2_inv_1
xi2 b2b b2 vdd vss sg13g2_inv_1

* Weights 1, 2 and 4
xu0 vbias b0 b0b nsh vdd vss steer_snk_unit
xu1a vbias b1 b1b nsh vdd vss steer_snk_unit
xu1b vbias b1 b1b nsh vdd vss steer_snk_unit
xu2a vbias b2 b2b nsh vdd vss steer_snk_unit
xu2b vbias b2 b2b nsh vdd vss steer_snk_unit
xu2c vbias b2 b2b nsh vdd vss steer_snk_unit
xu2d vbias b2 b2b nsh vdd vss steer_snk_unit
.ends steer_snk
