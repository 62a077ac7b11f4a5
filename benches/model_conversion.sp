thetamix model: conversion gain at -40 dBm, then at -20 dBm for compression
.include model.card

.param prf_dbm=-40
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param frf=5.4e9

nxdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix_fit
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf: two 50 ohm sources in antiphase
vrf_p rfs_p 0 sin(0 {vrf} {frf})
vrf_n rfs_n 0 sin(0 {-vrf} {frf})
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

.include benches/lo_drive.inc

.control
set num_threads=1
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 2p 33.34n 0 2p
write model_m40.raw v(rf_p) v(rf_n) v(if_p) v(if_n)
alterparam prf_dbm=-20
reset
tran 2p 33.34n 0 2p
write model_m20.raw v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
