* Bias distribution

.subckt bias pbias ilad ish vsrc vsnk nbias vcas vdd vss

* Filtered gate line shared by I_lad and I_osc, so their noise is common and cancels in the period
xrf pbias pbf vss rppd w=0.5u l=197u b=0
xcf pbf vdd cap_cmim w=25.7u l=25.7u

* Ladder and oscillator currents, 10 uA each
* Both are the pbias diode's W/L at four times its area, because their ratio sets the period and
* 8u/2u copies read 0.8% sigma at ss_cold. Copies of nine times the area put 3.7 pF of gate on
* the filtered line and delayed the start-up by 0.4 us.
xmlad ilad pbf vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xmosc ish pbf vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* NMOS bias for the comparator tails, 10 uA
xmnbp nbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmnb nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Charge cascode gate, a replica of the cascode over a diode at a quarter of the shared node's
* current density, so that the copy's drain tracks nsh, 47 to 88 mV below it, and keeps headroom
xmcf vcas pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmct vcas vcas vcm vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmcb vcm vcm vss vss sg13_lv_nmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* Source feed cascode gate, a replica of that cascode on unit-density fingers, so that the feed
* copy's drain tracks vsnkd, 26 to 59 mV above it
xmqf vcasq pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmqt vcasq vcasq vqm vss sg13_lv_nmos w=1.8u l=1u ng=1 as=0.54p ad=0.54p ps=4.2u pd=4.2u
xmqb vqm vqm vss vss sg13_lv_nmos w=15u l=16u ng=15 as=4.5p ad=4.5p ps=30.6u pd=30.6u

* Sink unit bias, about 1.4 uA into 33 unit fingers for 43 nA a unit
* The units put range B's code +7 near 2.85% at ff_cold, because range B reads about 0.1 point
* above range A, whose four turn delays dilute a larger share of its period.
* Both arrays follow this feed, so it is four times the area of a 0.96u/2u copy, whose mismatch
* moved code +7 in full.
xmkf vsnkd pbias vdd vdd sg13_lv_pmos w=1.94u l=4u ng=1 as=0.582p ad=0.582p ps=4.48u pd=4.48u
xmkd vsnkd vsnkd vss vss sg13_lv_nmos w=33u l=16u ng=33 as=9.9p ad=9.9p ps=66.6u pd=66.6u
xrk vsnkd vsnk vss rppd w=0.5u l=197u b=0
xck vsnk vss cap_cmim w=25.7u l=25.7u

* Source unit bias, fed by a copy of the sink unit diode so that both arrays follow one current
* The copy has the units' long fingers, which keeps the share of each unit in I_osc over corners.
xmsf sf vsnkd vss vss sg13_lv_nmos w=33u l=16u ng=33 as=9.9p ad=9.9p ps=66.6u pd=66.6u
* Cascode, so the copy's drain no longer follows the supply
xmsc vsrcd vcasq sf vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 32 fingers, one fewer than the copy, because with 33 the source step read 3% below the sink step
xmsd vsrcd vsrcd vdd vdd sg13_lv_pmos w=32u l=16u ng=32 as=9.6p ad=9.6p ps=64.6u pd=64.6u
xrs vsrcd vsrc vss rppd w=0.5u l=197u b=0
xcs vsrc vdd cap_cmim w=25.7u l=25.7u

* Estimated wire loads
cw1 pbf vss 5f
cw2 vsrcd vss 3f
cw3 vsnkd vss 3f
cw4 sf vss 2f
cw5 vcm vss 1f
cw6 vcasq vss 2f
cw7 vqm vss 1f
.ends bias
