* drawn core: transconductors, quad, bleed pair, loads
.include gm.spice
.include quad.spice
.include bleed.spice
.include load.spice

.subckt core vdd vss g_p g_n s_p s_n lg_p lg_n vbld out_p out_n ref tlo
xgm g_p g_n s_p s_n t_p t_n vss gm
xquad lg_p lg_n t_p t_n out_p out_n vss quad
xbleed vdd vbld t_p t_n bleed
xload vdd vss out_p out_n ref tlo load
.ends core
