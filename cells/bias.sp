* Bias distribution

.subckt bias pbias ilad ish vsrc vsnk nbias vdd vss

* Filtered gate line shared by I_lad and I_osc, so their noise is common and cancels in the period
xrf pbias pbf vss rppd w=0.5u l=197u b=0
xcf pbf vdd cap_cmim w=25.7u l=25.7u

* Ladder current, 10 uA, same size as the pbias diode
xmlad ilad pbf vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* Oscillator current into the shared node, 10 uA
xmosc ish pbf vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* NMOS bias for the comparator tails, 10 uA
xmnbp nbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmnb nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Sink unit bias, about 1.36 uA into 33 unit fingers for 41 nA a unit
* The source diode has 38 fingers, because its units run at a higher drain voltage than the diode.
* Both arrays aim at 2.5% in range A at tt, because range B and ff_cold read up to 20% more.
xmkf vsnkd pbias vdd vdd sg13_lv_pmos w=0.9u l=2u ng=1 as=0.27p ad=0.27p ps=2.4u pd=2.4u
xmkd vsnkd vsnkd vss vss sg13_lv_nmos w=33u l=16u ng=33 as=9.9p ad=9.9p ps=66.6u pd=66.6u
xrk vsnkd vsnk vss rppd w=0.5u l=197u b=0
xck vsnk vss cap_cmim w=25.7u l=25.7u

* Source unit bias, fed by a copy of the sink unit diode so that both arrays follow one current
* The copy has the units' long fingers, which keeps the share of each unit in I_osc over corners.
xmsf vsrcd vsnkd vss vss sg13_lv_nmos w=33u l=16u ng=33 as=9.9p ad=9.9p ps=66.6u pd=66.6u
xmsd vsrcd vsrcd vdd vdd sg13_lv_pmos w=38u l=16u ng=38 as=11.4p ad=11.4p ps=76.6u pd=76.6u
xrs vsrcd vsrc vss rppd w=0.5u l=197u b=0
xcs vsrc vdd cap_cmim w=25.7u l=25.7u

* Estimated wire loads
cw1 pbf vss 5f
cw2 vsrcd vss 3f
cw3 vsnkd vss 3f
.ends bias
