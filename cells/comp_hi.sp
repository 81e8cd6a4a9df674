* Upper threshold comparator

* out is high while inp is above vth
.subckt comp_hi inp vth out nbias vdd vss

* Tail, 44 uA from the 10 uA nbias diode
xmt tail nbias vss vss sg13_lv_nmos w=17.6u l=2u ng=4 as=4.664p ad=3.344p ps=28.52u pd=19.12u

* NMOS pair near weak inversion, 12 um2 each, 1.7 mV of offset sigma at tt
* Its gds sets the first-stage gain near 16, and a longer pair gains little: at 22 uA and W/L 48
* the intrinsic gain reads 20 at 0.5 um and 26 at 1 um, for twice the gate on the ramp.
xm1 o1a vth tail vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm2 o1 inp tail vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* PMOS mirror load at W/L 22, which keeps the pair about 70 mV above its Vdsat at ss_hot
xm3 o1a o1a vdd vdd sg13_lv_pmos w=7.7u l=0.35u ng=1 as=2.618p ad=2.618p ps=16.08u pd=16.08u
xm4 o1 o1a vdd vdd sg13_lv_pmos w=7.7u l=0.35u ng=1 as=2.618p ad=2.618p ps=16.08u pd=16.08u

* Second stage at the load's density and half its current
xmo out2 o1 vdd vdd sg13_lv_pmos w=3.85u l=0.35u ng=1 as=1.309p ad=1.309p ps=8.38u pd=8.38u
xmos out2 nbias vss vss sg13_lv_nmos w=4.4u l=2u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u

* Output inverters, the first with its threshold low
* The second stage then needs only about 0.4 V of swing, which cut the range-B turn by about 1 ns.
xmi1n outb out2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi1p outb out2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi2n out outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2p out outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Estimated wire loads
cw1 tail vss 2f
cw2 o1 vss 2f
cw3 o1a vss 2f
cw4 out vss 3f
cw5 out2 vss 1f
cw6 outb vss 1f
.ends comp_hi
