* Lower threshold comparator

* out is high while inp is below vth
.subckt comp_lo inp vth out pbias vdd vss

* Tail, 55 uA from the 10 uA pbias diode
xmt tail pbias vdd vdd sg13_lv_pmos w=44u l=2u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u

* PMOS pair near weak inversion, with its well on vdd
* The threshold drives the diode side and the ramp the output side. The other way round, the
* tap-side half drives the output and goes into triode whenever the ramp is above V_L, its channel
* follows the ramp, and its gate coupled about 0.15 pF of ramp into the V_L tap, which pulled the
* tap 9 mV and the turn 2.6 ns late in range A.
xm1 o1a vth tail vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm2 o1 inp tail vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* NMOS mirror load, 1 um long because a load's offset referred to the input falls with its length
* The offset sigma reads 2.0 mV at tt with these loads, and 2.45 mV with 0.7 um ones.
xm3 o1a o1a vss vss sg13_lv_nmos w=2.75u l=1u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xm4 o1 o1a vss vss sg13_lv_nmos w=2.75u l=1u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u

* Second stage at the load's density, 21 uA
xmo out2 o1 vss vss sg13_lv_nmos w=2.1u l=1u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xmos out2 pbias vdd vdd sg13_lv_pmos w=16.8u l=2u ng=2 as=5.712p ad=3.192p ps=34.96u pd=17.56u

* Output inverter with its threshold high, so that it trips early on the falling second stage
xmin out out2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmip out out2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Estimated wire loads
cw1 tail vss 2f
cw2 o1 vss 2f
cw3 o1a vss 2f
cw4 out vss 3f
cw5 out2 vss 1f
.ends comp_lo
