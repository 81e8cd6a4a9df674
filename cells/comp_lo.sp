* Lower threshold comparator

* out is high while inp is below vth
.subckt comp_lo inp vth out pbias vdd vss

* Tail, 16 uA from the 10 uA pbias diode
xmt tail pbias vdd vdd sg13_lv_pmos w=12.8u l=2u ng=2 as=3.84p ad=3.84p ps=26.8u pd=26.8u

* PMOS pair with its well on the tail, so that inputs near 0.35 V leave the tail headroom at 1.08 V
xm1 o1a inp tail tail sg13_lv_pmos w=4u l=0.35u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm2 o1 vth tail tail sg13_lv_pmos w=4u l=0.35u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* NMOS mirror load
xm3 o1a o1a vss vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm4 o1 o1a vss vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Second stage, sized like the load so that it balances at 8 uA
xmo out o1 vss vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmos out pbias vdd vdd sg13_lv_pmos w=6.4u l=2u ng=1 as=1.92p ad=1.92p ps=13.4u pd=13.4u

* Estimated wire loads
cw1 tail vss 2f
cw2 o1 vss 2f
cw3 o1a vss 2f
cw4 out vss 3f
.ends comp_lo
