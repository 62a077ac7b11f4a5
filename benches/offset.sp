thetamix if output offset, lo running, no rf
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
save v(if_p) v(if_n)
tran 2p 33.34n 0 2p
write offset.raw v(if_p) v(if_n)
.endc
.end
