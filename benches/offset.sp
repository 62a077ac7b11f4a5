thetamix if output offset, lo running, no rf
.include cells/core.spice
.include cells/thetamix.spice

.param flo=5.1e9
.param tlo={1/flo} tedge=50p lo_amp=0.3

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf sources at rest
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* lo: 0.6 V p-p trapezoids from 50 ohm, 40 ps 10-90 %, starting at the crossing
vlo_p los_p 0 pwl(0 0 {tedge/2} {lo_amp} {tlo/2-tedge/2} {lo_amp} {tlo/2+tedge/2} {-lo_amp} {tlo-tedge/2} {-lo_amp} {tlo} 0) r=0
vlo_n los_n 0 pwl(0 0 {tedge/2} {-lo_amp} {tlo/2-tedge/2} {-lo_amp} {tlo/2+tedge/2} {lo_amp} {tlo-tedge/2} {lo_amp} {tlo} 0) r=0
rlo_p los_p lo_p 50
rlo_n los_n lo_n 50

* 1 kohm differential, 0.3 pF a side
rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p


.control
set num_threads=1
save v(if_p) v(if_n)
tran 2p 33.34n 0 2p
write offset.raw v(if_p) v(if_n)
.endc
.end
