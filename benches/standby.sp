thetamix standby current, en low, lo running
.include cells/thetamix.spice

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref en thetamix

* supply through 10 ohm and 100 pF: the lo's displacement current (7 ua peak at the pin)
* then circulates in the capacitor, and the source's mean is not swamped by integration error
vdd vsup 0 {vdd}
rsup vsup vdd 10
csup vdd 0 100p

* the reference has its own supply, so i(vdd) is the ip's current alone
vref vref 0 {vdd}
iiref vref iref 0

* en held low from a 1.2 v cmos driver
ven ens 0 pwl(0 0 1u 0)
ren ens en 1k

* rf sources at rest
rrf_p rf_p 0 50
rrf_n rf_n 0 50

.include benches/lo_drive.inc

* the reference-on transient runs at the nominal lo only; the stress row's runs with the lo 3 dB
* above read the reference-off transient alone
.csparam lo_level={lo_amp}

.control
set num_threads=1

* reltol 3e-4 for this run: the mean current then agrees within 1.1% with a run at half the step
* and reltol 1e-5 at typ, fast_cold and fast_hot, and 1e-3 reads 2.2% high at fast_cold
option reltol=3e-4

* from the off state's operating point; the mean is taken over 40 lo periods from 8 ns, after the
* start-up peak. where the t nodes charge the current then falls, so the mean bounds the settled current
* the drains and sources of the switches and transconductors are for the device stress, read from this run
save i(vdd) v(vdd) v(en) v(iref) v(los_p) v(xdut.lg_p) v(xdut.lg_n) v(xdut.g_p) v(xdut.g_n) v(xdut.vbld) v(xdut.xbias.vlo) v(xdut.xcore.t_p) v(xdut.xcore.t_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s_p) v(xdut.s_n)
tran 20p 16n 0 20p
rusage accept
write standby_off.raw i(vdd) v(vdd) v(en) v(iref) v(los_p) v(xdut.lg_p) v(xdut.lg_n) v(xdut.g_p) v(xdut.g_n) v(xdut.vbld) v(xdut.xbias.vlo) v(xdut.xcore.t_p) v(xdut.xcore.t_n) v(xdut.out_p) v(xdut.out_n) v(xdut.s_p) v(xdut.s_n)

* the same with a reference current of 100 ua left on
if lo_level < 0.35
  alter iiref dc=100u
  tran 20p 16n 0 20p
  rusage accept
  write standby_on.raw i(vdd) v(vdd) v(en) v(iref) v(xdut.lg_p) v(xdut.lg_n) v(xdut.g_p) v(xdut.g_n) v(xdut.vbld) v(xdut.xbias.vlo) v(xdut.xcore.t_p) v(xdut.xcore.t_n)
end
.endc
.end
