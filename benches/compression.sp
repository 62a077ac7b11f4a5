thetamix gain compression at -20 dBm
.include cells/core.spice
.include cells/thetamix.spice

.param prf_dbm=-20
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param frf=5.4e9

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref thetamix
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

* -20 dBm first, with the current of each switch pair: the kit's transistor
* currents read zero or stale after a reset, so the probed run comes before it
save v(rf_p) v(rf_n) v(if_p) v(if_n) @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm5.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm6.nsg13_lv_nmos[ids]
tran 2p 33.34n 0 2p
let i_pair_p = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
let i_pair_n = @n.xdut.xcore.xquad.xm5.nsg13_lv_nmos[ids] + @n.xdut.xcore.xquad.xm6.nsg13_lv_nmos[ids]
write compression_hi.raw v(rf_p) v(rf_n) v(if_p) v(if_n) i_pair_p i_pair_n

alterparam prf_dbm=-40
reset
tran 2p 33.34n 0 2p
write compression_lo.raw v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
