* Counter at every nsel

.include ../../spice/counter.spice

.param nsel=0 fin=1.1g tin='1/fin' tstop=100n
.param b0='vdd*(nsel-2*floor(nsel/2))' b1='vdd*(floor(nsel/2)-2*floor(nsel/4))'
.param b2='vdd*(floor(nsel/4)-2*floor(nsel/8))' b3='vdd*floor(nsel/8)'

vdd vdd 0 {vdd}

* release the reset at 2 ns and start the input 1 ns later
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xlb1 rst_src rst vdd 0 logic_buf
vin insrc 0 pulse(0 {vdd} 3n 30p 30p {tin/2-30p} {tin})
xlb2 insrc in vdd 0 logic_buf
xcnt in s3 s2 s1 s0 rst fb vdd 0 counter
vs3 s3 0 {b3}
vs2 s2 0 {b2}
vs1 s1 0 {b1}
vs0 s0 0 {b0}
cload_fb fb 0 20f

.tran 5p {tstop}
.save v(vdd) v(in) v(fb)

.control
* check the first count and two full periods at every nsel
let failures = 0
let ns = 0
while ns < 16
  let m = 16 + ns
  let tend = 6e-9 + 3.2*m/1.1e9
  alterparam nsel = $&ns
  alterparam tstop = $&tend
  reset
  run
  let vh = v(vdd)[0]/2
  let tin0 = 0
  let tin1 = 0
  let tfb1 = 0
  let tfb2 = 0
  let tfb3 = 0
  meas tran tin0 when v(in)=$&vh rise=1
  meas tran tin1 when v(in)=$&vh rise=11
  meas tran tfb1 when v(fb)=$&vh rise=1
  meas tran tfb2 when v(fb)=$&vh rise=2
  meas tran tfb3 when v(fb)=$&vh rise=3
  let tper = (tin1 - tin0)/10
  let first = (tfb1 - tin0)/tper
  let period1 = (tfb2 - tfb1)/tper
  let period2 = (tfb3 - tfb2)/tper
  let ok = 1
  * accept fb up to 0.8 clock after the edge that ends the first count
  if first < m - 1 | first > m - 0.2
    let ok = 0
  end
  if abs(period1 - m) > 0.1 | abs(period2 - m) > 0.1
    let ok = 0
  end
  if ok = 0
    let failures = failures + 1
  end
  echo "nsel $&ns: first edge after $&first clocks, periods $&period1 $&period2, ok $&ok"
  let ns = ns + 1
end
echo "nsel_failures = $&failures"
.endc
.end
