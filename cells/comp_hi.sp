* Upper threshold comparator

* out is high while inp is above vth
.subckt comp_hi inp vth out nbias vdd vss

* Tail, 16 uA from the 10 uA nbias diode
xmt tail nbias vss vss sg13_lv_nmos w=6.4u l=2u ng=1 as=1.92p ad=1.92p ps=13.4u pd=13.4u

* NMOS pair, short for speed, inputs near 0.66 V leave the tail 0.25 V
xm1 o1a vth tail vss sg13_lv_nmos w=2u l=0.35u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm2 o1 inp tail vss sg13_lv_nmos w=2u l=0.35u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PMOS mirror load
xm3 o1a o1a vdd vdd sg13_lv_pmos w=2u l=0.35u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm4 o1 o1a vdd vdd sg13_lv_pmos w=2u l=0.35u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Second stage, sized like the load so that it balances at 8 uA
xmo out o1 vdd vdd sg13_lv_pmos w=2u l=0.35u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmos out nbias vss vss sg13_lv_nmos w=3.2u l=2u ng=1 as=0.96p ad=0.96p ps=7u pd=7u

* Estimated wire loads
cw1 tail vss 2f
cw2 o1 vss 2f
cw3 o1a vss 2f
cw4 out vss 3f
.ends comp_hi
