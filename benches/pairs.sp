thetamix switch-pair currents, lo running, then -20 dBm
.include cells/thetamix.spice

.param prf_dbm=-20
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param frf=5.4e9
.param trf=53.3333333n

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf: two 50 ohm sources in antiphase, held at zero until trf
vrf_p rfs_p 0 sin(0 {vrf} {frf} {trf})
vrf_n rfs_n 0 sin(0 {-vrf} {frf} {trf})
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

.include benches/lo_drive.inc

.control
set num_threads=1

* the real switches are probed, so that each sample carries their own mismatch, and
* the deck needs the schematic core (signoff sim --schematic). one run, because the
* kit's transistor currents read stale after a reset. the servo moves from its rest
* point to the lo-running one in the first tens of ns, so the dc window ends at trf
save @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm5.nsg13_lv_nmos[ids] @n.xdut.xcore.xquad.xm6.nsg13_lv_nmos[ids]
tran 2p 70n 0 2p
let i_pair_p = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xquad.xm4.nsg13_lv_nmos[ids]
let i_pair_n = @n.xdut.xcore.xquad.xm5.nsg13_lv_nmos[ids] + @n.xdut.xcore.xquad.xm6.nsg13_lv_nmos[ids]
write pairs.raw i_pair_p i_pair_n
.endc
.end
