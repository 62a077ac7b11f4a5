thetamix device currents for the core's current-density record, lo running
.include cells/thetamix.spice

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf sources at rest
rrf_p rf_p 0 50
rrf_n rf_n 0 50

.include benches/lo_drive.inc

* start state. the lo's start kicks m1's gates, which then settle through their 10 kohm feeds over about
* 150 ns, and moves the t nodes, which the servo takes about 25 ns to follow. for the first 4 ns the gates
* are held at the rf bias node behind those feeds through 200 ohm, and a fast loop beside the servo holds
* the output common mode at the operating point's. both carry no current in the operating point and
* none after the release
.param trelease=4n gfast=2m rgate=200
vrelease release 0 pwl(0 1 {trelease} 1 {trelease+10p} 0)
vsample sample 0 pwl(0 1 1p 0)
egate gate_dc 0 xdut.xbias.vgrf 0 1
bgate_p xdut.g_p gate_dc i=v(release)*(v(xdut.g_p)-v(gate_dc))/rgate
bgate_n xdut.g_n gate_dc i=v(release)*(v(xdut.g_n)-v(gate_dc))/rgate
ecm cm_now 0 xdut.xbias.cm 0 1
scm cm_now cm_op sample 0 sampler
ccm cm_op 0 1n
.model sampler sw vt=0.5 vh=0.1 ron=1 roff=1e15
bservo 0 xdut.vbld i=v(release)*gfast*(v(xdut.xbias.cm)-v(cm_op))

.control
set num_threads=1

* currents are read by device name, so the deck needs the schematic core (--schematic).
* one transient and no op before it, because the kit's currents read stale after a reset.
* trapezoidal for this run alone: gear's damping moves the lo-period means of the switch currents
* by up to 3% at a loose tolerance, trap by under 0.1% at 1e-3
option method=trap reltol=1e-3
save @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xgm.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xquad.xm5.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm6.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbleed.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xbleed.xm8.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xload.xr1.nr1[ibody] @n.xdut.xcore.xload.xr2.nr1[ibody]
+ @n.xdut.xcore.xload.xrs1.nr1[ibody] @n.xdut.xcore.xload.xrl1.nr1[ibody]
tran 20p 16n 0 20p
rusage accept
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
