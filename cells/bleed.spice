* pmos current-bleeding pair
.subckt bleed vdd vbld t_p t_n
* about 1.7 mA a side at typ (0.6 of m1's current, lo running); vbld sits at 0.32 V at slow_hot
* with the lo at rest, above the servo sink's 0.25 V
* short channel at 5/8 of the width: the drain's junction and its strips' coupling to vdd fall by
* about 13 fF and 1.6 fF a side for 0.3 mS more gds; 16 fingers keep each drain strip within its
* Metal1 limit
xm7 t_p vbld vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
xm8 t_n vbld vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
.ends bleed
