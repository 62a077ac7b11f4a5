* differential source-follower if buffer
.subckt ifbuf vdd vss out_p out_n vtail if_p if_n

* ac coupling, about 3 ns: a shorter one lets the bias resistors dominate the if noise
* 0.5 pF, 15 times the follower's input load
* fg on the top plate, away from the substrate: 2.3 fF less to vss on fg than on the bottom plate
xcc_p fg_p out_p cap_cmim w=18u l=18u
xcc_n fg_n out_n cap_cmim w=18u l=18u
* 6 kohm to vdd, 17 times the load resistor
xrb_p vdd fg_p vss rppd w=0.5u l=11.3u
xrb_n vdd fg_n vss rppd w=0.5u l=11.3u

* followers, 1.2 mA a side: gm of 10 mS into 500 ohm and 0.3 pF
* 16 fingers of 2.5 um: each drawn strip carries two fingers, 0.2 mA at 1.6 mA a side, within
* 80% of the 0.16 um Metal1 limit (8 fingers put 0.4 mA on a strip)
xmf_p vdd fg_p if_p vss sg13_lv_nmos w=40u l=0.13u ng=16
xmf_n vdd fg_n if_n vss sg13_lv_nmos w=40u l=0.13u ng=16

* mirror tails, 12 times the master, long for matching and output resistance
xmt_p if_p vtail vss vss sg13_lv_nmos w=120u l=0.5u ng=24
xmt_n if_n vtail vss vss sg13_lv_nmos w=120u l=0.5u ng=24
.ends ifbuf
