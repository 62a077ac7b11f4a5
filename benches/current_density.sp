thetamix device currents for the drawn blocks' current-density record, lo running, then in standby
.include cells/thetamix.spice

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref en thetamix
vdd vdd 0 {vdd}
ven en 0 {vdd}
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

* currents are read by device name, so the deck needs the schematic blocks (--schematic).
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
+ @n.xdut.xbias.xmir.nsg13_lv_nmos[ids] @n.xdut.xbias.xmc1.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmref.nsg13_lv_nmos[ids] @n.xdut.xbias.xmnt.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmrs.nsg13_lv_nmos[ids] @n.xdut.xbias.xmlo.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmls.nsg13_lv_nmos[ids] @n.xdut.xbias.xmst.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmsa.nsg13_lv_nmos[ids] @n.xdut.xbias.xmsb.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmnc.nsg13_lv_nmos[ids] @n.xdut.xbias.xmnc2.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmoff_ref.nsg13_lv_nmos[ids] @n.xdut.xbias.xmpr.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmpd.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpt.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmpl.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpa.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmpb.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpa2.nsg13_lv_pmos[ids]
+ @n.xdut.xbias.xmpb2.nsg13_lv_pmos[ids] @n.xdut.xifbuf.xmf_p.nsg13_lv_nmos[ids]
+ @n.xdut.xifbuf.xmf_n.nsg13_lv_nmos[ids] @n.xdut.xifbuf.xmt_p.nsg13_lv_nmos[ids]
+ @n.xdut.xifbuf.xmt_n.nsg13_lv_nmos[ids]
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
let mir = @n.xdut.xbias.xmir.nsg13_lv_nmos[ids]
let mc1 = @n.xdut.xbias.xmc1.nsg13_lv_nmos[ids]
let mref = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
let mnt = @n.xdut.xbias.xmnt.nsg13_lv_nmos[ids]
let mrs = @n.xdut.xbias.xmrs.nsg13_lv_nmos[ids]
let mlo = @n.xdut.xbias.xmlo.nsg13_lv_nmos[ids]
let mls = @n.xdut.xbias.xmls.nsg13_lv_nmos[ids]
let mst = @n.xdut.xbias.xmst.nsg13_lv_nmos[ids]
let msa = @n.xdut.xbias.xmsa.nsg13_lv_nmos[ids]
let msb = @n.xdut.xbias.xmsb.nsg13_lv_nmos[ids]
let mnc = @n.xdut.xbias.xmnc.nsg13_lv_nmos[ids]
let mnc2 = @n.xdut.xbias.xmnc2.nsg13_lv_nmos[ids]
let moff_ref = @n.xdut.xbias.xmoff_ref.nsg13_lv_nmos[ids]
let mpr = @n.xdut.xbias.xmpr.nsg13_lv_pmos[ids]
let mpd = @n.xdut.xbias.xmpd.nsg13_lv_pmos[ids]
let mpt = @n.xdut.xbias.xmpt.nsg13_lv_pmos[ids]
let mpl = @n.xdut.xbias.xmpl.nsg13_lv_pmos[ids]
let mpa = @n.xdut.xbias.xmpa.nsg13_lv_pmos[ids]
let mpb = @n.xdut.xbias.xmpb.nsg13_lv_pmos[ids]
let mpa2 = @n.xdut.xbias.xmpa2.nsg13_lv_pmos[ids]
let mpb2 = @n.xdut.xbias.xmpb2.nsg13_lv_pmos[ids]
let mf_p = @n.xdut.xifbuf.xmf_p.nsg13_lv_nmos[ids]
let mf_n = @n.xdut.xifbuf.xmf_n.nsg13_lv_nmos[ids]
let mt_p = @n.xdut.xifbuf.xmt_p.nsg13_lv_nmos[ids]
let mt_n = @n.xdut.xifbuf.xmt_n.nsg13_lv_nmos[ids]
write current_density.raw m1 m2 m3 m4 m5 m6 m7 m8 r1 r2 rs rl mir mc1 mref mnt mrs mlo mls mst msa msb mnc mnc2 moff_ref mpr mpd mpt mpl mpa mpb mpa2 mpb2 mf_p mf_n mt_p mt_n

* standby: en low with a reference current left on, an operating point with no reset before it, which
* writes no time points; the iref pin's pull-down is the one device that carries more than leakage then
alter @ven[dc] = 0
op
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
let mir = @n.xdut.xbias.xmir.nsg13_lv_nmos[ids]
let mc1 = @n.xdut.xbias.xmc1.nsg13_lv_nmos[ids]
let mref = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
let mnt = @n.xdut.xbias.xmnt.nsg13_lv_nmos[ids]
let mrs = @n.xdut.xbias.xmrs.nsg13_lv_nmos[ids]
let mlo = @n.xdut.xbias.xmlo.nsg13_lv_nmos[ids]
let mls = @n.xdut.xbias.xmls.nsg13_lv_nmos[ids]
let mst = @n.xdut.xbias.xmst.nsg13_lv_nmos[ids]
let msa = @n.xdut.xbias.xmsa.nsg13_lv_nmos[ids]
let msb = @n.xdut.xbias.xmsb.nsg13_lv_nmos[ids]
let mnc = @n.xdut.xbias.xmnc.nsg13_lv_nmos[ids]
let mnc2 = @n.xdut.xbias.xmnc2.nsg13_lv_nmos[ids]
let moff_ref = @n.xdut.xbias.xmoff_ref.nsg13_lv_nmos[ids]
let mpr = @n.xdut.xbias.xmpr.nsg13_lv_pmos[ids]
let mpd = @n.xdut.xbias.xmpd.nsg13_lv_pmos[ids]
let mpt = @n.xdut.xbias.xmpt.nsg13_lv_pmos[ids]
let mpl = @n.xdut.xbias.xmpl.nsg13_lv_pmos[ids]
let mpa = @n.xdut.xbias.xmpa.nsg13_lv_pmos[ids]
let mpb = @n.xdut.xbias.xmpb.nsg13_lv_pmos[ids]
let mpa2 = @n.xdut.xbias.xmpa2.nsg13_lv_pmos[ids]
let mpb2 = @n.xdut.xbias.xmpb2.nsg13_lv_pmos[ids]
let mf_p = @n.xdut.xifbuf.xmf_p.nsg13_lv_nmos[ids]
let mf_n = @n.xdut.xifbuf.xmf_n.nsg13_lv_nmos[ids]
let mt_p = @n.xdut.xifbuf.xmt_p.nsg13_lv_nmos[ids]
let mt_n = @n.xdut.xifbuf.xmt_n.nsg13_lv_nmos[ids]
write current_density_standby.raw m1 m2 m3 m4 m5 m6 m7 m8 r1 r2 rs rl mir mc1 mref mnt mrs mlo mls mst msa msb mnc mnc2 moff_ref mpr mpd mpt mpl mpa mpb mpa2 mpb2 mf_p mf_n mt_p mt_n
.endc
.end
