device checks: junction capacitance, rppd noise and temperature coefficient
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

* m1 as drawn in the transconductor, no as or ad given
xm1 d g 0 0 sg13_lv_nmos w=90u l=0.13u ng=24
vd d 0 0.4
vg g 0 0.66

* one load strip, fed by a current
xr a 0 0 rppd w=2u l=2.43u
ir 0 a dc 1m ac 1

.control
set num_threads=1
op
let cj_source_ff = 1e15*@n.xm1.nsg13_lv_nmos[cjosbot]
let cj_drain_ff = 1e15*@n.xm1.nsg13_lv_nmos[cjosbotd]
let r_load = v(a)/1m
echo "m1_cj_source_ff = $&cj_source_ff"
echo "m1_cj_drain_ff = $&cj_drain_ff"
echo "rppd_ohm = $&r_load"

noise v(a) ir lin 1 3e8 3e8 1
setplot noise1
let thermal = sqrt(4*1.380649e-23*300.15*op1.r_load)
let ratio = onoise_spectrum/thermal
echo "rppd_noise_over_4ktr = $&ratio"

dc temp -20 85 105
let r_cold = v(a)[0]/1m
let r_hot = v(a)[1]/1m
let tc_ppm = 1e6*(r_hot - r_cold)/(op1.r_load*105)
echo "rppd_cold_ohm = $&r_cold"
echo "rppd_hot_ohm = $&r_hot"
echo "rppd_tc_ppm_per_k = $&tc_ppm"
.endc
.end
