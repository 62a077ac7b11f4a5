thetamix conversion gain, -40 dBm
.include cells/core.spice
.include cells/thetamix.spice

.param prf_dbm=-40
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

* headroom at balance: vds less vdsat of m1, a switch and a buffer tail
op
let m1_margin_mv = 1e3*(v(xdut.xcore.t_p) - v(xdut.s_p) - @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vdss])
let switch_margin_mv = 1e3*(v(xdut.out_p) - v(xdut.xcore.t_p) - @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[vdss])
let tail_margin_mv = 1e3*(v(if_p) - @n.xdut.xifbuf.xmt_p.nsg13_lv_nmos[vdss])
echo "m1_margin_mv = $&m1_margin_mv"
echo "switch_margin_mv = $&switch_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"

save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 2p 33.34n 0 2p
write conversion.raw v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
