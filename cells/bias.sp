* Bias distribution

.subckt bias pbias ilad ish vsrc vsnk nbias vdd vss

* Filtered gate line shared by I_lad and I_osc, so their noise is common and cancels in the period
xrf pbias pbf vss rppd w=0.5u l=197u b=0
xcf pbf vdd cap_cmim w=25.7u l=25.7u

* Ladder current, 10 uA, same size as the pbias diode
xmlad ilad pbf vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* Oscillator current into the shared node, 10 uA
xmosc ish pbf vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* NMOS bias for comparator tails and the source unit bias, 10 uA
xmnbp nbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmnb nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Source unit bias, about 1.4 uA into 31 unit fingers for 46 nA a unit, trimmed by the freq_a deviation at tt
xmsf vsrcd nbias vss vss sg13_lv_nmos w=0.6u l=2u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
xmsd vsrcd vsrcd vdd vdd sg13_lv_pmos w=31u l=16u ng=31 as=9.3p ad=9.3p ps=80.6u pd=80.6u
xrs vsrcd vsrc vss rppd w=0.5u l=197u b=0
xcs vsrc vdd cap_cmim w=25.7u l=25.7u

* Sink unit bias, about 1.36 uA into 31 unit fingers for 44 nA a unit
xmkf vsnkd pbias vdd vdd sg13_lv_pmos w=0.9u l=2u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmkd vsnkd vsnkd vss vss sg13_lv_nmos w=31u l=16u ng=31 as=9.3p ad=9.3p ps=80.6u pd=80.6u
xrk vsnkd vsnk vss rppd w=0.5u l=197u b=0
xck vsnk vss cap_cmim w=25.7u l=25.7u

* Estimated wire loads
cw1 pbf vss 5f
cw2 vsrcd vss 3f
cw3 vsnkd vss 3f
.ends bias
