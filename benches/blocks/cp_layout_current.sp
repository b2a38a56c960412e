Pump currents at out against output voltage, trim at mid-code

* supplies and bias
Vdd vdd 0 {vdd}
Ibias ibias 0 10u

* steering controls, up first
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* hold out and dummy at one level, each through its own meter
Vlevel level 0 0.8
Vmout level out 0
Vmdummy level dummy 0

* trim code 16
Vt4 t4 0 {vdd}
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vth th 0 0

Xcp up upb dn dnb out dummy dacin nbias ibias vdd 0 cp
Xdac t4 t3 t2 t1 t0 th dacin nbias vdd 0 trim_dac

.control
op
let vsup = v(vdd)
set vhi = "$&vsup"

* sweep the up current into out, down steered to dummy
echo "sweeping up current"
dc Vlevel 0.37 1.23 0.01
let iup = -i(Vmout)
set upplot = $curplot

* sweep the down current out of out, up steered to dummy
echo "sweeping down current"
alter Vup dc=0
alter Vupb dc=$vhi
alter Vdn dc=$vhi
alter Vdnb dc=0
dc Vlevel 0.37 1.23 0.01
let idn = i(Vmout)
let iup = {$upplot}.iup

* read both currents at the middle and at 0.5 and 1.1 V
meas dc iup_mid find iup at=0.8
meas dc idn_mid find idn at=0.8
meas dc iup_high find iup at=1.1
meas dc idn_low find idn at=0.5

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

* find the spread of each current over 0.37 to 1.23 V
let up_var = 100*(maximum(iup) - minimum(iup))/iup_mid
let dn_var = 100*(maximum(idn) - minimum(idn))/idn_mid

* print the figures
let iup_ua = 1e6*iup_mid
let idn_ua = 1e6*idn_mid
let iup_1v1_ua = 1e6*iup_high
let idn_0v5_ua = 1e6*idn_low
let mismatch_pct = 200*(iup_mid - idn_mid)/(iup_mid + idn_mid)
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "iup_1v1_ua = $&iup_1v1_ua"
echo "idn_0v5_ua = $&idn_0v5_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "up_variation_pct = $&up_var"
echo "down_variation_pct = $&dn_var"
echo "net_change_pct = $&net_change"
.endc
.end
