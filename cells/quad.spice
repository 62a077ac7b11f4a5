* gilbert switching quad
.subckt quad lo_p lo_n t_p t_n out_p out_n vss
* 0.5 mA a switch at balance, 21 uA/um in 3 um fingers: low vgs leaves headroom for m1
xm3 out_p lo_p t_p vss sg13_lv_nmos w=24u l=0.13u ng=8
xm4 out_n lo_n t_p vss sg13_lv_nmos w=24u l=0.13u ng=8
xm5 out_n lo_p t_n vss sg13_lv_nmos w=24u l=0.13u ng=8
xm6 out_p lo_n t_n vss sg13_lv_nmos w=24u l=0.13u ng=8
.ends quad
