* transconductor pair with pcsnim cex
.subckt gm g_p g_n s_p s_n t_p t_n vss
* 24 x 3.75 um, 2.8 mA a side at typ (31 uA/um); a drain strip carries two fingers, 0.27 mA at fast_cold
xm1 t_p g_p s_p vss sg13_lv_nmos w=90u l=0.13u ng=24
xm2 t_n g_n s_n vss sg13_lv_nmos w=90u l=0.13u ng=24
* 8 um square, 0.1 pF: tops up cgs (about 0.13 pF) to ct = 0.23 pF
xcex1 g_p s_p cap_cmim w=8u l=8u
xcex2 g_n s_n cap_cmim w=8u l=8u
* neutralization: a plate the size of m1's gate-drain capacitance from each drain to the other
* gate, so the t node's swing no longer reaches the resonant gate network through cgd and comes
* back amplified as capacitance and conductance at t; 4.3 um square, about 28 fF
xcn1 t_p g_n cap_cmim w=4.3u l=4.3u
xcn2 t_n g_p cap_cmim w=4.3u l=4.3u
.ends gm
