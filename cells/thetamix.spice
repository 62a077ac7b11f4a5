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

* estimated loads of the wires between the drawn blocks, about 0.1 fF/um on Metal3
* out: 100 um from the loads to the buffer's couplings and the servo's sense strips
cw_outp out_p vss 10f
cw_outn out_n vss 10f
* g: 100 um from m1's gate islands to the gate feeds and the rf dc blocks beside lg
cw_gp g_p vss 10f
cw_gn g_n vss 10f
* lg: 30 um from the lo couplings at the bias block's edge to the quad's gate lines
cw_lgp lg_p vss 3f
cw_lgn lg_n vss 3f
* vbld: 50 um to the bleed's gate stub; it sits on its own 3.8 pF
cw_vbld vbld vss 5f
* ref, tlo and vtail carry only dc and the servo's slow common mode, so their few femtofarads are left
* out; s and rfi are the inductors' terminals, which the lumped models stand for
.ends thetamix
