thetamix supply wiring, rwire in vdd and in vss between the core and the bias block

* the top level as in thetamix, with the core on vdd_core and vss_core. the supply and the
* bench ground sit at the bias block and the if buffer, and the core reaches them through rwire
xcore vdd_core vss_core g_p g_n s_p s_n lg_p lg_n vbld out_p out_n ref tlo core
xbias vdd 0 iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n out_p out_n vbld vtail ref tlo vss_core vdd bias
xifbuf vdd 0 out_p out_n vtail if_p if_n ifbuf
xlg_p rfi_p g_p inductor ind=3.22n
xlg_n rfi_n g_n inductor ind=3.22n
xls_p s_p vss_core inductor ind=0.4n
xls_n s_n vss_core inductor ind=0.4n
cw_outp out_p 0 10f
cw_outn out_n 0 10f
cw_gp g_p 0 10f
cw_gn g_n 0 10f
cw_lgp lg_p 0 3f
cw_lgn lg_n 0 3f
cw_vbld vbld 0 5f

* metal wiring between the blocks
.param rwire=2
rw_vdd vdd vdd_core {rwire}
rw_vss vss_core 0 {rwire}

.param prf_dbm=-20
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param frf=5.4e9

vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf: two 50 ohm sources in antiphase
vrf_p rfs_p 0 sin(0 {vrf} {frf})
vrf_n rfs_n 0 sin(0 {-vrf} {frf})
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

.include benches/lo_drive.inc

* switch-current probes as in the compression bench, with their bulk on the core's vss
ep3_d p3_d 0 out_p 0 1
ep3_g p3_g 0 lg_p 0 1
ep4_d p4_d 0 out_n 0 1
ep4_g p4_g 0 lg_n 0 1
ept_p pt_p 0 xcore.t_p 0 1
ept_n pt_n 0 xcore.t_n 0 1
epb pb 0 vss_core 0 1
xprobe3 p3_d p3_g pt_p pb sg13_lv_nmos w=3u l=0.13u ng=1
xprobe4 p4_d p4_g pt_p pb sg13_lv_nmos w=3u l=0.13u ng=1
xprobe5 p4_d p3_g pt_n pb sg13_lv_nmos w=3u l=0.13u ng=1
xprobe6 p3_d p4_g pt_n pb sg13_lv_nmos w=3u l=0.13u ng=1

.control
set num_threads=1

* -20 dBm first with the probes, since the kit's transistor currents read stale after a reset.
* the drop error is read at t = 0, the operating point that the servo holds with the lo at rest
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd) v(vdd_core) v(vss_core) v(out_p) v(out_n) v(ref) @n.xprobe3.nsg13_lv_nmos[ids] @n.xprobe4.nsg13_lv_nmos[ids] @n.xprobe5.nsg13_lv_nmos[ids] @n.xprobe6.nsg13_lv_nmos[ids]
tran 2p 33.34n 0 2p
let i_pair_p = 8*(@n.xprobe3.nsg13_lv_nmos[ids] + @n.xprobe4.nsg13_lv_nmos[ids])
let i_pair_n = 8*(@n.xprobe5.nsg13_lv_nmos[ids] + @n.xprobe6.nsg13_lv_nmos[ids])
let load_top = v(vdd_core)
let out_cm = (v(out_p) + v(out_n))/2
let string_top = v(vdd_core)
let string_foot = v(ref)
let supply = v(vdd)
let core_vss = v(vss_core)
write supply_wiring_hi.raw v(rf_p) v(rf_n) v(if_p) v(if_n) i_pair_p i_pair_n load_top out_cm string_top string_foot supply core_vss

alterparam prf_dbm=-40
reset
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 2p 33.34n 0 2p
write supply_wiring_lo.raw v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
