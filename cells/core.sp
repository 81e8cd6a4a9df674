* Timing core

.subckt core ramp dir nsh vcas range_q en vdd vss

* Shared node diode, carries I_osc plus the source array minus the sink array
* The diode and both copies are 8 um long, so that their drain voltages cost little accuracy
* At 16 um each copy read 0.4% sigma at ss_cold against 0.6%, but their 7.7 pF of gate on nsh
* delayed the first ramp after en.
xmsh nsh nsh vss vss sg13_lv_nmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* Discharge sink, 1:1 copy of the shared node
xmdn xd nsh vss vss sg13_lv_nmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
* Steered to the ramp while discharging, to vdd while charging, so the sink never collapses
xsnon ramp dirb xd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsnoff vdd dir xd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Charge source, cascoded NMOS copy into a PMOS diode, long PMOS for output resistance over the supply
xmcn cn nsh vss vss sg13_lv_nmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
* Cascode, short and wide to leave headroom under pg at 1.08 V, so the copy's drain no longer follows the supply
xmcc pg vcas cn vss sg13_lv_nmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
* The diode is 30 um against the mirror's 32 um, which wins back the 7% that the copy loses at its lower drain voltage
xmpd pg pg vdd vdd sg13_lv_pmos w=30u l=8u ng=4 as=9p ad=9p ps=61.2u pd=61.2u
xmpc xu pg vdd vdd sg13_lv_pmos w=32u l=8u ng=4 as=9.6p ad=9.6p ps=65.2u pd=65.2u
* Steered to the ramp while charging, to vss while discharging
xspon ramp dirb xu vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xspoff vss dir xu vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Local switch drive and enable
xidir dirb dir vdd vss sg13g2_inv_1
xien enb en vdd vss sg13g2_inv_1

* Hold the ramp at ground while disabled
xmhold ramp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* C_A, 8 units of 15.1 um (about 0.35 pF), small enough that the extracted ramp with the comparator gates centres range A
xca0 ramp vss cap_cmim w=15.1u l=15.1u
xca1 ramp vss cap_cmim w=15.1u l=15.1u
xca2 ramp vss cap_cmim w=15.1u l=15.1u
xca3 ramp vss cap_cmim w=15.1u l=15.1u
xca4 ramp vss cap_cmim w=15.1u l=15.1u
xca5 ramp vss cap_cmim w=15.1u l=15.1u
xca6 ramp vss cap_cmim w=15.1u l=15.1u
xca7 ramp vss cap_cmim w=15.1u l=15.1u

* C_B, 28 units of 15.3 um, larger than C_A's, for the range ratio that the four comparator delays ask for
xcb0 ramp cbp cap_cmim w=15.3u l=15.3u
xcb1 ramp cbp cap_cmim w=15.3u l=15.3u
xcb2 ramp cbp cap_cmim w=15.3u l=15.3u
xcb3 ramp cbp cap_cmim w=15.3u l=15.3u
xcb4 ramp cbp cap_cmim w=15.3u l=15.3u
xcb5 ramp cbp cap_cmim w=15.3u l=15.3u
xcb6 ramp cbp cap_cmim w=15.3u l=15.3u
xcb7 ramp cbp cap_cmim w=15.3u l=15.3u
xcb8 ramp cbp cap_cmim w=15.3u l=15.3u
xcb9 ramp cbp cap_cmim w=15.3u l=15.3u
xcb10 ramp cbp cap_cmim w=15.3u l=15.3u
xcb11 ramp cbp cap_cmim w=15.3u l=15.3u
xcb12 ramp cbp cap_cmim w=15.3u l=15.3u
xcb13 ramp cbp cap_cmim w=15.3u l=15.3u
xcb14 ramp cbp cap_cmim w=15.3u l=15.3u
xcb15 ramp cbp cap_cmim w=15.3u l=15.3u
xcb16 ramp cbp cap_cmim w=15.3u l=15.3u
xcb17 ramp cbp cap_cmim w=15.3u l=15.3u
xcb18 ramp cbp cap_cmim w=15.3u l=15.3u
xcb19 ramp cbp cap_cmim w=15.3u l=15.3u
xcb20 ramp cbp cap_cmim w=15.3u l=15.3u
xcb21 ramp cbp cap_cmim w=15.3u l=15.3u
xcb22 ramp cbp cap_cmim w=15.3u l=15.3u
xcb23 ramp cbp cap_cmim w=15.3u l=15.3u
xcb24 ramp cbp cap_cmim w=15.3u l=15.3u
xcb25 ramp cbp cap_cmim w=15.3u l=15.3u
xcb26 ramp cbp cap_cmim w=15.3u l=15.3u
xcb27 ramp cbp cap_cmim w=15.3u l=15.3u

* Range switch, below 200 Ohm at ss_cold so that the crossings hardly move
xmrng cbp range_q vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=3p ad=3p ps=22u pd=22u
.ends core
