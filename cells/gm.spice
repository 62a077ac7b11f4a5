* transconductor pair with pcsnim cex
.subckt gm g_p g_n s_p s_n t_p t_n vss
* 24 x 3.75 um, 2.8 mA a side at typ (31 uA/um); a drain strip carries two fingers, 0.27 mA at fast_cold
xm1 t_p g_p s_p vss sg13_lv_nmos w=90u l=0.13u ng=24
xm2 t_n g_n s_n vss sg13_lv_nmos w=90u l=0.13u ng=24
* 8 um square, 0.1 pF: tops up cgs (about 0.13 pF) to ct = 0.23 pF
xcex1 g_p s_p cap_cmim w=8u l=8u
xcex2 g_n s_n cap_cmim w=8u l=8u
.ends gm
