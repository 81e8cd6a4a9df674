* Lower threshold comparator

* out is high while inp is below vth
.subckt comp_lo inp vth out pbias vdd vss

xmt tail pbias vdd vdd sg13_lv_pmos w=25.6u l=2u ng=3 as=7.68p ad=7.68p ps=53u pd=53u
xm1 o1a inp tail tail sg13_lv_pmos w=12u l=1u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xm2 o1 vth tail tail sg13_lv_pmos w=12u l=1u ng=2 as=3.6p ad=3.6p ps=25.2u pd=25.2u
xm3 o1a o1a vss vss sg13_lv_nmos w=3u l=1.5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xm4 o1 o1a vss vss sg13_lv_nmos w=3u l=1.5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmo out o1 vss vss sg13_lv_nmos w=3u l=1.5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmos out pbias vdd vdd sg13_lv_pmos w=12.8u l=2u ng=2 as=3.84p ad=3.84p ps=26.8u pd=26.8u

* Estimated wire loads
cw1 tail vss 2f
cw2 o1 vss 2f
cw3 o1a vss 2f
cw4 out vss 3f
.ends comp_lo
