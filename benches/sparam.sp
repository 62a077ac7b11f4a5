thetamix differential input match, lo at rest
* the undrawn levels around the core, for the core's own configuration, which lists the core alone; lg and ls
* come from the model file that both configurations include
.include cells/bias.spice
.include cells/ifbuf.spice
.include cells/thetamix.spice

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf ports, 50 ohm a side
vp1 rf_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_n 0 dc 0 ac 1 portnum 2 z0 50

* lo held at balance through its 50 ohm sources
rlo_p lo_p 0 50
rlo_n lo_n 0 50

rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p

.control
set num_threads=1
sp lin 41 4.5e9 6.5e9
let rbase = 50
wrs2p sparam.s2p
.endc
.end
