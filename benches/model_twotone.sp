thetamix model: two tones at 5.400 and 5.410 GHz, -30 dBm each, then -36 dBm each, read from 120 to 220 ns
.include model.card

.param prf_dbm=-30
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}

nxdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix_fit
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf: each side two tones in series behind 50 ohm, the sides in antiphase
vrf1_p rf1_p 0 sin(0 {vrf} 5.400e9)
vrf2_p rfs_p rf1_p sin(0 {vrf} 5.410e9)
vrf1_n rf1_n 0 sin(0 {-vrf} 5.400e9)
vrf2_n rfs_n rf1_n sin(0 {-vrf} 5.410e9)
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

.include benches/lo_drive.inc

.control
set num_threads=1
save v(if_p) v(if_n)
tran 2p 220n 0 2p
write model_twotone_m30.raw v(if_p) v(if_n)
alterparam prf_dbm=-36
reset
tran 2p 220n 0 2p
write model_twotone_m36.raw v(if_p) v(if_n)
.endc
.end
