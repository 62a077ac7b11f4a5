thetamix device currents for the core's current-density record, lo running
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

* currents are read by device name, so the deck needs the schematic core (--schematic).
* one transient and no op before it, because the kit's currents read stale after a reset.
* the servo settles in the first tens of ns; the post script averages whole lo periods at the end
save @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xgm.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xquad.xm5.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm6.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbleed.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xbleed.xm8.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xload.xr1.nr1[ibody] @n.xdut.xcore.xload.xr2.nr1[ibody]
+ @n.xdut.xcore.xload.xrs1.nr1[ibody] @n.xdut.xcore.xload.xrl1.nr1[ibody]
tran 2p 60n 0 2p
let m1 = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]
let m2 = @n.xdut.xcore.xgm.xm2.nsg13_lv_nmos[ids]
let m3 = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids]
let m4 = @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
let m5 = @n.xdut.xcore.xquad.xm5.nsg13_lv_nmos[ids]
let m6 = @n.xdut.xcore.xquad.xm6.nsg13_lv_nmos[ids]
let m7 = @n.xdut.xcore.xbleed.xm7.nsg13_lv_pmos[ids]
let m8 = @n.xdut.xcore.xbleed.xm8.nsg13_lv_pmos[ids]
let r1 = @n.xdut.xcore.xload.xr1.nr1[ibody]
let r2 = @n.xdut.xcore.xload.xr2.nr1[ibody]
let rs = @n.xdut.xcore.xload.xrs1.nr1[ibody]
let rl = @n.xdut.xcore.xload.xrl1.nr1[ibody]
write current_density.raw m1 m2 m3 m4 m5 m6 m7 m8 r1 r2 rs rl
.endc
.end
