thetamix idle: lo running, no rf; if offset and supply current from one record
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
* two if periods from 20 ns, 4 ps at most (notes/run-length.md)
save v(if_p) v(if_n) i(vdd)
tran 4p 26.7n 0 4p
rusage accept
write idle.raw v(if_p) v(if_n) i(vdd)
.endc
.end
