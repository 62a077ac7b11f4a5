* thetamix top level
.subckt thetamix vdd vss rf_p rf_n lo_p lo_n if_p if_n iref en
xcore vdd vss g_p g_n s_p s_n lg_p lg_n vbld out_p out_n ref tlo core
xbias vdd vss iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n out_p out_n vbld vtail ref tlo vss en bias
xifbuf vdd vss out_p out_n vtail if_p if_n ifbuf

* lumped gate and source inductors, q of 10
* lg 3.22 nH: series resonance with ct and the dc block; with m1 neutralized the match sits at
* 5.55 GHz at typ, where the noise figure is 0.2 dB lower than with the match retuned to 5.4 GHz
xlg_p rfi_p g_p inductor ind=3.22n
xlg_n rfi_n g_n inductor ind=3.22n
* ls 0.4 nH: gm ls / ct plus the coil losses near 50 ohm a side
xls_p s_p vss inductor ind=0.4n
xls_n s_n vss inductor ind=0.4n

* estimated wire loads: 10 fF for the 100 um runs to the buffer, the sense and the rf gates
cw_outp out_p vss 10f
cw_outn out_n vss 10f
cw_gp g_p vss 10f
cw_gn g_n vss 10f
* 5 fF for vbld, which sits on its 3.8 pF capacitor
cw_vbld vbld vss 5f
.ends thetamix
