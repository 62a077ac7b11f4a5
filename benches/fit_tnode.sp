thetamix model fit: the t node, the switch pairs' share and the transconductor, lo running
.include cells/thetamix.spice

.param prf_dbm=-40
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf: two 50 ohm sources in antiphase
vrf_p rfs_p 0 sin(0 {vrf} 5.4e9)
vrf_n rfs_n 0 sin(0 {-vrf} 5.4e9)
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

.include benches/lo_drive.inc

* test currents, each on a whole number of 75 MHz steps so that one window of four if
* periods separates them from each other and from the rf: common mode into t at 5.4 GHz,
* differential into t at 5.325 GHz, common mode into the outputs at 5.325 and 5.475 GHz,
* whose mean admittance is the outputs' at 5.4 GHz
.param itest=20u
.csparam itest={itest}
itc_p 0 xdut.xcore.t_p sin(0 {itest} 5.4e9)
itc_n 0 xdut.xcore.t_n sin(0 {itest} 5.4e9)
itd_p 0 xdut.xcore.t_p sin(0 {itest} 5.325e9)
itd_n 0 xdut.xcore.t_n sin(0 {-itest} 5.325e9)
iol_p 0 xdut.out_p sin(0 {itest} 5.325e9)
iol_n 0 xdut.out_n sin(0 {itest} 5.325e9)
iou_p 0 xdut.out_p sin(0 {itest} 5.475e9)
iou_n 0 xdut.out_n sin(0 {itest} 5.475e9)

.control
set num_threads=1
echo "itest = $&itest"
save v(rfs_p) v(rfs_n) v(rf_p) v(rf_n) v(xdut.xcore.t_p) v(xdut.xcore.t_n) v(xdut.out_p) v(xdut.out_n) v(if_p) v(if_n)
* four if periods after 20 ns of settling at 3 ps: the gain error stays within 0.02 dB of a
* reference at reltol 1e-5, and a 4 ps step moves it by 0.06 dB (notes/run-length.md)
tran 3p 33.34n 0 3p
rusage accept
write fit_tnode.raw v(rfs_p) v(rfs_n) v(rf_p) v(rf_n) v(xdut.xcore.t_p) v(xdut.xcore.t_n) v(xdut.out_p) v(xdut.out_n) v(if_p) v(if_n)
.endc
.end
