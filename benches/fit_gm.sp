thetamix model fit: large-signal sweep of the transconductor at its operating point
* the core alone, its ports held at the operating point that fit_op found (op.inc),
* one gate swept about its bias
.include op.inc

xcore vdd 0 g_p g_n s_p s_n lg_p lg_n vbld out_p out_n ref tlo core
vdd vdd 0 {v_dd0}
vsweep gs_p 0 0
vg_p g_p gs_p {v_g0}
vg_n g_n 0 {v_g0}
vlg_p lg_p 0 {v_lo0}
vlg_n lg_n 0 {v_lo0}
vbld vbld 0 {v_bld0}
vout_p out_p 0 {v_out0}
vout_n out_n 0 {v_out0}

* ls as in the top level, then an ammeter
xls_p s_p sa_p inductor ind=0.4n
xls_n s_n sa_n inductor ind=0.4n
vam_p sa_p 0 0
vam_n sa_n 0 0

.control
set num_threads=1
dc vsweep -0.15 0.15 0.005
let v_gs = v(g_p) - v(s_p)
let i_m1 = i(vam_p)
write fit_gm.raw v_gs i_m1
.endc
.end
