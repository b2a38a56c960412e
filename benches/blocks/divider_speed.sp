* Divider speed at 2.2 GHz

.include ../../spice/counter.spice

.param fck=2.2g tck='1/fck' nsel=13
.param b0='vdd*(nsel-2*floor(nsel/2))' b1='vdd*(floor(nsel/2)-2*floor(nsel/4))'
.param b2='vdd*(floor(nsel/4)-2*floor(nsel/8))' b3='vdd*floor(nsel/8)'

vdd vdd 0 {vdd}

* clock with transistor edges into div2
vck cksrc 0 pulse(0 {vdd} 0 40p 40p {tck/2-40p} {tck})
xlb1 cksrc ck vdd 0 logic_buf

* reset released after 2 ns
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xlb2 rst_src rst vdd 0 logic_buf

xd2 ck rst q2 vdd 0 div2
xcnt q2 s3 s2 s1 s0 rst fb vdd 0 counter
vs3 s3 0 {b3}
vs2 s2 0 {b2}
vs1 s1 0 {b1}
vs0 s0 0 {b0}
cload_fb fb 0 10f

.tran 5p 56n
.save v(vdd) v(ck) v(q2) v(fb)

.control
let ok = 1
foreach ns 13 11
  alterparam nsel = $ns
  reset
  run
  let vh = v(vdd)[0]/2
  meas tran tck1 when v(ck)=$&vh rise=10
  meas tran tck2 when v(ck)=$&vh rise=110
  meas tran tq1 when v(q2)=$&vh rise=10
  meas tran tq2 when v(q2)=$&vh rise=50
  meas tran tfb1 when v(fb)=$&vh rise=1
  meas tran tfb2 when v(fb)=$&vh rise=2
  let tper = (tck2 - tck1)/100
  let div2_ratio = (tq2 - tq1)/(40*tper)
  let counter_ratio = (tfb2 - tfb1)/tper
  let nexp = 2*(16+$ns)
  echo "case N = $&nexp: div2 ratio $&div2_ratio, counter ratio $&counter_ratio"
  if abs(div2_ratio - 2) > 0.01
    let ok = 0
  end
  if abs(counter_ratio - nexp) > 0.1
    let ok = 0
  end
end
let fck_ghz = 1/tper*1e-9
echo "clock_ghz = $&fck_ghz"
echo "div2_ratio = $&div2_ratio"
echo "counter_ratio = $&counter_ratio"
echo "speed_ok = $&ok"
.endc
.end
