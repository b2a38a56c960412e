VCO band coverage
* supplies and bias
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Ibias ibias 0 10u

* control voltage and band pins
.param vc=0.8 b2=0 b1=0 b0=0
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

* start from a small imbalance, start-up has its own bench
.ic v(vp)={0.45*vdd+0.1} v(vn)={0.45*vdd-0.1}
.option noinit

* Start the operating point near the varactor gate bias, where the varactor
* model stays in range. Gmin stepping passes the varactor model through
* thousands of volts at ss_cold (a cosh overflow), so a failed first Newton
* solve goes to source stepping instead, which ramps every source from 0 V.
.option gminsteps=0
.nodeset v(xvco.gate_vp)=1.18 v(xvco.gate_vn)=1.18 v(xvco.vgate)=1.18 v(xvco.vref)=1.19

.control
set num_threads=1
save vp vn
let flow = vector(8)
let fhigh = vector(8)
let ok = 1

* sweep every band at both ends of the control range
foreach band 0 1 2 3 4 5 6 7
  let b2 = floor($band / 4)
  let b1 = floor(($band - 4 * b2) / 2)
  let b0 = $band - 4 * b2 - 2 * b1
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  foreach vc 0.5 1.1
    alterparam vc = $vc
    reset
    * The frequency moves by about 2% while the swing grows, so it is read
    * after start-up.
    tran 5p 62n 0 5p
    let ta = -1
    let tb = -1
    meas tran ta when v(vp)=v(vn) rise=1 td=40n
    meas tran tb when v(vp)=v(vn) rise=31 td=40n
    if ta > 0 and tb > ta
      let f = 30 / (tb - ta) / 1e6
    else
      let f = 0
      let ok = 0
    end
    if $vc = 0.5
      let flow[$band] = f
    else
      let fhigh[$band] = f
    end
    destroy all
  end
  let fl = flow[$band]
  let fh = fhigh[$band]
  echo band $band: $&fl MHz at 0.5 V, $&fh MHz at 1.1 V
end

* coverage and overlap of adjacent bands
let f_low = vecmin(flow)
let f_high = vecmax(fhigh)
let overlap = 100
let k = 0
repeat 7
  let width = min(fhigh[k] - flow[k], fhigh[k+1] - flow[k+1])
  let common = fhigh[k+1] - flow[k]
  let pct = 100 * common / width
  if pct < overlap
    let overlap = pct
  end
  let k = k + 1
end

if ok = 1
  echo f_low_mhz = $&f_low
  echo f_high_mhz = $&f_high
  echo overlap_pct = $&overlap
else
  echo a band did not oscillate
end
.endc
.end
