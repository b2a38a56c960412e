Pump currents against output voltage and trim code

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

* output and dummy held by sources
Vout out 0 {vmid}
Vdummy dummy 0 {vmid}

* trim bits
Vt4 t4 0 {vdd*floor(code/16)}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Vth th 0 0

Xcp up upb dn dnb out dummy dacin nbias ibias vdd 0 cp
Xdac t4 t3 t2 t1 t0 th dacin nbias vdd 0 trim_dac

.control
set noaskquit

* sweep the up current
echo "sweeping up current"
dc Vout 0.37 1.23 0.01
let iup = i(Vout)
let vsup = v(vdd)
let vsup0 = vsup[0]
set vhi = "$&vsup0"
meas dc iup_lo find iup at=0.37
meas dc iup_mid find iup at=0.8
meas dc iup_hi find iup at=1.23
let up_var = 100*(maximum(iup)-minimum(iup))/iup_mid
set iup_lo = "$&iup_lo"
set iup_mid = "$&iup_mid"
set iup_hi = "$&iup_hi"
set up_var = "$&up_var"

* sweep the down current
echo "sweeping down current"
alter Vup dc=0
alter Vupb dc=$vhi
alter Vdn dc=$vhi
alter Vdnb dc=0
dc Vout 0.37 1.23 0.01
let idn = -i(Vout)
meas dc idn_lo find idn at=0.37
meas dc idn_mid find idn at=0.8
meas dc idn_hi find idn at=1.23
let dn_var = 100*(maximum(idn)-minimum(idn))/idn_mid
set idn_lo = "$&idn_lo"
set idn_mid = "$&idn_mid"
set idn_hi = "$&idn_hi"
set dn_var = "$&dn_var"

* step the trim at mid output
echo "stepping the trim"
alter Vout dc=0.8
alter Vt4 dc=0
alter Vt3 dc=0
alter Vt2 dc=0
alter Vt1 dc=0
alter Vt0 dc=0
op
let x = -i(Vout)
set idn_zero = "$&x"
alter Vt4 dc=$vhi
alter Vt3 dc=$vhi
alter Vt2 dc=$vhi
alter Vt1 dc=$vhi
alter Vt0 dc=$vhi
op
let x = -i(Vout)
set idn_full = "$&x"
alter Vth dc=$vhi
op
let x = -i(Vout)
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

* print figures
let iup_ua = 1e6*$iup_mid
echo "iup_ua = $&iup_ua"
let idn_ua = 1e6*$idn_mid
echo "idn_ua = $&idn_ua"
let iup_lo_ua = 1e6*$iup_lo
echo "iup_lo_ua = $&iup_lo_ua"
let iup_hi_ua = 1e6*$iup_hi
echo "iup_hi_ua = $&iup_hi_ua"
let idn_lo_ua = 1e6*$idn_lo
echo "idn_lo_ua = $&idn_lo_ua"
let idn_hi_ua = 1e6*$idn_hi
echo "idn_hi_ua = $&idn_hi_ua"
echo "up_variation_pct = $up_var"
echo "down_variation_pct = $dn_var"
let mismatch_pct = 200*($iup_mid - $idn_mid)/($iup_mid + $idn_mid)
echo "mismatch_pct = $&mismatch_pct"
let lsb_pct = 100*($idn_full - $idn_zero)/31/$iup_mid
echo "lsb_pct = $&lsb_pct"
let half_pct = 100*($idn_half - $idn_full)/$iup_mid
echo "half_pct = $&half_pct"
let trim_low_pct = 100*($idn_zero/$iup_mid - 1)
echo "trim_low_pct = $&trim_low_pct"
let trim_high_pct = 100*($idn_full/$iup_mid - 1)
echo "trim_high_pct = $&trim_high_pct"
echo "idd_ua = $&idd_ua"
.endc
.end
