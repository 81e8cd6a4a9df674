* Upper threshold comparator

* out is high while inp is above vth
.subckt comp_hi inp vth out nbias vdd vss

* Tail, 32 uA from the 10 uA nbias diode, twice the old current to keep t_d with the larger pair
xmt tail nbias vss vss sg13_lv_nmos w=12.8u l=2u ng=2 as=3.84p ad=3.84p ps=26.8u pd=26.8u

* NMOS pair, 12 um2 each for about 1.5 mV of offset sigma
* A 32 um2 pair read 1.2 mV, but its gate added about 0.2 pF to the ramp and slowed range A by 5%.
xm1 o1a vth tail vss sg13_lv_nmos w=12u l=1u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xm2 o1 inp tail vss sg13_lv_nmos w=12u l=1u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u

* PMOS mirror load at a third of the pair's gm/I, so that its offset reaches the input divided by 3
* An 8u/1u load read 6.2 ns of delay, because its gates load the mirror node.
xm3 o1a o1a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm4 o1 o1a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Second stage at the load's density and half its current, small to keep the o1 node fast
xmo out o1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmos out nbias vss vss sg13_lv_nmos w=3.2u l=2u ng=1 as=0.96p ad=0.96p ps=7u pd=7u

* Estimated wire loads
cw1 tail vss 2f
cw2 o1 vss 2f
cw3 o1a vss 2f
cw4 out vss 3f
.ends comp_hi
