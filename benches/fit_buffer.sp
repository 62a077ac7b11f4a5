thetamix model fit: the loads and the if buffer, current into the outputs, lo held at its plateau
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

* lo gates held 0.2 V either side of their bias, about the lo plateau at the gates, so that one
* switch of each pair is on as when the lo runs; at balance both conduct and shunt the outputs
vgate_p xdut.lg_p 0 {v_lo0 + 0.2}
vgate_n xdut.lg_n 0 {v_lo0 - 0.2}

* differential test current into the outputs
io_p 0 xdut.out_p dc 0 ac 1
io_n 0 xdut.out_n dc 0 ac 1 180

.control
set num_threads=1
save v(xdut.out_p) v(xdut.out_n) v(if_p) v(if_n)
ac dec 20 10e6 10e9
write fit_buffer.raw v(xdut.out_p) v(xdut.out_n) v(if_p) v(if_n)
.endc
.end
