Pump currents through the sense switches against control voltage and trim code

.param code=16
.param vmid=0.8

* supplies and bias
Vdd vdd 0 {vdd}
Ibias ibias 0 10u

* steering controls, up first
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* hold vctrl, vsense, vref and dummy at one level, each through its own meter
Vlevel level 0 {vmid}
Vmctrl level vctrl 0
Vmsense level vsense 0
Vmref level vref 0
Vmdummy level dummy 0

* sense switches in normal operation, reset open
Vcal cal 0 0
Vrst rst 0 0

* trim bits
Vt4 t4 0 {vdd*floor(code/16)}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Vth th 0 0

Xcp up upb dn dnb cpout dummy dacin nbias ibias vdd 0 cp
Xdac t4 t3 t2 t1 t0 th dacin nbias vdd 0 trim_dac
Xsense cpout vctrl vsense vref dummy cal rst vdd 0 sense

.control
set noaskquit
op
let vsup = v(vdd)
set vhi = "$&vsup"

* sweep both sources in normal operation, then in calibration
foreach calmode 0 1
  set mode = normal
  if $calmode = 1
    set mode = cal
    alter Vcal dc=$vhi
  end

  echo "sweeping up current, $mode"
  alter Vup dc=$vhi
  alter Vupb dc=0
  alter Vdn dc=0
  alter Vdnb dc=$vhi
  dc Vlevel 0.37 1.23 0.01
  let iup = -i(Vmctrl) - i(Vmsense)
  set upplot = $curplot

  echo "sweeping down current, $mode"
  alter Vup dc=0
  alter Vupb dc=$vhi
  alter Vdn dc=$vhi
  alter Vdnb dc=0
  dc Vlevel 0.37 1.23 0.01
  let idn = i(Vmctrl) + i(Vmsense)
  let iup = {$upplot}.iup

  * read the currents at the ends, the middle and the five check voltages
  meas dc iup_lo find iup at=0.37
  meas dc iup_mid find iup at=0.8
  meas dc iup_hi find iup at=1.23
  meas dc idn_lo find idn at=0.37
  meas dc idn_mid find idn at=0.8
  meas dc idn_hi find idn at=1.23
  foreach mv 500 600 800 1000 1100
    let vat = $mv/1000
    unlet iup_at idn_at
    meas dc iup_at find iup at=$&vat
    meas dc idn_at find idn at=$&vat
    let x = 1e6*iup_at
    echo "{$mode}_up_{$mv}mv_ua = $&x"
    let x = 1e6*idn_at
    echo "{$mode}_dn_{$mv}mv_ua = $&x"
  end

  * find the spread of each current over the compliance range
  let up_var = 100*(maximum(iup) - minimum(iup))/iup_mid
  let dn_var = 100*(maximum(idn) - minimum(idn))/idn_mid

  * find the worst change of up minus down between a lock voltage in 0.6 to 1.0 V and 0.5 or 1.1 V
  let icp = (iup_mid + idn_mid)/2
  let net_pct = 100*(iup - idn)/icp
  meas dc net_lock_max max net_pct from=0.6 to=1.0
  meas dc net_lock_min min net_pct from=0.6 to=1.0
  meas dc net_low find net_pct at=0.5
  meas dc net_high find net_pct at=1.1
  let net_change = abs(net_lock_max - net_low)
  let x = abs(net_lock_min - net_low)
  if x > net_change
    let net_change = x
  end
  let x = abs(net_lock_max - net_high)
  if x > net_change
    let net_change = x
  end
  let x = abs(net_lock_min - net_high)
  if x > net_change
    let net_change = x
  end

  if $calmode = 0
    let iup_ua = 1e6*iup_mid
    let idn_ua = 1e6*idn_mid
    let iup_lo_ua = 1e6*iup_lo
    let iup_hi_ua = 1e6*iup_hi
    let idn_lo_ua = 1e6*idn_lo
    let idn_hi_ua = 1e6*idn_hi
    echo "iup_ua = $&iup_ua"
    echo "idn_ua = $&idn_ua"
    echo "iup_lo_ua = $&iup_lo_ua"
    echo "iup_hi_ua = $&iup_hi_ua"
    echo "idn_lo_ua = $&idn_lo_ua"
    echo "idn_hi_ua = $&idn_hi_ua"
    echo "up_variation_pct = $&up_var"
    echo "down_variation_pct = $&dn_var"
    echo "net_change_pct = $&net_change"
    set normalplot = $curplot
  else
    echo "cal_up_variation_pct = $&up_var"
    echo "cal_down_variation_pct = $&dn_var"
    echo "cal_net_change_pct = $&net_change"

    * compare the net current with normal operation at the same voltage
    let mode_gap = abs(net_pct - {$normalplot}.net_pct)
    meas dc gap_max max mode_gap from=0.5 to=1.1
    echo "mode_gap_pct = $&gap_max"
  end
end

* step the trim at mid output, back in normal operation
echo "stepping the trim"
alter Vcal dc=0
alter Vlevel dc=0.8
alter Vt4 dc=0
alter Vt3 dc=0
alter Vt2 dc=0
alter Vt1 dc=0
alter Vt0 dc=0
op
let x = i(Vmctrl)
set idn_zero = "$&x"
alter Vt4 dc=$vhi
alter Vt3 dc=$vhi
alter Vt2 dc=$vhi
alter Vt1 dc=$vhi
alter Vt0 dc=$vhi
op
let x = i(Vmctrl)
set idn_full = "$&x"
alter Vth dc=$vhi
op
let x = i(Vmctrl)
set idn_half = "$&x"

* supply with both sources steered to dummy
alter Vdn dc=0
alter Vdnb dc=$vhi
alter Vt3 dc=0
alter Vt2 dc=0
alter Vt1 dc=0
alter Vt0 dc=0
alter Vth dc=0
op
let idd_ua = -1e6*i(Vdd)

* print the trim figures
let iup_mid = {$normalplot}.iup_mid
let idn_mid = {$normalplot}.idn_mid
let mismatch_pct = 200*(iup_mid - idn_mid)/(iup_mid + idn_mid)
echo "mismatch_pct = $&mismatch_pct"
let lsb_pct = 100*($idn_full - $idn_zero)/31/iup_mid
echo "lsb_pct = $&lsb_pct"
let half_pct = 100*($idn_half - $idn_full)/iup_mid
echo "half_pct = $&half_pct"
let trim_low_pct = 100*($idn_zero/iup_mid - 1)
echo "trim_low_pct = $&trim_low_pct"
let trim_high_pct = 100*($idn_full/iup_mid - 1)
echo "trim_high_pct = $&trim_high_pct"
echo "idd_ua = $&idd_ua"
.endc
.end
