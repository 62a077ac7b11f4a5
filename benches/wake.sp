thetamix wake from standby, lo and a -40 dBm rf tone running
.include cells/thetamix.spice

.param prf_dbm=-40
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param frf=5.4e9
.param tif={1/300e6}

* en rises after 4 if periods in the off state
.param twake={4*tif}

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref en thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* en from a 1.2 v cmos driver, 100 ps edge
ven ens 0 pwl(0 0 {twake} 0 {twake+100p} {vdd})
ren ens en 1k

* rf: two 50 ohm sources in antiphase
vrf_p rfs_p 0 sin(0 {vrf} {frf})
vrf_n rfs_n 0 sin(0 {-vrf} {frf})
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

.include benches/lo_drive.inc

.control
set num_threads=1

* the run starts from the off state's operating point
* loose tolerance for this run alone: the lo's breakpoints hold the step below about 25 ps
* anyway, and the wake is read against the settled level, which moves by about -0.7 db
option reltol=5e-3 trtol=50
save v(vdd) v(en) v(if_p) v(if_n) v(xdut.vbld) v(xdut.g_p)
* 300 ns after the edge, so a wake of up to 200 ns leaves the 100 ns that meas/wake.py needs
tran 50p 313.5n 0 50p
rusage accept
write wake.raw v(vdd) v(en) v(if_p) v(if_n) v(xdut.vbld) v(xdut.g_p)
.endc
.end
