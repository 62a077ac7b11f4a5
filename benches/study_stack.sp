thetamix headroom stack, lo at rest and running
.include cells/thetamix.spice

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf sources at rest
rrf_p rf_p 0 50
rrf_n rf_n 0 50

.include benches/lo_drive.inc

.control
set num_threads=1

* the devices are read by name, so the deck needs the schematic core (signoff sim --schematic)

* stack at balance, lo at rest
op
let i_m1 = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]
let i_bleed = @n.xdut.xcore.xbleed.xm7.nsg13_lv_pmos[ids]
let i_switch = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
let i_load = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xquad.xm6.nsg13_lv_nmos[ids]
let drop = v(vdd) - v(xdut.out_p)
let switch_vds = v(xdut.out_p) - v(xdut.xcore.t_p)
let switch_vdsat = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[vdss]
let m1_vds = v(xdut.xcore.t_p) - v(xdut.s_p)
let m1_vdsat = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vdss]
let bleed_vsd = v(vdd) - v(xdut.xcore.t_p)
let bleed_vsdsat = @n.xdut.xcore.xbleed.xm7.nsg13_lv_pmos[vdss]

let vdd_v = v(vdd)
let out_p_v = v(xdut.out_p)
let t_p_v = v(xdut.xcore.t_p)
let s_p_v = v(xdut.s_p)
let vbld_v = v(xdut.vbld)
let vlo_v = v(xdut.lg_p)
let switch_margin_mv = 1e3*(switch_vds - switch_vdsat)
let m1_margin_mv = 1e3*(m1_vds - m1_vdsat)
let bleed_margin_mv = 1e3*(bleed_vsd - bleed_vsdsat)
let i_m1_ma = 1e3*i_m1
let i_bleed_ma = 1e3*i_bleed
let i_switch_ma = 1e3*i_switch
let share = i_bleed/i_m1
let load_ohm = drop/i_load
* the drop that the whole m1 current would make in the load, with no bleed
let drop_no_bleed_v = i_m1*load_ohm
* the drop at which the switch at balance would reach the edge of saturation, t held
let drop_limit_v = v(vdd) - v(xdut.xcore.t_p) - switch_vdsat
let switch_share_limit = drop_limit_v/load_ohm/i_m1

echo "vdd_v = $&vdd_v"
echo "drop_v = $&drop"
echo "out_p_v = $&out_p_v"
echo "switch_vds_v = $&switch_vds"
echo "switch_vdsat_v = $&switch_vdsat"
echo "switch_margin_mv = $&switch_margin_mv"
echo "t_p_v = $&t_p_v"
echo "m1_vds_v = $&m1_vds"
echo "m1_vdsat_v = $&m1_vdsat"
echo "m1_margin_mv = $&m1_margin_mv"
echo "s_p_v = $&s_p_v"
echo "bleed_margin_mv = $&bleed_margin_mv"
echo "vbld_v = $&vbld_v"
echo "vlo_v = $&vlo_v"
echo "i_m1_ma = $&i_m1_ma"
echo "i_bleed_ma = $&i_bleed_ma"
echo "i_switch_ma = $&i_switch_ma"
echo "share = $&share"
echo "load_ohm = $&load_ohm"
echo "drop_no_bleed_v = $&drop_no_bleed_v"
echo "drop_limit_v = $&drop_limit_v"
echo "switch_share_limit = $&switch_share_limit"

* lo running from the rest point: the servo settles in the first tens of ns, so the
* post script compares a window ending at 33.3 ns with one ending at 53.3 ns
save v(vdd) v(xdut.out_p) v(xdut.out_n) v(xdut.xcore.t_p) v(xdut.s_p) v(xdut.vbld) v(xdut.lg_p) v(xdut.lg_n) @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbleed.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[vdss]
tran 2p 53.4n 0 2p
let i_m1 = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]
let m1_vdsat = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[vdss]
let i_bleed = @n.xdut.xcore.xbleed.xm7.nsg13_lv_pmos[ids]
let i_m3 = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids]
let i_m4 = @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
let m3_vdsat = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[vdss]
write study_stack.raw v(vdd) v(xdut.out_p) v(xdut.out_n) v(xdut.xcore.t_p) v(xdut.s_p) v(xdut.vbld) v(xdut.lg_p) v(xdut.lg_n) i_m1 m1_vdsat i_bleed i_m3 i_m4 m3_vdsat
.endc
.end
