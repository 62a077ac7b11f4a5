gm/id sweep of the transconductor and bleed devices
.lib cornerMOSlv.lib mos_@CORNER@
.temp @TEMP@

* 10 um of m1 in its own 5 um fingers at the transconductor's vds
xn dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
vdn dn 0 0.3
vgn gn 0 0.5

* 8 um of the bleed device at its vsd
xp dp gp vs vs sg13_lv_pmos w=8u l=0.2u ng=2
vs vs 0 1.2
vdp dp 0 0.3
vgp gp 0 0.5

.control
set num_threads=1
dc vgn 0.2 1.0 5m
let id = -i(vdn)
let gm = deriv(id)
let gm_id = gm/id
let density = id/10
wrdata gmid_nmos.txt gm_id density
dc vgp 1.0 0.1 -5m
let idp = i(vdp)
let gmp = deriv(idp)
let gmp_id = abs(gmp/idp)
let densityp = idp/8
let vsg = 1.2 - v(gp)
wrdata gmid_pmos.txt gmp_id densityp vsg
.endc
.end
