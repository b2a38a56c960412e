VCO buffer outputs into their loads
* supplies and bias, the buffer on its own source
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Ibias ibias 0 10u

* band 4 at 0.8 V, near the middle channel
Vctrl vctrl_src 0 0.8
Rctrl vctrl_src vctrl 1k
Vband2 band2_src 0 {vdd}
Rband2 band2_src band2 1k
Vband1 band1_src 0 0
Rband1 band1_src band1 1k
Vband0 band0_src 0 0
Rband0 band0_src band0 1k

* oscillator and buffer
Xvco vctrl band2 band1 band0 vp vn ibias vdd 0 vco
Xbuf vp vn ck ckb lo_p lo_n vdd_buf 0 vco_buf

* loads as in pll_core, with div2 running and ckb carrying only its wire
Xdiv2 ck 0 half vdd 0 div2
Cck ck 0 8f
Cckb ckb 0 8f
Chalf half 0 10f
Clo_p lo_p 0 50f
Clo_n lo_n 0 50f

* tank started from an imbalance, as in the band coverage bench
.ic v(vp)={0.45*vdd+0.1} v(vn)={0.45*vdd-0.1}
.option noinit

* Skip gmin stepping and start near the varactor gate bias, because the
* varactor model leaves its range otherwise (see vco.sp).
.option gminsteps=0
.nodeset v(xvco.gate_vp)=1.18 v(xvco.gate_vn)=1.18 v(xvco.vgate)=1.18 v(xvco.vref)=1.19

.control
set num_threads=1
save vp vn ck ckb lo_p lo_n half vdd i(vbuf)
tran 5p 52n 0 5p

* Pass conditions follow the vco_buf row of the architecture: "1.2 mA with
* 50 fF on each LO pin", from inverters that drive the divider and the LO
* pins. Every output must reach within 10% of both rails and div2 must
* divide ck by 2. Edges, duty cycle and skew have no budget there, so they
* are printed and not judged.
let idd_max_ma = 1.2
let rail_frac = 0.1

* levels and the window after start-up
let vsupply = v(vdd)[0]
let vlo = 0.2 * vsupply
let vmid = 0.5 * vsupply
let vhi = 0.8 * vsupply
let tstart = 40n
let tstop = 52n
let ok = 1

* output swing
foreach node ck ckb lo_p lo_n half
  let vmin = vsupply
  let vmax = 0
  meas tran vmin min v($node) from=$&tstart to=$&tstop
  meas tran vmax max v($node) from=$&tstart to=$&tstop
  if vmin > rail_frac * vsupply or vmax < (1 - rail_frac) * vsupply
    echo $node does not toggle between the rails
    let ok = 0
  end
  echo {$node}_min_v = $&vmin
  echo {$node}_max_v = $&vmax
end

if ok = 1
  * ck period over ten cycles, and div2 over five of its own
  let ta = -1
  let tb = -1
  let qa = -1
  let qb = -1
  meas tran ta when v(ck)=$&vmid rise=1 td=$&tstart
  meas tran tb when v(ck)=$&vmid rise=11 td=$&tstart
  meas tran qa when v(half)=$&vmid rise=1 td=$&tstart
  meas tran qb when v(half)=$&vmid rise=6 td=$&tstart
  if ta > 0 and tb > ta and qa > 0 and qb > qa
    let period = (tb - ta) / 10
    let f_ck = 1e-6 / period
    let div2_ratio = (qb - qa) / 5 / period
    echo f_ck_mhz = $&f_ck
    echo div2_ratio = $&div2_ratio
    if abs(div2_ratio - 2) > 0.01
      echo div2 does not divide ck by 2
      let ok = 0
    end
  else
    echo no ck or div2 period in the window
    let ok = 0
  end
end

if ok = 1
  * buffer supply current over whole periods
  let ibuf = 0
  meas tran ibuf avg i(vbuf) from=$&ta to=$&tb
  let idd_ma = -ibuf * 1e3
  echo idd_ma = $&idd_ma
  if idd_ma > idd_max_ma
    echo the buffer draws more than $&idd_max_ma mA
    let ok = 0
  end

  * edges and duty cycle of each output
  foreach node ck ckb lo_p lo_n
    let tup = -1
    let tdown = -1
    let tnext = -1
    let trise = -1
    let tfall = -1
    meas tran tup when v($node)=$&vmid rise=1 td=$&ta
    meas tran tdown when v($node)=$&vmid fall=1 td=$&tup
    meas tran tnext when v($node)=$&vmid rise=1 td=$&tdown
    meas tran trise trig v($node) val=$&vlo rise=1 td=$&tdown targ v($node) val=$&vhi rise=1 td=$&tdown
    meas tran tfall trig v($node) val=$&vhi fall=1 td=$&tnext targ v($node) val=$&vlo fall=1 td=$&tnext
    if tup > 0 and tdown > tup and tnext > tdown and trise > 0 and tfall > 0
      let rise_ps = trise * 1e12
      let fall_ps = tfall * 1e12
      let duty_pct = (tdown - tup) / (tnext - tup) * 100
      echo {$node}_rise_ps = $&rise_ps
      echo {$node}_fall_ps = $&fall_ps
      echo {$node}_duty_pct = $&duty_pct
    else
      echo no clean edge on $node
      let ok = 0
    end
  end
end

if ok = 1
  * The true and complement outputs cross mid-rail together, so each
  * complement edge is searched from half a period before the true one.
  * The skew is the mean of the offsets at the two edges, which leaves out
  * the duty-cycle error.
  foreach pair 0 1
    if $pair = 0
      set label = ck
      set true = ck
      set comp = ckb
    else
      set label = lo
      set true = lo_p
      set comp = lo_n
    end
    let tup = -1
    let tdown = -1
    let tcomp_fall = -1
    let tcomp_rise = -1
    meas tran tup when v($true)=$&vmid rise=1 td=$&ta
    meas tran tdown when v($true)=$&vmid fall=1 td=$&tup
    let tfrom = tup - period / 2
    meas tran tcomp_fall when v($comp)=$&vmid fall=1 td=$&tfrom
    let tfrom = tdown - period / 2
    meas tran tcomp_rise when v($comp)=$&vmid rise=1 td=$&tfrom
    if tup > 0 and tdown > tup and tcomp_fall > 0 and tcomp_rise > 0
      let skew_ps = ((tup - tcomp_fall) + (tdown - tcomp_rise)) / 2 * 1e12
      echo {$label}_skew_ps = $&skew_ps
    else
      echo no complementary edge on $comp
      let ok = 0
    end
  end
end

echo vco_buf_ok = $&ok
.endc
.end
