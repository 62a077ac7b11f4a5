thetamix model fit: operating point and lo input, lo at rest at balance
.include cells/thetamix.spice

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf terminated, lo driven from 50 ohm for the .ac only
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_p los_p 0 dc 0 ac 1
vlo_n los_n 0 dc 0 ac 1 180
rlo_p los_p lo_p 50
rlo_n los_n lo_n 50

rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p

* one switch finger held at a real switch's terminal voltages, since the extracted core
* renames its devices; it gives the switch's gm over id and vdsat at balance
ep3_d p3_d 0 xdut.out_p 0 1
ep3_g p3_g 0 xdut.lg_p 0 1
ep3_s p3_s 0 xdut.xcore.t_p 0 1
xprobe_sw p3_d p3_g p3_s 0 sg13_lv_nmos w=3u l=0.13u ng=1

.control
set num_threads=1
op
let switch_id_gm = @n.xprobe_sw.nsg13_lv_nmos[ids] / @n.xprobe_sw.nsg13_lv_nmos[gm]
let switch_vdsat = @n.xprobe_sw.nsg13_lv_nmos[vdss]
let v_t0 = v(xdut.xcore.t_p)
let v_out0 = v(xdut.out_p)
let v_if0 = (v(if_p) + v(if_n)) / 2
let v_g0 = v(xdut.g_p)
let v_lo0 = v(xdut.lg_p)
let v_bld0 = v(xdut.vbld)
let v_iref0 = v(iref)
let v_dd0 = v(vdd)
let v_fg0 = v(xdut.xifbuf.fg_p)
echo "switch_id_gm = $&switch_id_gm"
echo "switch_vdsat = $&switch_vdsat"
echo "v_t0 = $&v_t0"
echo "v_out0 = $&v_out0"
echo "v_if0 = $&v_if0"
echo "v_g0 = $&v_g0"
echo "v_lo0 = $&v_lo0"
echo "v_bld0 = $&v_bld0"
echo "v_iref0 = $&v_iref0"
echo "v_dd0 = $&v_dd0"
echo "v_fg0 = $&v_fg0"

* lo input and gate swing at the lo frequency
ac lin 1 5.1e9 5.1e9
write fit_lo.raw v(los_p) v(lo_p) v(xdut.lg_p)
.endc
.end
