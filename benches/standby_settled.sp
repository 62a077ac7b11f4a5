thetamix standby current settling, en low, lo running, reference off
.include cells/thetamix.spice

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref en thetamix

* supply through 10 ohm and 100 pF, as in the standby bench
vdd vsup 0 {vdd}
rsup vsup vdd 10
csup vdd 0 100p

* reference from its own supply, left off
vref vref 0 {vdd}
iiref vref iref 0

* en held low from a 1.2 v cmos driver
ven ens 0 pwl(0 0 1u 0)
ren ens en 1k

* rf sources at rest
rrf_p rf_p 0 50
rrf_n rf_n 0 50

.include benches/lo_drive.inc

.control
set num_threads=1
option reltol=3e-4

* from the off state's operating point until the t nodes have charged, with the standby bench's
* tolerance and step; the post script takes the mean over back-to-back 100 ns windows
save i(vdd) v(vdd) v(en) v(xdut.xcore.t_p) v(xdut.xcore.t_n)
tran 20p 1420n 0 20p
rusage accept
write standby_settled.raw i(vdd) v(vdd) v(en) v(xdut.xcore.t_p) v(xdut.xcore.t_n)
.endc
.end
