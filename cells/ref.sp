* Reference current

* The OTA output (ng) and the pass gate (gate) are separate pins, so that the
* ota bench can open the loop there. The top level ties them together.
.subckt ref vref en pbias ng gate vdd vss

* OTA tail, 1/10 of the pbias diode
xmt tail pbias vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* Input pair, large area for offset, n-well at vdd
xm1 o1 vref tail vdd sg13_lv_pmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
xm2 ng fb tail vdd sg13_lv_pmos w=10u l=4u ng=1 as=3p ad=3p ps=20.6u pd=20.6u

* Mirror load, long so that its drain mismatch costs little offset
xm3 n3 n3 vss vss sg13_lv_nmos w=2u l=12u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm4 n4 n3 vss vss sg13_lv_nmos w=2u l=12u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Self-biased cascodes, so that o1 sits within 65 mV of the pass gate and both halves of the OTA
* see the same drain voltages. With the plain mirror o1 sat 0.26 to 0.30 V below ng, which left
* Iref 1.3 to 1.5% low. The cascodes run at a sixth of the pass device's current density, because
* their sources sit on the mirror's gate voltage, a little above the 0.30 V under the pass device.
xm3c o1 o1 n3 vss sg13_lv_nmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xm4c ng o1 n4 vss sg13_lv_nmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* Dominant pole on the OTA output
xcc ng vss cap_cmim w=25.7u l=25.7u

* Pass device, wide so it stays in weak inversion and its gate stays low
xmp pbias gate fb vss sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=41.2u pd=41.2u

* Iref = vref / R_ref, 30 kOhm in two halves
xr1 fb fbm vss rppd w=1u l=57.6u b=0
xr2 fbm vss vss rppd w=1u l=57.6u b=0

* pbias diode, 10 uA at about 0.59 V
xmd pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* Start-up detector, 1.25 uA copy against a 100 nA pull-down
xmdet sn pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdpd sn en vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* Start-up injector, off once sn is high
xms ng sn vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* Disable: sn high, OTA output low, pbias at vdd
xinv enb en vdd vss sg13g2_inv_1
xmsoff sn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmgoff ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpoff pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Estimated wire loads
cw1 tail vss 3f
cw2 o1 vss 3f
cw3 fb vss 5f
cw4 sn vss 2f
cw5 n3 vss 2f
cw6 n4 vss 2f
.ends ref
