* Divider held in reset without a clock

.include ../../spice/counter.spice

.param nsel=12 thold=2u tck='1/1.792g'
.param b0='vdd*(nsel-2*floor(nsel/2))' b1='vdd*(floor(nsel/2)-2*floor(nsel/4))'
.param b2='vdd*(floor(nsel/4)-2*floor(nsel/8))' b3='vdd*floor(nsel/8)'

vdd vdd 0 {vdd}

* hold the reset until thold
vrst rst_src 0 pwl(0 {vdd} {thold} {vdd} {thold+0.1n} 0)
xlb1 rst_src rst vdd 0 logic_buf

* Start the VCO clock 20 ns before the release, so that the counter goes
* without a clock edge for almost the whole hold.
vck cksrc 0 pulse(0 {vdd} {thold-20n} 60p 60p {tck/2-60p} {tck})
xlb2 cksrc ck vdd 0 logic_buf
xd2 ck rst q2 vdd 0 div2
xcnt q2 s3 s2 s1 s0 rst fb vdd 0 counter
vs3 s3 0 {b3}
vs2 s2 0 {b2}
vs1 s1 0 {b1}
vs0 s0 0 {b0}
cload_fb fb 0 10f

* A 1 ns step lets the quiet hold pass in large steps. The edges still get
* their own steps from the truncation-error control.
.tran 1n {thold+80n}
.save v(vdd) v(rst) v(ck) v(q2) v(fb) v(xcnt.f1) v(xcnt.f2) v(xcnt.f3) v(xcnt.f4)

.control
run
let vdd0 = v(vdd)[0]
let vh = vdd0/2
let ok = 1

* check every output at its reset level up to the release
meas tran trst when v(rst)=$&vh fall=1
let tend = trst - 1n
meas tran fb_max max v(fb) from=1n to=$&tend
meas tran f1_max max v(xcnt.f1) from=1n to=$&tend
meas tran f4_max max v(xcnt.f4) from=1n to=$&tend
let hold_level_v = max(fb_max, max(f1_max, f4_max))
if hold_level_v > 0.1*vdd0
  echo "error: an output left its reset level while held"
  let ok = 0
end

* compare the first count with a full period, in first-cell clocks
meas tran tck1 when v(ck)=$&vh rise=1 td=$&trst
meas tran tck2 when v(ck)=$&vh rise=41 td=$&trst
meas tran tq1 when v(q2)=$&vh rise=1 td=$&trst
meas tran tfb1 when v(fb)=$&vh rise=1 td=$&trst
meas tran tfb2 when v(fb)=$&vh rise=2 td=$&trst
let tin = (tck2 - tck1)/20
let first_count = (tfb1 - tq1)/tin
let period_count = (tfb2 - tfb1)/tin
if abs(first_count - period_count + 1) > 0.5
  echo "error: the first count is not one short of the period"
  let ok = 0
end
echo "hold_level_v = $&hold_level_v"
echo "first_count = $&first_count"
echo "period_count = $&period_count"
echo "hold_ok = $&ok"
.endc
.end
