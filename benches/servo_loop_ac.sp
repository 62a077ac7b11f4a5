thetamix servo loop gain with the lo at rest, voltage injection at the servo amplifier's input

* the top level as in thetamix, with a bias block whose servo amplifier input (cm_amp) is
* parted from the sense node (cm) and both brought out as two extra ports
xcore vdd 0 g_p g_n s_p s_n lg_p lg_n vbld out_p out_n ref tlo core
xbias vdd 0 iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n out_p out_n vbld vtail ref tlo 0 vdd cm cm_amp bias
xifbuf vdd 0 out_p out_n vtail if_p if_n ifbuf
xlg_p rfi_p g_p inductor ind=3.22n
xlg_n rfi_n g_n inductor ind=3.22n
xls_p s_p 0 inductor ind=0.4n
xls_n s_n 0 inductor ind=0.4n
cw_outp out_p 0 10f
cw_outn out_n 0 10f
cw_gp g_p 0 10f
cw_gn g_n 0 10f
cw_lgp lg_p 0 3f
cw_lgn lg_n 0 3f
cw_vbld vbld 0 5f

* ac injection in series with the amplifier's gate, as in the transient bench
vinj cm_amp cm dc 0 ac 1

vdd vdd 0 {vdd}
iiref vdd iref 100u
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p

.control
set num_threads=1
ac dec 40 1e3 1e9
let loop = -v(cm)/v(cm_amp)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1e3
meas ac unity_hz when loop_db=0
meas ac unity_deg find loop_deg at=unity_hz
let margin = 180 + unity_deg
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&margin"
echo "loop_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
write servo_loop_ac.raw loop
.endc
.end
