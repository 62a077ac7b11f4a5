thetamix conversion gain, -40 dBm
.include cells/thetamix.spice

.param prf_dbm=-40
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param frf=5.4e9

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf: two 50 ohm sources in antiphase
vrf_p rfs_p 0 sin(0 {vrf} {frf})
vrf_n rfs_n 0 sin(0 {-vrf} {frf})
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

.include benches/lo_drive.inc

* vdsat probes: one finger of m1 and one of a switch, held by e sources at the real
* finger's terminal voltages, since the extracted blocks rename their devices
ep1_d p1_d 0 xdut.xcore.t_p 0 1
ep1_g p1_g 0 xdut.g_p 0 1
ep1_s p1_s 0 xdut.s_p 0 1
xprobe_m1 p1_d p1_g p1_s 0 sg13_lv_nmos w=3.75u l=0.13u ng=1
ep3_d p3_d 0 xdut.out_p 0 1
ep3_g p3_g 0 xdut.lg_p 0 1
ep3_s p3_s 0 xdut.xcore.t_p 0 1
xprobe_sw p3_d p3_g p3_s 0 sg13_lv_nmos w=3u l=0.13u ng=1
* and one finger of a buffer tail, whose block is extracted too
ept_d pt_d 0 if_p 0 1
ept_g pt_g 0 xdut.vtail 0 1
xprobe_tail pt_d pt_g 0 0 sg13_lv_nmos w=5u l=0.5u ng=1

.control
set num_threads=1

* headroom at balance: vds less vdsat of m1, a switch and a buffer tail
op
let m1_margin_mv = 1e3*(v(xdut.xcore.t_p) - v(xdut.s_p) - @n.xprobe_m1.nsg13_lv_nmos[vdss])
let switch_margin_mv = 1e3*(v(xdut.out_p) - v(xdut.xcore.t_p) - @n.xprobe_sw.nsg13_lv_nmos[vdss])
let tail_margin_mv = 1e3*(v(if_p) - @n.xprobe_tail.nsg13_lv_nmos[vdss])
echo "m1_margin_mv = $&m1_margin_mv"
echo "switch_margin_mv = $&switch_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* one if period after 20 ns of settling, 4 ps at most (notes/run-length.md)
* the core's gates, drains and sources give the device stress over the same period
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.lg_p) v(xdut.lg_n) v(xdut.out_p) v(xdut.out_n) v(xdut.xcore.t_p) v(xdut.xcore.t_n) v(xdut.g_p) v(xdut.g_n) v(xdut.s_p) v(xdut.s_n)
tran 4p 23.4n 0 4p
rusage accept
write conversion.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.lg_p) v(xdut.lg_n) v(xdut.out_p) v(xdut.out_n) v(xdut.xcore.t_p) v(xdut.xcore.t_n) v(xdut.g_p) v(xdut.g_n) v(xdut.s_p) v(xdut.s_n)
.endc
.end
