thetamix two-tone intermodulation, 5.400 and 5.410 GHz
.include cells/thetamix.spice

* prf_dbm is the available power of each tone from the 100 ohm differential source
.param prf_dbm=-30
.param vrf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param f1=5.400e9 f2=5.410e9

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref vdd thetamix
vdd vdd 0 {vdd}
iiref vdd iref 100u

* rf: two tones in series on each side, the sides in antiphase, 50 ohm each
vrf1_p rfs_p rfm_p sin(0 {vrf} {f1})
vrf2_p rfm_p 0 sin(0 {vrf} {f2})
vrf1_n rfs_n rfm_n sin(0 {-vrf} {f1})
vrf2_n rfm_n 0 sin(0 {-vrf} {f2})
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50

.include benches/lo_drive.inc

* the level as simulated, printed so that the post script's level can be checked against it
vlevel level 0 {prf_dbm}

.control
set num_threads=1

op
let pin_dbm = v(level)
echo "pin_dbm = $&pin_dbm"

* 20 ns to settle, then two whole 100 ns windows of the 10 MHz tone spacing
save v(if_p) v(if_n)
tran 2p 221n 19n 2p
write twotone.raw v(if_p) v(if_n)
rusage trantime
.endc
.end
