thetamix ssb noise figure estimate
.include cells/thetamix.spice

.param prf_dbm=-40
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param frf=5.4e9

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf: one source drives both sides in antiphase, so .noise has a single input
vrf_p rfs_p 0 dc 0 ac 0.5 sin(0 {vrf} {frf})
erf_n rfs_n 0 rfs_p 0 -1
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

.include benches/lo_drive.inc

.control
set num_threads=1

* rf pins to t, quad at balance
ac lin 13 4.8e9 5.4e9
write noise_ac.raw v(rf_p) v(rf_n) v(xdut.xcore.t_p) v(xdut.xcore.t_n)

* rf stage at signal and image frequencies, output at t
noise v(xdut.xcore.t_p, xdut.xcore.t_n) vrf_p lin 13 4.8e9 5.4e9 1
setplot noise1
write noise_rf.raw all

* if side, output at the buffer
noise v(if_p, if_n) vrf_p lin 3 2.9e8 3.1e8 1
setplot noise3
write noise_if.raw all

* conversion gain for referring the rf stage to if, in the conversion bench's window and step
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 4p 23.4n 0 4p
rusage accept
write noise_conversion.raw v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
