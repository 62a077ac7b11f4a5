* core, extracted by Magic
.subckt core vdd vss g_p g_n s_p s_n t_p t_n out_p out_n
X0 t_p g_p s_p vss sg13_lv_nmos w=3.75u l=0.13u
X1 t_n g_n s_n vss sg13_lv_nmos w=3.75u l=0.13u
Cw0 t_p s_p 1.0e-14
Cw2 t_p vdd 6.0e-15
Cw12 g_p s_p 3.2e-15
.ends core
