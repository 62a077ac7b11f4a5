thetamix if buffer, differential gain at 300 MHz into the if load

xdut vdd 0 out_p out_n vtail if_p if_n ifbuf

vdd vdd 0 {vdd}

* tail master as in the bias block: the kit's 10/0.5 um diode at 100 uA
xmnt vtail vtail 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
itail vdd vtail 100u

* the core's outputs: one load strip each, from a source at the output common mode (vdd less the 0.35 V drop)
xrl_p src_p out_p 0 rppd w=2u l=2.43u
xrl_n src_n out_n 0 rppd w=2u l=2.43u
vsrc_p src_p 0 dc {vdd - 0.35} ac 0.5
vsrc_n src_n 0 dc {vdd - 0.35} ac 0.5 180

* if load
rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p

.control
set num_threads=1
op
ac lin 1 300e6 300e6
let gain = mag((v(if_p) - v(if_n)) / (v(out_p) - v(out_n)))
echo "gain_vv = $&gain"
.endc
.end
