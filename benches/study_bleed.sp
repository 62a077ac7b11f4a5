thetamix bleed share study, servo bypassed and vbld forced

* the top level as in thetamix, with the servo output (vbld_amp) left on its own capacitor
* and the bleed gates (vbld) driven by an ideal source
xcore vdd 0 g_p g_n s_p s_n lg_p lg_n vbld out_p out_n ref tlo core
xbias vdd 0 iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n out_p out_n vbld_amp vtail ref tlo 0 vdd bias
xifbuf vdd 0 out_p out_n vtail if_p if_n ifbuf
xlg_p rfi_p g_p inductor ind=3.22n
xlg_n rfi_n g_n inductor ind=3.22n
xls_p s_p 0 inductor ind=0.4n
xls_n s_n 0 inductor ind=0.4n
cw_outp out_p 0 10f
cw_outn out_n 0 10f
cw_gp g_p 0 10f
cw_gn g_n 0 10f
cw_lgp lg_p 0 3f
cw_lgn lg_n 0 3f
cw_vbld vbld 0 5f

* target bleed share i_b / i_m1 at balance, and whether to run -20 dBm as well
.param share=0.6 compression=1
vshare target 0 {share}
vcompression with_hi 0 {compression}
vbld vbld 0 {vdd}

.param prf_dbm=-40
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

.control
set num_threads=1

* the devices are read by name, so the deck needs the schematic core (signoff sim --schematic)

* share against vbld with the lo at rest, then vbld for the target; a target of
* zero leaves vbld at vdd, the bleed pair off
save v(vdd) v(target) v(with_hi) v(vbld) @n.xcore.xgm.xm1.nsg13_lv_nmos[ids] @n.xcore.xbleed.xm7.nsg13_lv_pmos[ids]
dc vbld 1.32 0 -2m
let share_dc = @n.xcore.xbleed.xm7.nsg13_lv_pmos[ids]/@n.xcore.xgm.xm1.nsg13_lv_nmos[ids]
let target_share = v(target)[0]
let hi_flag = v(with_hi)[0]
let vbld_found = v(vdd)[0]
if target_share > 1e-3
  meas dc vbld_at find v(vbld) when share_dc=$&target_share
  let vbld_found = vbld_at
end
set vbld_value = "$&vbld_found"
set target_value = "$&target_share"
set hi_value = "$&hi_flag"
alter vbld = $vbld_value

* stack at balance, lo at rest
delete all
op
let i_m1 = @n.xcore.xgm.xm1.nsg13_lv_nmos[ids]
let i_bleed = @n.xcore.xbleed.xm7.nsg13_lv_pmos[ids]
let i_switch = @n.xcore.xquad.xm3.nsg13_lv_nmos[ids] + @n.xcore.xquad.xm4.nsg13_lv_nmos[ids]
let i_load = @n.xcore.xquad.xm3.nsg13_lv_nmos[ids] + @n.xcore.xquad.xm6.nsg13_lv_nmos[ids]
let drop = v(vdd) - v(out_p)
let switch_vds = v(out_p) - v(xcore.t_p)
let switch_vdsat = @n.xcore.xquad.xm3.nsg13_lv_nmos[vdss]
let m1_vds = v(xcore.t_p) - v(s_p)
let m1_vdsat = @n.xcore.xgm.xm1.nsg13_lv_nmos[vdss]
let bleed_vsd = v(vdd) - v(xcore.t_p)
let bleed_vsdsat = @n.xcore.xbleed.xm7.nsg13_lv_pmos[vdss]

let vdd_v = v(vdd)
let out_p_v = v(out_p)
let t_p_v = v(xcore.t_p)
let vbld_v = v(vbld)
let switch_margin_mv = 1e3*(switch_vds - switch_vdsat)
let m1_margin_mv = 1e3*(m1_vds - m1_vdsat)
let bleed_margin_mv = 1e3*(bleed_vsd - bleed_vsdsat)
let i_m1_ma = 1e3*i_m1
let i_bleed_ma = 1e3*i_bleed
let i_switch_ma = 1e3*i_switch
let share = i_bleed/i_m1

echo "target_share = $target_value"
echo "vbld_v = $&vbld_v"
echo "share = $&share"
echo "i_m1_ma = $&i_m1_ma"
echo "i_bleed_ma = $&i_bleed_ma"
echo "i_switch_ma = $&i_switch_ma"
echo "drop_v = $&drop"
echo "out_p_v = $&out_p_v"
echo "t_p_v = $&t_p_v"
echo "switch_margin_mv = $&switch_margin_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "bleed_margin_mv = $&bleed_margin_mv"

* -40 dBm with the lo running, before any reset, since the kit's device
* currents read stale after one
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd) v(out_p) v(out_n) v(xcore.t_p) v(s_p) v(lg_p) v(lg_n) @n.xcore.xgm.xm1.nsg13_lv_nmos[ids] @n.xcore.xgm.xm1.nsg13_lv_nmos[vdss] @n.xcore.xbleed.xm7.nsg13_lv_pmos[ids] @n.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xcore.xquad.xm4.nsg13_lv_nmos[ids] @n.xcore.xquad.xm3.nsg13_lv_nmos[vdss]
tran 2p 33.34n 0 2p
let i_m1 = @n.xcore.xgm.xm1.nsg13_lv_nmos[ids]
let m1_vdsat = @n.xcore.xgm.xm1.nsg13_lv_nmos[vdss]
let i_bleed = @n.xcore.xbleed.xm7.nsg13_lv_pmos[ids]
let i_m3 = @n.xcore.xquad.xm3.nsg13_lv_nmos[ids]
let i_m4 = @n.xcore.xquad.xm4.nsg13_lv_nmos[ids]
let m3_vdsat = @n.xcore.xquad.xm3.nsg13_lv_nmos[vdss]
write study_bleed_lo.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd) v(out_p) v(out_n) v(xcore.t_p) v(s_p) v(lg_p) v(lg_n) i_m1 m1_vdsat i_bleed i_m3 i_m4 m3_vdsat

* -20 dBm where compression is asked for
if $hi_value > 0.5
  alterparam prf_dbm=-20
  reset
  alter vbld = $vbld_value
  delete all
  save v(rf_p) v(rf_n) v(if_p) v(if_n)
  tran 2p 33.34n 0 2p
  write study_bleed_hi.raw v(rf_p) v(rf_n) v(if_p) v(if_n)
end
.endc
.end
