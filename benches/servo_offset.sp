thetamix bias block: input offset of the switch-current servo amplifier
.include cells/bias.spice

* ref sits 398.6 mV below the supply and vbld at 0.444 V, the levels that the powerup bench reads in
* the mixer at typ with the lo running
.param ref_drop=0.3986 vbld_op=0.444

xdut vdd 0 iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n sense sense vbld vtail ref tlo 0 vdd bias
vdd vdd 0 {vdd}
iiref vdd iref 100u

* the sense inputs swept about ref, vbld held, the current into vbld read
vsense sense 0 {vdd - ref_drop}
vref ref 0 {vdd - ref_drop}
vbld vbld 0 {vbld_op}

* the lo string of the load block, 18 strips of 349 ohm from the supply
rstring vdd tlo 6.28k

* rf and lo pins on their 50 ohm sources; the dc blocks' inner plates on a high resistance
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rrfi_p rfi_p 0 1g
rrfi_n rfi_n 0 1g

.control
set num_threads=1
op
let ref_v = v(ref)
let low = ref_v - 0.1
let high = ref_v + 0.1
dc vsense $&low $&high 50u
meas dc sense_zero when vbld#branch=0
let offset = 1e3*(sense_zero - v(ref)[0])
echo "offset_mv = $&offset"
.endc

.end
