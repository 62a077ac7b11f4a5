thetamix servo power-up, lo running and lo at rest
.include cells/thetamix.spice

.param tramp=20n

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix

* supply and reference current ramp together from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iiref vdd iref pwl(0 0 {tramp} 100u)

* rf sources at rest
rrf_p rf_p 0 50
rrf_n rf_n 0 50

.include benches/lo_drive.inc

* vdsat probe: one finger of the servo's output sink (xmnc2), held by e sources at the real device's
* terminal voltages, since an extracted bias block renames its devices
eps_d ps_d 0 xdut.vbld 0 1
eps_g ps_g 0 xdut.xbias.dc 0 1
xprobe_sink ps_d ps_g 0 0 sg13_lv_nmos w=4u l=1u ng=1

.control
set num_threads=1

* lo running, probed before any reset because the kit's device parameters can
* read stale after one. the lo forces about 25 steps a period, so the ramp is
* short, and the servo then needs about 250 ns to slew vbld down from the supply
* loose tolerance for this run alone: the lo's breakpoints hold the step below about
* 25 ps anyway. window and tolerance together move the drop error by at most 0.17
* points against a run at 5 ps, reltol 1e-4 and 400 ns (slow_cold, where the drop
* still settles after the slew)
option reltol=2e-3 trtol=30
save v(vdd) v(xdut.out_p) v(xdut.out_n) v(xdut.vbld) v(xdut.ref) @n.xprobe_sink.nsg13_lv_nmos[vds] @n.xprobe_sink.nsg13_lv_nmos[vdss]
tran 50p 280n 0 50p uic
rusage accept
let out_cm = (v(xdut.out_p) + v(xdut.out_n))/2
let sink_headroom = @n.xprobe_sink.nsg13_lv_nmos[vds] - @n.xprobe_sink.nsg13_lv_nmos[vdss]

* means over the last 20 lo periods, and over 20 periods 30 ns earlier
let late = 280e-9 - 20/5.1e9
let early = late - 30e-9
let early_end = 250e-9
meas tran lo_vdd avg v(vdd) from=$&late to=280e-9
meas tran lo_cm avg out_cm from=$&late to=280e-9
meas tran lo_ref avg v(xdut.ref) from=$&late to=280e-9
meas tran lo_vbld avg v(xdut.vbld) from=$&late to=280e-9
meas tran lo_sink avg sink_headroom from=$&late to=280e-9
meas tran lo_cm_early avg out_cm from=$&early to=$&early_end
meas tran lo_ref_early avg v(xdut.ref) from=$&early to=$&early_end
let error_lo = 100*((lo_vdd - lo_cm) - (lo_vdd - lo_ref))/(lo_vdd - lo_ref)
let error_lo_early = 100*((lo_vdd - lo_cm_early) - (lo_vdd - lo_ref_early))/(lo_vdd - lo_ref_early)
let drift_lo = error_lo - error_lo_early
let error_lo = abs(error_lo)
let margin_lo = 1e3*lo_sink
set error_lo = "$&error_lo"
echo "drop_error_lo_pct = $&error_lo"
echo "vbld_lo_v = $&lo_vbld"
echo "sink_margin_lo_mv = $&margin_lo"
echo "drop_drift_lo_pct = $&drift_lo"

* lo at rest, slow ramp. the lo sources are flattened because at zero
* amplitude their breakpoints would still force steps every 50 ps. the drop
* settles within 0.4 us of the ramp's end
alterparam tramp=1u
option reltol=1e-4
reset
alter @vlo_p[pwl] = [ 0 0 1e-6 0 ]
alter @vlo_n[pwl] = [ 0 0 1e-6 0 ]
save v(vdd) v(xdut.out_p) v(xdut.out_n) v(xdut.vbld) v(xdut.ref) @n.xprobe_sink.nsg13_lv_nmos[vds] @n.xprobe_sink.nsg13_lv_nmos[vdss]
tran 10n 2u 0 10n uic
rusage accept
let out_cm = (v(xdut.out_p) + v(xdut.out_n))/2
let sink_headroom = @n.xprobe_sink.nsg13_lv_nmos[vds] - @n.xprobe_sink.nsg13_lv_nmos[vdss]
meas tran rest_vdd avg v(vdd) from=1.9e-6 to=2e-6
meas tran rest_cm avg out_cm from=1.9e-6 to=2e-6
meas tran rest_ref avg v(xdut.ref) from=1.9e-6 to=2e-6
meas tran rest_vbld avg v(xdut.vbld) from=1.9e-6 to=2e-6
meas tran rest_sink avg sink_headroom from=1.9e-6 to=2e-6
let error_rest = 100*abs((rest_vdd - rest_cm) - (rest_vdd - rest_ref))/(rest_vdd - rest_ref)
let margin_rest = 1e3*rest_sink
echo "drop_error_rest_pct = $&error_rest"
echo "vbld_rest_v = $&rest_vbld"
echo "sink_margin_rest_mv = $&margin_rest"

let error_worse = error_rest
if error_worse < $error_lo
  let error_worse = $error_lo
end
echo "drop_error_pct = $&error_worse"
.endc
.end
