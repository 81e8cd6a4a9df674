* Direction latch and range register

* dir high charges the ramp, en low forces it high
.subckt latch hi lo en range dir range_q vdd vss

* Trip inputs, active low into the NAND pair
* comp_hi can sit high while its bias comes up after en, and a reset then would turn the ramp near
* ground and let the range register take range A there. Its trip is therefore ignored until comp_hi
* has once read the ramp below V_H after en, which a small NAND latch remembers. en low clears the
* latch through the NAND2B, because comp_hi reads low on the grounded ramp while en is low, and
* after a short en-low pulse the guard would otherwise be open already when en rises.
xrdyin hiset hi en vdd vss sg13g2_nand2b_1
xrdy ready hiset readyb vdd vss sg13g2_nand2_1
xrdyb readyb en ready vdd vss sg13g2_nand2_1
xihi hib hi ready vdd vss sg13g2_nand2_1
xilo lob lo vdd vss sg13g2_inv_1

* SR latch
xset dir lob dirb en vdd vss sg13g2_nand3_1
xrst dirb hib dir vdd vss sg13g2_nand2_1

* Range register, holding the plate switch closed while disabled
* The register resets to range B, so that C_B is discharged with the ramp and charges with it
* during the first half period. It takes the range pin at each start of a charge ramp, so the plate
* opens at V_L and holds V_L across C_B, and a later change to range B moves little charge.
xirng rangeb range vdd vss sg13g2_inv_1
xreg rq rqb dir rangeb en vdd vss sg13g2_dfrbp_1

* Plate refresh in range A
* The floating C_B plate leaks toward vss at 110 C, so the switch is also closed from each set edge
* until comp_lo releases, which puts the plate back at vss once a period. The pulse ends when the
* ramp has climbed back through V_L, the level at which a range-B ramp passes it, so the first
* range-B charge after a change starts where a settled one does.
xdrv range_q dir lo rqb vdd vss sg13g2_a21o_2

* Estimated wire loads
cw1 hib vss 2f
cw2 lob vss 2f
cw3 dirb vss 3f
cw4 dir vss 8f
cw5 rangeb vss 2f
cw6 range_q vss 5f
cw7 ready vss 2f
cw8 readyb vss 1f
cw9 hiset vss 1f
.ends latch
