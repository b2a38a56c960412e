PFD reset pulse, calibration pulse and input skew

.param per=31.25n
.param start=5n
.param fbshift=0
.param fbw=3n

* supplies, pfd supply kept apart from the rest
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Ibias ibias 0 10u

* reference through refbuf, feedback through the copy of refbuf that
* buffers the counter's output, as in the loop
Vref refs 0 PULSE(0 {vdd} {start} 0.5n 0.5n {per/2-0.5n} {per})
Rref refs ref 50
Xrefbuf ref refi vdd 0 refbuf
Xfbbuf fbs fb vdd 0 refbuf
cw_refi refi 0 25f
cw_fb fb 0 20f

* feedback pulses in normal cycles only, the divider is held during calibration
Vfb fbs 0 PWL(0 0
+ {start+0.2n+fbshift} 0 {start+0.3n+fbshift} {vdd} {start+0.2n+fbshift+fbw} {vdd} {start+0.3n+fbshift+fbw} 0
+ {start+0.2n+fbshift+per} 0 {start+0.3n+fbshift+per} {vdd} {start+0.2n+fbshift+per+fbw} {vdd} {start+0.3n+fbshift+per+fbw} 0
+ {start+0.2n+fbshift+2*per} 0 {start+0.3n+fbshift+2*per} {vdd} {start+0.2n+fbshift+2*per+fbw} {vdd} {start+0.3n+fbshift+2*per+fbw} 0
+ {start+0.2n+fbshift+5*per} 0 {start+0.3n+fbshift+5*per} {vdd} {start+0.2n+fbshift+5*per+fbw} {vdd} {start+0.3n+fbshift+5*per+fbw} 0)

* controls change 0.5 ns after falling reference edges: clear over the
* first edge, one calibration pulse on the fourth edge, normal again on the sixth
Vclr clr 0 PWL(0 {vdd} {start+0.5*per+0.5n} {vdd} {start+0.5*per+0.6n} 0)
Vcal cal 0 PWL(0 0 {start+2.5*per+0.5n} 0 {start+2.5*per+0.6n} {vdd} {start+4.5*per+0.5n} {vdd} {start+4.5*per+0.6n} 0)
Ven pen 0 PWL(0 0 {start+2.5*per+0.5n} 0 {start+2.5*per+0.6n} {vdd} {start+3.5*per+0.5n} {vdd} {start+3.5*per+0.6n} 0)

Xpfd refi fb cal pen clr up upb dn dnb vddp 0 pfd

* pump as the load, output and dummy held
Vout out 0 0.8
Vdummy dummy 0 0.8
Xcp up upb dn dnb out dummy dacin nbias ibias vdd 0 cp
Xdac vdd 0 0 0 0 0 dacin nbias vdd 0 trim_dac

.option method=gear trtol=1
.control
set noaskquit
op
let x = 0.5*v(vdd)
set vh = "$&x"

* line up fb with refi at mid-supply on the first edge
save v(refi) v(fb)
echo "running 10 ns transient for the buffer delays"
tran 2p 10n
meas tran t_refi when v(refi)=$vh rise=1
meas tran t_fb when v(fb)=$vh rise=1
let x = t_refi - t_fb
set shift = "$&x"
echo "fb shifted by $shift s"
alterparam fbshift = $shift
reset

save v(refi) v(fb) v(up) v(dn) i(Vddp)
echo "running 175 ns transient"
tran 2p 175n 0 20p

* nothing may pass while the clear is held
meas tran up_clear max v(up) from=0 to={5n+0.5*31.25n}
meas tran dn_clear max v(dn) from=0 to={5n+0.5*31.25n}

* normal mode, second edge after the clear
meas tran refi_at when v(refi)=$vh rise=3
meas tran fb_at when v(fb)=$vh rise=3
meas tran up_rise when v(up)=$vh rise=2
meas tran dn_rise when v(dn)=$vh rise=2
meas tran up_fall when v(up)=$vh fall=2
meas tran dn_fall when v(dn)=$vh fall=2

* calibration pulse
meas tran cup_rise when v(up)=$vh rise=3
meas tran cdn_rise when v(dn)=$vh rise=3
meas tran cup_fall when v(up)=$vh fall=3
meas tran cdn_fall when v(dn)=$vh fall=3

* normal mode again after calibration
meas tran aup_rise when v(up)=$vh rise=4
meas tran aup_fall when v(up)=$vh fall=4

* pfd supply current over the two normal cycles
meas tran ipfd avg i(Vddp) from={5n+0.5*31.25n} to={5n+2.5*31.25n}

* print figures
let x = 0.5*(up_clear + dn_clear)/$vh
echo "clear_leak_frac = $&x"
let x = 1e12*(up_fall - up_rise)
echo "t_rst_ps = $&x"
let x = 1e12*(dn_fall - dn_rise)
echo "t_rst_dn_ps = $&x"
let x = 1e9*(cup_fall - cup_rise)
echo "t_w_ns = $&x"
let x = 1e9*(cdn_fall - cdn_rise)
echo "t_w_dn_ns = $&x"
let x = (cup_fall - cup_rise)/(up_fall - up_rise)
echo "ratio = $&x"
let x = 1e12*(aup_fall - aup_rise)
echo "t_rst_after_ps = $&x"
let x = 1e12*(fb_at - refi_at)
echo "input_offset_ps = $&x"
let x = 1e12*((dn_rise - fb_at) - (up_rise - refi_at) - (cdn_rise - cup_rise))
echo "skew_ps = $&x"
let x = 1e12*(cdn_rise - cup_rise)
echo "out_rise_skew_ps = $&x"
let x = 1e12*(cdn_fall - cup_fall)
echo "out_fall_skew_ps = $&x"
let x = -1e6*ipfd
echo "ipfd_ua = $&x"
.endc
.end
