VCO tuning curve of one band
* supplies and bias
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Ibias ibias 0 10u

* band under test, 0 is the top band
.param band=3 vc=0.8
.param b2='floor(band/4)' b1='floor((band-4*b2)/2)' b0='band-4*b2-2*b1'
Vctrl vctrl_src 0 {vc}
Rctrl vctrl_src vctrl 1k
Vband2 band2_src 0 {b2*vdd}
Rband2 band2_src band2 1k
Vband1 band1_src 0 {b1*vdd}
Rband1 band1_src band1 1k
Vband0 band0_src 0 {b0*vdd}
Rband0 band0_src band0 1k

* oscillator, buffer and its loads
Xvco vctrl band2 band1 band0 vp vn ibias vdd 0 vco
Xbuf vp vn ck ckb lo_p lo_n vdd_buf 0 vco_buf
Cdiv ck 0 10f
Cdummy ckb 0 10f
Clo_p lo_p 0 50f
Clo_n lo_n 0 50f

.ic v(vp)=0.9 v(vn)=0.7
.option noinit

.control
set num_threads=1
save vp vn
let fsweep = vector(7)
let ok = 1
let k = 0

* sweep the control voltage over its range
foreach vc 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vc = $vc
  reset
  tran 5p 22n 0 5p
  let ta = -1
  let tb = -1
  meas tran ta when v(vp)=v(vn) rise=1 td=10n
  meas tran tb when v(vp)=v(vn) rise=16 td=10n
  if ta > 0 and tb > ta
    let f = 15 / (tb - ta) / 1e6
  else
    let f = 0
    let ok = 0
  end
  let fsweep[k] = f
  echo vctrl $vc V: $&f MHz
  destroy all
  let k = k + 1
end

* report the gain at mid range
if ok = 1
  let kvco = (fsweep[4] - fsweep[2]) / 0.2
  echo kvco_mhz_per_v = $&kvco
else
  echo the band did not oscillate at every point
end
.endc
.end
