* bias network: mirrors, rf and lo bias, switch-current servo
.subckt bias vdd vss iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n out_p out_n vbld vtail ref tlo sret en

* reference: iref into a long diode, copied once into the pmos master
* 0.5 um devices hold the copies to about 1 % at 30 samples
xmir iref iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmc1 pd iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* m1 gate bias
* 3.95 master units, 395 uA into three of m1's own 3.75 um fingers: 1/8 of m1, so about 3.16 mA at
* equal vds (m1 sits at a lower vds and takes 2.6 mA at typ; the gate bias no longer rides on iref
* itself); 1.25% under four units keeps m1's finger strips within 80% of their Metal1 limit at ff,
* 85 C, 1.32 V with the lo 3 dB above
xmpr vrep pd vdd vdd sg13_lv_pmos w=31.6u l=0.5u ng=8
* source on m1's own return (sret), so that vss wiring drops do not move m1's vgs
xmref vrep vrep sret vss sg13_lv_nmos w=11.25u l=0.13u ng=3
* 1 kohm and 0.6 pF filter the replica's noise before the gate resistors
xrgb vgrf vrep vss rppd w=0.5u l=2u
xcgrf vgrf vss cap_cmim w=20u l=20u
* 10 kohm gate feeds, far above the 50 ohm source at the gate
xrg_p vgrf g_p vss rppd w=0.5u l=19u
xrg_n vgrf g_n vss rppd w=0.5u l=19u

* rf dc blocks, 2 pF: 15 ohm at 5.4 GHz, taken up by lg
xcb_p rf_p rfi_p cap_cmim w=36u l=36u
xcb_n rf_n rfi_n cap_cmim w=36u l=36u

* long pmos master for matching
xmpd pd pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* long-channel nmos master for the tails
* 1:1 copy, 100 uA
xmpt vtail pd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* 10 um at 0.5 um: the unit the buffer tails and servo tail copy
xmnt vtail vtail vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* 0.6 pF quiets vtail at the if
xcvt vtail vss cap_cmim w=20u l=20u

* reference drop: a 1:1 copy of the tail master, 100 uA, sinks the load block's
* ten-strip string (ref), which hangs from the loads' own vdd
xmrs ref vtail vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* lo bias: vlo = vdd - 18 strips at 1/10 of the load current + vgs of a switch replica
* ten strips stand for the load drop and eight for the switch vds at balance; with the replica's
* lower vgs that vds is 0.42 V at typ, so the switches stay out of triode at the crest of a 3 dB
* larger lo while m1 keeps 0.1 V of vds - vdsat at slow_cold
* 50 uA replica feed; near triode where vdd - vlo falls under 0.15 V (21 uA at slow_cold),
* which lowers vlo by a few tens of mV
xmpl vlo pd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* one 3 um finger, as the switches' fingers
xmlo vlo vlo tlo vss sg13_lv_nmos w=3u l=0.13u ng=1
* the 18-strip string sits in the load block (tlo)
* 1.5 master units: 100 uA through the string and 50 uA from the replica
xmls tlo vtail vss vss sg13_lv_nmos w=15u l=0.5u ng=3
* 0.6 pF ac ground of the lo bias
xcvlo vlo vss cap_cmim w=20u l=20u

* lo couplings
* 0.5 pF, about seven times the switch gate load
xclo_p lo_p lg_p cap_cmim w=18u l=18u
xclo_n lo_n lg_n cap_cmim w=18u l=18u
* about 46 fF to ground: with the gate load it divides the lo at the gates so that the gain
* with the lo 3 dB below and above nominal is centred at slow_hot (within 0.05 dB; 6 and 7 um
* squares part the two by 0.15 and 0.45 dB)
xcsh_p lg_p vss cap_cmim w=5.5u l=5.5u
xcsh_n lg_n vss cap_cmim w=5.5u l=5.5u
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
* input pair in weak inversion at 20 uA for gain; two 2 um fingers each, drawn abba about one centre
xmsa da cm stail vss sg13_lv_nmos w=4u l=0.5u ng=2
xmsb db ref stail vss sg13_lv_nmos w=4u l=0.5u ng=2
* 1 um mirrors: vbld sits far from the mirror diodes, so channel-length modulation sets the offset
xmpa da da vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmpb db db vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmpa2 vbld da vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmpb2 dc db vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* output sink 16 um: vdsat about 0.13 V, so vbld can fall to 0.25 V at slow_hot before it leaves saturation
xmnc dc dc vss vss sg13_lv_nmos w=16u l=1u ng=4
xmnc2 vbld dc vss vss sg13_lv_nmos w=16u l=1u ng=4

* 3.8 pF: dominant pole of the servo and rf ground of the bleed gates
xcbld vdd vbld cap_cmim w=50u l=50u

* power-down, en high for on
* inverter for enb: it only drives the gates of the pull-downs, so minimum widths keep its leakage low
xmen_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmen_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* iref pin to vss: 4 um carries a reference current left on (100 uA) at tens of mV, below the diode's threshold
xmoff_ref iref enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
* pmos master gate to vdd, so no pmos copy conducts on the leakage of xmc1
xmoff_pd pd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* m1 gate bias to vss through the gate feeds; vrep follows through the 1 kohm filter resistor
xmoff_rf vgrf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* vlo parked on the lowest of four matched diodes hung from enb, about 0.21 of vdd (0.23 to 0.28 V; 0.18 V
* at ss, -20 C, 1.32 V with the lo 3 dB above, where the chain carries about 1 nA). at vss the lo 3 dB
* above nominal took the switch gates 1.66 V below their drains at 1.32 V, over the cards' 1.6 V; parked,
* at most 1.49 V. the switches then conduct at the lo crests, but with m1 off only leakage
xmoff_lo vlo enb vpark vss sg13_lv_nmos w=1u l=0.13u ng=1
* 0.15/10 um, the longest the lv cards cover, so that the chain draws least (23 nA at typ, 91 nA at ff 85 C 1.32 V)
xmpark4 enb enb park3 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmpark3 park3 park3 park2 vss sg13_lv_nmos w=0.15u l=10u ng=1
xmpark2 park2 park2 vpark vss sg13_lv_nmos w=0.15u l=10u ng=1
xmpark1 vpark vpark vss vss sg13_lv_nmos w=0.15u l=10u ng=1
* tail master gate to vss: stops the buffer tails, the servo tail and both string sinks
xmoff_tail vtail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* vbld to vdd, bleed off; 2 um lifts the 3.8 pF to within 0.1 V of vdd about 12 ns after en falls
xmoff_bld vbld en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bias
