thetamix conversion gain, -40 dBm
.include cells/core.spice
.include cells/thetamix.spice

.param prf_dbm=-40
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param flo=5.1e9 frf=5.4e9
.param tlo={1/flo} tedge=50p lo_amp=0.3

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf: two 50 ohm sources in antiphase
vrf_p rfs_p 0 sin(0 {vrf} {frf})
vrf_n rfs_n 0 sin(0 {-vrf} {frf})
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

* lo: 0.6 V p-p trapezoids from 50 ohm, 40 ps 10-90 %, starting at the crossing
vlo_p los_p 0 pwl(0 0 {tedge/2} {lo_amp} {tlo/2-tedge/2} {lo_amp} {tlo/2+tedge/2} {-lo_amp} {tlo-tedge/2} {-lo_amp} {tlo} 0) r=0
vlo_n los_n 0 pwl(0 0 {tedge/2} {-lo_amp} {tlo/2-tedge/2} {-lo_amp} {tlo/2+tedge/2} {lo_amp} {tlo-tedge/2} {lo_amp} {tlo} 0) r=0
rlo_p los_p lo_p 50
rlo_n los_n lo_n 50

* 1 kohm differential, 0.3 pF a side
rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p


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
