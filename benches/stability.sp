thetamix servo loop gain, loop broken at vbld

* the top level as in thetamix, with the servo output (vbld_amp) parted from the bleed gates (vbld)
xcore vdd 0 g_p g_n s_p s_n lg_p lg_n vbld out_p out_n ref tlo core
xbias vdd 0 iref rf_p rf_n rfi_p rfi_n g_p g_n lo_p lo_n lg_p lg_n out_p out_n vbld_amp vtail ref tlo 0 vdd bias
xifbuf vdd 0 out_p out_n vtail if_p if_n ifbuf
xlg_p rfi_p g_p inductor ind=3.22n
xlg_n rfi_n g_n inductor ind=3.22n
xls_p s_p 0 inductor ind=0.4n
xls_n s_n 0 inductor ind=0.4n
cw_outp out_p 0 10f
cw_outn out_n 0 10f
cw_gp g_p 0 10f
cw_gn g_n 0 10f
cw_lgp lg_p 0 3f
cw_lgn lg_n 0 3f
cw_vbld vbld 0 5f

* loop break: closed at dc, open above a few hertz, driven through cinj
lbreak vbld_amp vbld 1g
cinj inj vbld 1
vinj inj 0 dc 0 ac 1

vdd vdd 0 {vdd}
iiref vdd iref 100u
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rif if_p if_n 1k
cif_p if_p 0 0.3p
cif_n if_n 0 0.3p

.control
set num_threads=1
ac dec 40 1e3 10e9
let loop = -v(vbld_amp)/v(vbld)
let loop_db = db(loop)

* phase change from the lowest frequency; the loop's sign comes from its real part there.
* a loop of the wrong sign (positive feedback) starts from -180 degrees, so its margin reads
* negative where a right loop would read 180 degrees more
let change = 180/pi*(cph(loop) - cph(loop)[0])
let sign = 1
if real(loop[0]) < 0
  let sign = -1
end
let start = 0
if sign < 0
  let start = -180
end

* first unity crossing by hand, interpolated in log frequency: a failed measure would void the run
let points = length(loop_db)
let k = 1
let found = 0
let unity_hz = 0
let unity_change = 0
while k < points
  if found = 0
    if loop_db[k-1] >= 0
      if loop_db[k] < 0
        let part = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
        let unity_hz = exp(ln(real(frequency[k-1])) + part*(ln(real(frequency[k])) - ln(real(frequency[k-1]))))
        let unity_change = change[k-1] + part*(change[k] - change[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end

* no crossing: the loop never holds the drop, or never lets go of it; both fail the row
let margin = -180
if found > 0
  let margin = 180 + start + unity_change
end
let dc_gain_db = loop_db[0]
echo "phase_margin_deg = $&margin"
echo "loop_gain_db = $&dc_gain_db"
echo "loop_sign = $&sign"
echo "unity_found = $&found"
if found > 0
  let unity_mhz = unity_hz/1e6
  echo "unity_mhz = $&unity_mhz"
end
.endc
.end
