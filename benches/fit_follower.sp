thetamix model fit: large-signal sweep of the if followers about their bias, into the if load
.include cells/thetamix.spice
.include op.inc

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p

* follower gates held at their bias and swept in antiphase
vsweep sweep 0 0
bgate_p gate_p 0 v = v_fg0 + v(sweep)
bgate_n gate_n 0 v = v_fg0 - v(sweep)
vgate_p gate_p xdut.xifbuf.fg_p 0
vgate_n gate_n xdut.xifbuf.fg_n 0

.control
set num_threads=1
dc vsweep -0.12 0.12 0.004
let v_in = v(sweep)
let v_out = (v(if_p) - v(if_n)) / 2
write fit_follower.raw v_in v_out
.endc
.end
