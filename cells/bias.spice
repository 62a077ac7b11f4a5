* bias network: mirrors, rf and lo bias, switch-current servo
.subckt bias vdd vss iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n out_p out_n vbld vtail

* m1 gate bias
* iref diode at m1's density; 2.5 um rather than 3 um makes up for m1's higher vds
xmref iref iref vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* 1 kohm and 0.6 pF filter the diode's noise before the gate resistors
xrgb vgrf iref vss rppd w=0.5u l=2u
xcgrf vgrf vss cap_cmim w=20u l=20u
* 10 kohm gate feeds, far above the 50 ohm source at the gate
xrg_p vgrf g_p vss rppd w=0.5u l=19u
xrg_n vgrf g_n vss rppd w=0.5u l=19u

* rf dc blocks, 2 pF: 15 ohm at 5.4 GHz, taken up by lg
xcb_p rf_p rfi_p cap_cmim w=36u l=36u
xcb_n rf_n rfi_n cap_cmim w=36u l=36u

* iref copy into the pmos mirror
* same device as the iref diode, so 100 uA
xmc1 pd iref vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* long pmos master for matching
xmpd pd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* long-channel nmos master for the tails
* 1:1 copy, 100 uA
xmpt vtail pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* 10 um at 0.5 um: the unit the buffer tails and servo tail copy
xmnt vtail vtail vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* 0.6 pF quiets vtail at the if
xcvt vtail vss cap_cmim w=20u l=20u

* reference drop: iref copy through ten load strips
* 1:1 copy of the tail master, 100 uA
xmrs ref vtail vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* ten 350 ohm strips, the load's own, at 1/10 of its current: 0.35 V
xrs1 vdd rs1 vss rppd w=2u l=2.43u
xrs2 rs1 rs2 vss rppd w=2u l=2.43u
xrs3 rs2 rs3 vss rppd w=2u l=2.43u
xrs4 rs3 rs4 vss rppd w=2u l=2.43u
xrs5 rs4 rs5 vss rppd w=2u l=2.43u
xrs6 rs5 rs6 vss rppd w=2u l=2.43u
xrs7 rs6 rs7 vss rppd w=2u l=2.43u
xrs8 rs7 rs8 vss rppd w=2u l=2.43u
xrs9 rs8 rs9 vss rppd w=2u l=2.43u
xrs10 rs9 ref vss rppd w=2u l=2.43u

* lo bias: switch replica on a tail replica, fed by a resistor from vdd
* vlo sits within 0.1 V of vdd at slow_cold, so a pmos source has no headroom here
* 1.1 kohm feed: keeps vds - vdsat of m1 at 0.1 V at slow_cold
xrlot vdd vlo vss rppd w=1u l=4u
* one 3 um finger, as the switches' fingers
xmlo vlo vlo tlo vss sg13_lv_nmos w=3u l=0.13u ng=1
* 6.3 kohm tail replica
xrtlo tlo vss vss rppd w=0.5u l=12u
* 0.6 pF ac ground of the lo bias
xcvlo vlo vss cap_cmim w=20u l=20u

* lo couplings
* 0.5 pF, about seven times the switch gate load
xclo_p lo_p lg_p cap_cmim w=18u l=18u
xclo_n lo_n lg_n cap_cmim w=18u l=18u
* 5 kohm, 100 times the lo source
xrlo_p vlo lg_p vss rppd w=0.5u l=10u
xrlo_n vlo lg_n vss rppd w=0.5u l=10u

* servo sense of the load common mode
* 20 kohm each, 57 times the load
xrsn_p out_p cm vss rppd w=0.5u l=38u
xrsn_n out_n cm vss rppd w=0.5u l=38u

* servo amplifier: nmos pair, current-mirror output into vbld
* 40 uA tail, 0.4 of the master
xmst stail vtail vss vss sg13_lv_nmos w=4u l=0.5u ng=1
* input pair in weak inversion at 20 uA for gain
xmsa da cm stail vss sg13_lv_nmos w=4u l=0.5u ng=1
xmsb db ref stail vss sg13_lv_nmos w=4u l=0.5u ng=1
* 1 um mirrors: vbld sits far from the mirror diodes, so channel-length modulation sets the offset
xmpa da da vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmpb db db vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmpa2 vbld da vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmpb2 dc db vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmnc dc dc vss vss sg13_lv_nmos w=4u l=1u ng=1
xmnc2 vbld dc vss vss sg13_lv_nmos w=4u l=1u ng=1

* 3.8 pF: dominant pole of the servo and rf ground of the bleed gates
xcbld vdd vbld cap_cmim w=50u l=50u
.ends bias
