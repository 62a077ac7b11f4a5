* core, extracted by Magic
.subckt core vdd vss g_p g_n s_p s_n t_p t_n out_p out_n
X0 t_p g_p s_p vss sg13_lv_nmos w=3.75u l=0.13u
X1 t_n g_n s_n vss sg13_lv_nmos w=3.75u l=0.13u
Rfloat0 net_0_15_24_08 0 1e15
Cw0 t_p s_p 1.0e-14
Cw1 s_n t_n 9.5f
Cw2 t_p vdd 1.2e-14
Cw3 t_n vdd 6.5e-15
Cw4 out_p t_p 3.0e-15
Cw5 t_p out_n
+ 2.5e-15
Cw6 t_n out_p 2.0e-15
Cw7 t_n out_n 3.5e-15
Cw8 t_p t_n 1.2e-15
Cw9 vss t_p c=2.3f
Cw10 t_n vss 2.0e-15
Cw11 t_p net_0_15_24_08 0
Cw12 g_p s_p 3.2e-15
.ends core
.subckt other t_p t_n
Cx0 t_p t_n 5e-12
.ends other
