* Timing core

.subckt core ramp dir nsh vcas range_q en vdd vss

* Shared node diode, carries I_osc plus the source array minus the sink array
* The diode and both copies are 16 um long, for output resistance and for matching, because at
* 16u/8u each copy read 0.6% sigma at ss_cold
xmsh nsh nsh vss vss sg13_lv_nmos w=16u l=16u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u

* Discharge sink, 1:1 copy of the shared node
xmdn xd nsh vss vss sg13_lv_nmos w=16u l=16u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
* Steered to the ramp while discharging, to vdd while charging, so the sink never collapses
xsnon ramp dirb xd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsnoff vdd dir xd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Charge source, cascoded NMOS copy into a PMOS diode, long PMOS for output resistance over the supply
xmcn cn nsh vss vss sg13_lv_nmos w=16u l=16u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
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

* C_A, 8 units of 0.5 pF
xca0 ramp vss cap_cmim w=18.2u l=18.2u
xca1 ramp vss cap_cmim w=18.2u l=18.2u
xca2 ramp vss cap_cmim w=18.2u l=18.2u
xca3 ramp vss cap_cmim w=18.2u l=18.2u
xca4 ramp vss cap_cmim w=18.2u l=18.2u
xca5 ramp vss cap_cmim w=18.2u l=18.2u
xca6 ramp vss cap_cmim w=18.2u l=18.2u
xca7 ramp vss cap_cmim w=18.2u l=18.2u

* C_B, 26 units for (C_A + C_B)/C_A near 4.2, which the four comparator delays in the period ask for
xcb0 ramp cbp cap_cmim w=18.2u l=18.2u
xcb1 ramp cbp cap_cmim w=18.2u l=18.2u
xcb2 ramp cbp cap_cmim w=18.2u l=18.2u
xcb3 ramp cbp cap_cmim w=18.2u l=18.2u
xcb4 ramp cbp cap_cmim w=18.2u l=18.2u
xcb5 ramp cbp cap_cmim w=18.2u l=18.2u
xcb6 ramp cbp cap_cmim w=18.2u l=18.2u
xcb7 ramp cbp cap_cmim w=18.2u l=18.2u
xcb8 ramp cbp cap_cmim w=18.2u l=18.2u
xcb9 ramp cbp cap_cmim w=18.2u l=18.2u
xcb10 ramp cbp cap_cmim w=18.2u l=18.2u
xcb11 ramp cbp cap_cmim w=18.2u l=18.2u
xcb12 ramp cbp cap_cmim w=18.2u l=18.2u
xcb13 ramp cbp cap_cmim w=18.2u l=18.2u
xcb14 ramp cbp cap_cmim w=18.2u l=18.2u
xcb15 ramp cbp cap_cmim w=18.2u l=18.2u
xcb16 ramp cbp cap_cmim w=18.2u l=18.2u
xcb17 ramp cbp cap_cmim w=18.2u l=18.2u
xcb18 ramp cbp cap_cmim w=18.2u l=18.2u
xcb19 ramp cbp cap_cmim w=18.2u l=18.2u
xcb20 ramp cbp cap_cmim w=18.2u l=18.2u
xcb21 ramp cbp cap_cmim w=18.2u l=18.2u
xcb22 ramp cbp cap_cmim w=18.2u l=18.2u
xcb23 ramp cbp cap_cmim w=18.2u l=18.2u
xcb24 ramp cbp cap_cmim w=18.2u l=18.2u
xcb25 ramp cbp cap_cmim w=18.2u l=18.2u

* Trim of C_B, two smaller units at the inner corners of the array
xcbt0 ramp cbp cap_cmim w=14u l=14u
xcbt1 ramp cbp cap_cmim w=14u l=14u

* Range switch, below 200 Ohm at ss_cold so that the crossings hardly move
xmrng cbp range_q vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=3p ad=3p ps=22u pd=22u
.ends core
