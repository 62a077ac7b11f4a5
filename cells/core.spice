* drawn core: transconductors, quad, bleed pair, loads
.subckt core vdd vss g_p g_n s_p s_n lg_p lg_n vbld out_p out_n
xgm g_p g_n s_p s_n t_p t_n vss gm
xquad lg_p lg_n t_p t_n out_p out_n vss quad
xbleed vdd vbld t_p t_n bleed
xload vdd vss out_p out_n load

* estimated wire loads, removed once the core is drawn
* 15 fF on the tails, which join m1, two switches and a bleed drain
cw_tp t_p vss 15f
cw_tn t_n vss 15f
* 10 fF on the outputs and the lo gates
cw_outp out_p vss 10f
cw_outn out_n vss 10f
cw_lgp lg_p vss 10f
cw_lgn lg_n vss 10f
.ends core
