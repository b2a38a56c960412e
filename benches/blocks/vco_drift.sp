VCO frequency drift after power-up
* supply and bias, as in the band search runs
Vdd vdd 0 {vdd}
Iib vdd ibias 10u

* band under test, 0 is the top band
.param band=4 vc=0.8
.param b2='floor(band/4)' b1='floor((band-4*b2)/2)' b0='band-4*b2-2*b1'
Vctrl vctrl 0 {vc}
Vband2 band2_src 0 {b2*vdd}
Rband2 band2_src band2 1k
Vband1 band1_src 0 {b1*vdd}
Rband1 band1_src band1 1k
Vband0 band0_src 0 {b0*vdd}
Rband0 band0_src band0 1k

* oscillator with its bias, buffer and divider load
Xbias ibias ib_vco ib_cp ib_buf vdd 0 bias
Rcp vdd ib_cp 100k
Rbuf vdd ib_buf 100k
Xvco vctrl band2 band1 band0 vp vn ib_vco vdd 0 vco
Xbuf vp vn ck ckb lo_p lo_n vdd 0 vco_buf
Xdiv2 ck vdd half vdd 0 div2
Cckb ckb 0 8f
Clo_p lo_p 0 50f
Clo_n lo_n 0 50f

* tank started from a small imbalance
.ic v(vp)={vdd / 2 + 0.05} v(vn)={vdd / 2 - 0.05}
.option method=gear

.control
set num_threads=1
save vp vn i(vctrl)
tran 5p 1021n 0 10p
let vd = v(vp) - v(vn)
let fwin = vector(3)
let ok = 1
let k = 0

* count 32 periods from the start of each 20 ns window
foreach start 60n 200n 1000n
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=$start
  meas tran tb when vd=0 rise=33 td=$start
  let stop = $start + 20n
  if ta > 0 and tb > ta and tb < stop
    let f = 32 / (tb - ta) / 1e6
  else
    let f = 0
    let ok = 0
  end
  let fwin[k] = f
  echo window from $start: $&f MHz
  let k = k + 1
end

* leakage into the control node once settled
let ictl = 0
meas tran ictl avg i(vctrl) from=ta to=tb

if ok = 1
  let f_60ns = fwin[0]
  let f_200ns = fwin[1]
  let f_1us = fwin[2]
  let drift = (vecmax(fwin) - vecmin(fwin)) / f_1us * 1e6
  let ictl_na = -ictl * 1e9
  echo f_60ns_mhz = $&f_60ns
  echo f_200ns_mhz = $&f_200ns
  echo f_1us_mhz = $&f_1us
  echo drift_ppm = $&drift
  echo ictl_na = $&ictl_na
else
  echo the oscillator did not run in every window
end
.endc
.end
