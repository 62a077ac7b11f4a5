thetamix gain compression at -20 dBm
.include cells/thetamix.spice

.param prf_dbm=-20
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

* switch-current probes: one 3 um finger for each switch, held by e sources at the real
* switch's terminal voltages, since the extracted core renames its devices; each switch has 8
ep3_d p3_d 0 xdut.out_p 0 1
ep3_g p3_g 0 xdut.lg_p 0 1
ep4_d p4_d 0 xdut.out_n 0 1
ep4_g p4_g 0 xdut.lg_n 0 1
ept_p pt_p 0 xdut.xcore.t_p 0 1
ept_n pt_n 0 xdut.xcore.t_n 0 1
xprobe3 p3_d p3_g pt_p 0 sg13_lv_nmos w=3u l=0.13u ng=1
xprobe4 p4_d p4_g pt_p 0 sg13_lv_nmos w=3u l=0.13u ng=1
xprobe5 p4_d p3_g pt_n 0 sg13_lv_nmos w=3u l=0.13u ng=1
xprobe6 p3_d p4_g pt_n 0 sg13_lv_nmos w=3u l=0.13u ng=1

.control
set num_threads=1

* -20 dBm first, with the current of each switch pair: the kit's transistor
* currents read zero or stale after a reset, so the probed run comes before it
* both in the conversion bench's window and step
save v(rf_p) v(rf_n) v(if_p) v(if_n) @n.xprobe3.nsg13_lv_nmos[ids] @n.xprobe4.nsg13_lv_nmos[ids] @n.xprobe5.nsg13_lv_nmos[ids] @n.xprobe6.nsg13_lv_nmos[ids]
tran 4p 23.4n 0 4p
rusage accept
let i_pair_p = 8*(@n.xprobe3.nsg13_lv_nmos[ids] + @n.xprobe4.nsg13_lv_nmos[ids])
let i_pair_n = 8*(@n.xprobe5.nsg13_lv_nmos[ids] + @n.xprobe6.nsg13_lv_nmos[ids])
write compression_hi.raw v(rf_p) v(rf_n) v(if_p) v(if_n) i_pair_p i_pair_n

alterparam prf_dbm=-40
reset
tran 4p 23.4n 0 4p
rusage accept
write compression_lo.raw v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
