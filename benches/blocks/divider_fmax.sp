* Divider maximum clock frequency

.include ../../spice/counter.spice

.param fck=2.2g nsel=13 tstop=60n
.param b0='vdd*(nsel-2*floor(nsel/2))' b1='vdd*(floor(nsel/2)-2*floor(nsel/4))'
.param b2='vdd*(floor(nsel/4)-2*floor(nsel/8))' b3='vdd*floor(nsel/8)'

vdd vdd 0 {vdd}

* release the reset after 2 ns
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xlb1 rst_src rst vdd 0 logic_buf

* drive div2 alone at fck
vck cksrc 0 pulse(0 {vdd} 0 30p 30p {0.5/fck-30p} {1/fck})
xlb2 cksrc ck vdd 0 logic_buf
xd2 ck rst q2 vdd 0 div2
cload_q2 q2 0 10f

* drive the counter alone at fck/2, so that a slow div2 cannot hide its margin
vin insrc 0 pulse(0 {vdd} 0 30p 30p {1/fck-30p} {2/fck})
xlb3 insrc in vdd 0 logic_buf
xcnt in s3 s2 s1 s0 rst fb vdd 0 counter
vs3 s3 0 {b3}
vs2 s2 0 {b2}
vs1 s1 0 {b1}
vs0 s0 0 {b0}
cload_fb fb 0 10f

.tran 5p {tstop}
.save v(vdd) v(ck) v(q2) v(in) v(fb)

.control
* step the clock up from 2.2 GHz until both blocks fail, at most eight steps
let div2_fmax = 0
let counter_fmax = 0
let div2_ok = 1
let counter_ok = 1
let steps = 8
let k = 0
while k < steps
  let f = 2.2e9*(1 + 0.2*k)
  let tend = 5e-9 + 3.2*29*2/f
  alterparam fck = $&f
  alterparam tstop = $&tend
  reset
  run
  let vh = v(vdd)[0]/2

  * check that div2 divides by 2, where a missing edge leaves zero
  let tq1 = 0
  let tq2 = 0
  meas tran tck1 when v(ck)=$&vh rise=20
  meas tran tck2 when v(ck)=$&vh rise=60
  meas tran tq1 when v(q2)=$&vh rise=10
  meas tran tq2 when v(q2)=$&vh rise=30
  let tper = (tck2 - tck1)/40
  let div2_ratio = (tq2 - tq1)/(20*tper)
  if div2_ok = 1
    if abs(div2_ratio - 2) < 0.01
      let div2_fmax = f
    else
      let div2_ok = 0
    end
  end

  * check two full counter periods of 29 input clocks
  let tfb1 = 0
  let tfb2 = 0
  let tfb3 = 0
  meas tran tin1 when v(in)=$&vh rise=5
  meas tran tin2 when v(in)=$&vh rise=25
  meas tran tfb1 when v(fb)=$&vh rise=1
  meas tran tfb2 when v(fb)=$&vh rise=2
  meas tran tfb3 when v(fb)=$&vh rise=3
  let tin = (tin2 - tin1)/20
  let ratio1 = (tfb2 - tfb1)/tin
  let ratio2 = (tfb3 - tfb2)/tin
  if counter_ok = 1
    if abs(ratio1 - 29) < 0.1 & abs(ratio2 - 29) < 0.1
      let counter_fmax = f/2
    else
      let counter_ok = 0
    end
  end

  let fghz = f*1e-9
  echo "step $&k: clock $&fghz GHz, div2 ratio $&div2_ratio, counter ratios $&ratio1 $&ratio2"
  if div2_ok = 0 & counter_ok = 0
    break
  end
  let k = k + 1
end

let div2_fmax_ghz = div2_fmax*1e-9
let counter_fmax_ghz = counter_fmax*1e-9
echo "div2_fmax_ghz = $&div2_fmax_ghz"
echo "counter_fmax_ghz = $&counter_fmax_ghz"
.endc
.end
