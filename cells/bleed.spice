* pmos current-bleeding pair
.subckt bleed vdd vbld t_p t_n
* about 1.7 mA a side at typ (0.6 of m1's current, lo running), vbld stays above 0.15 V at slow_hot;
* long channel keeps gds and noise low
xm7 t_p vbld vdd vdd sg13_lv_pmos w=64u l=0.2u ng=16
xm8 t_n vbld vdd vdd sg13_lv_pmos w=64u l=0.2u ng=16
.ends bleed
