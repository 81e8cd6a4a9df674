* Upper threshold comparator

* out is high while inp is above vth
.subckt comp_hi inp vth out nbias vdd vss

xmt tail nbias vss vss sg13_lv_nmos w=12.8u l=2u ng=2 as=3.84p ad=3.84p ps=26.8u pd=26.8u
xm1 o1a vth tail vss sg13_lv_nmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xm2 o1 inp tail vss sg13_lv_nmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xm3 o1a o1a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm4 o1 o1a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmo out o1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmos out nbias vss vss sg13_lv_nmos w=6.4u l=2u ng=1 as=1.92p ad=1.92p ps=13.4u pd=13.4u

* Estimated wire loads
cw1 tail vss 2f
cw2 o1 vss 2f
cw3 o1a vss 2f
cw4 out vss 3f
.ends comp_hi
