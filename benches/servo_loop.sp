thetamix servo loop gain with the lo running, voltage injection at the servo amplifier's input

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

* test tone in series with the amplifier's gate: the cm side is driven through the
* 10 kohm sense network, the cm_amp side is a gate of a few femtofarads
.param ftest=10e6 vtest=5m
vinj cm_amp cm dc 0 sin(0 {vtest} {ftest})

* settling, then whole periods of the tone over at least the window; at slow_hot the loop gain
* read from 150 ns is 0.015 dB off the one from 250 ns, and from 250 ns it holds to 0.001 dB
.param tsettle=250n window=200n

* the tone's frequency and the settling time as nodes, so that the post script reads them from the record
vmark_f ftest_hz 0 {ftest}
vmark_t tsettle_s 0 {tsettle}
.csparam tstop={tsettle + ceil(window*ftest - 1e-6)/ftest}
.csparam lo_running={lo_amp}

vdd vdd 0 {vdd}
iiref vdd iref 100u
rrf_p rf_p 0 50
rrf_n rf_n 0 50

.include benches/lo_drive.inc

.control
set num_threads=1

* at zero amplitude the lo sources would still force a step at every breakpoint
if lo_running = 0
  alter @vlo_p[pwl] = [ 0 0 1e-6 0 ]
  alter @vlo_n[pwl] = [ 0 0 1e-6 0 ]
end

save v(cm) v(cm_amp) v(ftest_hz) v(tsettle_s)
tran 10p $&tstop 0 10p
write servo_loop.raw v(cm) v(cm_amp) v(ftest_hz) v(tsettle_s)
.endc
.end
