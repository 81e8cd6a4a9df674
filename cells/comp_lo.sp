* Lower threshold comparator

* out is high while inp is below vth
.subckt comp_lo inp vth out pbias vdd vss

* Tail, 32 uA from the 10 uA pbias diode, twice the old current to keep t_d with the larger pair
xmt tail pbias vdd vdd sg13_lv_pmos w=25.6u l=2u ng=4 as=7.68p ad=7.68p ps=53.6u pd=53.6u

* PMOS pair with its well on the tail
* At 1.08 V and the slow corners the tail leaves saturation with the inputs near V_L, which holds
* the delay near 6 ns.
* 8 um2 each for about 1 mV of offset sigma, small because the inp gate loads the ramp
xm1 o1a inp tail tail sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xm2 o1 vth tail tail sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u

* NMOS mirror load, 8 um2 because its offset reaches the input at two thirds, and no narrower
* than W/L = 2 so that its gate stays low enough for the pair at ss_cold
* A 6u/3u load halved the offset it adds and read 9.9 ns of delay.
xm3 o1a o1a vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm4 o1 o1a vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Second stage at the load's density and 16 uA, because at 8 uA its output pulled up too slowly
xmo out o1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmos out pbias vdd vdd sg13_lv_pmos w=12.8u l=2u ng=2 as=3.84p ad=3.84p ps=26.8u pd=26.8u

* Estimated wire loads
cw1 tail vss 2f
cw2 o1 vss 2f
cw3 o1a vss 2f
cw4 out vss 3f
.ends comp_lo
