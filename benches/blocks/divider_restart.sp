* Divider restart after reset

.include ../../spice/counter.spice

.param nsel=12 phase=0
.param ndiv='2*(16+nsel)' tref=31.25n tck='tref/ndiv' tk=8n tr=0.5n
.param b0='vdd*(nsel-2*floor(nsel/2))' b1='vdd*(floor(nsel/2)-2*floor(nsel/4))'
.param b2='vdd*(floor(nsel/4)-2*floor(nsel/8))' b3='vdd*floor(nsel/8)'

* separate supplies for the block currents
vdd vdd 0 {vdd}
vref_sup vdd_ref 0 {vdd}
vdiv2_sup vdd_div2 0 {vdd}
vcnt_sup vdd_cnt 0 {vdd}

* Reference from a 50 ohm source with 0.5 ns edges. A short first pulse loads
* the reset, and edge k (release) comes at tk.
vref refsrc 0 pwl(0 0 0.3n 0 {0.3n+tr} {vdd} 2n {vdd} {2n+tr} 0
+ {tk-tr/2} 0 {tk+tr/2} {vdd} {tk+tref/2-tr/2} {vdd} {tk+tref/2+tr/2} 0
+ {tk+tref-tr/2} 0 {tk+tref+tr/2} {vdd} {tk+1.5*tref-tr/2} {vdd} {tk+1.5*tref+tr/2} 0
+ {tk+2*tref-tr/2} 0 {tk+2*tref+tr/2} {vdd} {tk+2.5*tref-tr/2} {vdd} {tk+2.5*tref+tr/2} 0)
rref refsrc ref 50
xref ref refi vdd_ref 0 refbuf
cload_refi refi 0 25f

* div_rst from the logic, falling after the falling reference edge
vdivrst divrst_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xlb1 divrst_src div_rst vdd 0 logic_buf
xrt div_rst refi rst vdd 0 rst_retime

* VCO clock through transistor edges, phase as a fraction of its period
vck cksrc 0 pulse(0 {vdd} {phase*tck} 60p 60p {tck/2-60p} {tck})
xlb2 cksrc ck vdd 0 logic_buf
xd2 ck rst q2 vdd_div2 0 div2
xcnt q2 s3 s2 s1 s0 rst fb vdd_cnt 0 counter
vs3 s3 0 {b3}
vs2 s2 0 {b2}
vs1 s1 0 {b1}
vs0 s0 0 {b0}
cload_fb fb 0 10f

.tran 10p 72n
.save v(vdd) v(refi) v(rst) v(fb) v(ck) i(vref_sup) i(vdiv2_sup) i(vcnt_sup)

.control
let worst = 0
let spread = 0
let ratio_err = 0
let ok = 1
let emin = 1e9
let emax = -1e9

* sweep the VCO phase at N = 56, then N = 54 and 58
let phases = vector(5)*0
let phases[1] = 0.33
let phases[2] = 0.67
let k = 0
foreach ns 12 12 12 11 13
  let ph = phases[k]
  alterparam nsel = $ns
  alterparam phase = $&ph
  reset
  run

  * measure the edges at half supply
  let vh = v(vdd)[0]/2
  meas tran trelease when v(refi)=$&vh rise=2
  meas tran tnext when v(refi)=$&vh rise=3
  meas tran trst when v(rst)=$&vh fall=1
  meas tran tfb1 when v(fb)=$&vh rise=1 td=$&trelease
  meas tran tfb2 when v(fb)=$&vh rise=2 td=$&trelease
  meas tran tearly when v(fb)=$&vh rise=1 td=2n
  meas tran tck1 when v(ck)=$&vh rise=20
  meas tran tck2 when v(ck)=$&vh rise=100
  let nexp = 2*(16+$ns)
  if tearly < trelease
    echo "error: fb rose while the divider was held in reset"
    let ok = 0
  end
  let err = (tfb1 - tnext)*1e9
  let ratio = (tfb2 - tfb1)/((tck2 - tck1)/80)
  echo "case N = $&nexp, phase = $&ph: error $&err ns, ratio $&ratio"
  if abs(err) > abs(worst)
    let worst = err
  end
  if abs(ratio - nexp) > ratio_err
    let ratio_err = abs(ratio - nexp)
  end

  * phase spread and block currents at N = 56
  if $ns = 12
    if err < emin
      let emin = err
    end
    if err > emax
      let emax = err
    end
  end
  if k = 0
    let clk_to_q = (trst - trelease)*1e12
    let tfrom = tfb1 + 1n
    let tto = tfb2
    meas tran iref avg i(vref_sup) from=$&tfrom to=$&tto
    meas tran idiv2 avg i(vdiv2_sup) from=$&tfrom to=$&tto
    meas tran icnt avg i(vcnt_sup) from=$&tfrom to=$&tto
    let iref = -iref*1e6
    let idiv2 = -idiv2*1e6
    let icnt = -icnt*1e6
    set clk_to_q = "$&clk_to_q"
    set idd_refbuf = "$&iref"
    set idd_div2 = "$&idiv2"
    set idd_counter = "$&icnt"
  end
  let k = k + 1
end

let spread = emax - emin
echo "first_error_ns = $&worst"
echo "phase_spread_ns = $&spread"
echo "ratio_error = $&ratio_err"
echo "retime_clk_to_q_ps = $clk_to_q"
echo "idd_div2_ua = $idd_div2"
echo "idd_counter_ua = $idd_counter"
echo "idd_refbuf_ua = $idd_refbuf"
echo "restart_ok = $&ok"
.endc
.end
