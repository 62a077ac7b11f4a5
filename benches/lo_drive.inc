* lo drive and if load shared by the benches that run the lo

* lo: 0.6 V p-p trapezoids from 50 ohm, 40 ps 10-90 %, starting at the crossing
* (its t = 0 value, so .ac and .noise see it at rest at balance)
.param flo=5.1e9
.param tlo={1/flo} tedge=50p lo_amp=0.3
vlo_p los_p 0 pwl(0 0 {tedge/2} {lo_amp} {tlo/2-tedge/2} {lo_amp} {tlo/2+tedge/2} {-lo_amp} {tlo-tedge/2} {-lo_amp} {tlo} 0) r=0
vlo_n los_n 0 pwl(0 0 {tedge/2} {-lo_amp} {tlo/2-tedge/2} {-lo_amp} {tlo/2+tedge/2} {lo_amp} {tlo-tedge/2} {lo_amp} {tlo} 0) r=0
rlo_p los_p lo_p 50
rlo_n los_n lo_n 50

* 1 kohm differential, 0.3 pF a side
rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p
