thetamix servo power-up, lo at rest
.include cells/core.spice
.include cells/thetamix.spice

.param tramp=1u

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref thetamix

* supply and reference current ramp together from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iiref vdd iref pwl(0 0 {tramp} 100u)

rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p

.control
set num_threads=1
tran 1n 3u 0 1n uic
meas tran vdd_end avg v(vdd) from=2.9u to=3u
let out_cm = (v(xdut.out_p)+v(xdut.out_n))/2
meas tran out_end avg out_cm from=2.9u to=3u
meas tran ref_end avg v(xdut.xbias.ref) from=2.9u to=3u
meas tran vbld_end avg v(xdut.vbld) from=2.9u to=3u
let drop = vdd_end - out_end
let reference = vdd_end - ref_end
let error = 100*abs(drop - reference)/reference
let drop_mv = 1e3*drop
let reference_mv = 1e3*reference
echo "drop_mv = $&drop_mv"
echo "reference_mv = $&reference_mv"
echo "drop_error_pct = $&error"
.endc
.end
