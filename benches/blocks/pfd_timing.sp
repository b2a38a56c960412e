PFD reset pulse, calibration pulse and skew

.param per=31.25n
.param edge=80p

* supplies, pump supply kept apart from the pfd supply
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Ibias ibias 0 10u

* reference and feedback, equal edges through 100 ohm
Vref refs 0 PULSE(0 {vdd} 5n {edge} {edge} 15.5n {per})
Rref refs refi 100
Vfb fbs 0 PULSE(0 {vdd} 5n {edge} {edge} 15.5n {per})
Rfb fbs fb 100

* controls change 0.5 ns after falling reference edges
Vclr clr 0 PWL(0 {vdd} 21.2n {vdd} 21.3n 0)
Vcal cal 0 PWL(0 0 83.6n 0 83.7n {vdd} 146.1n {vdd} 146.2n 0)
Ven pen 0 PWL(0 0 83.6n 0 83.7n {vdd} 114.8n {vdd} 114.9n 0)

Xpfd refi fb cal pen clr up upb dn dnb vddp 0 pfd

* pump as the load, output and dummy held
Vout out 0 0.8
Vdummy dummy 0 0.8
Xcp up upb dn dnb out dummy dacin nbias ibias vdd 0 cp
Xdac vdd 0 0 0 0 0 dacin nbias vdd 0 trim_dac

.option method=gear trtol=1

.control
set noaskquit
save v(vdd) v(up) v(dn) v(upb) v(dnb) i(Vddp) i(Vout)
echo "running 170 ns transient"
tran 2p 170n 0 20p
let vh = 0.5*v(vdd)[0]
set vh = "$&vh"

* normal mode, equal edges
meas tran t_rst trig v(up) val=$vh rise=1 targ v(up) val=$vh fall=1
meas tran t_rst_dn trig v(dn) val=$vh rise=1 targ v(dn) val=$vh fall=1
meas tran up_rise when v(up)=$vh rise=1
meas tran dn_rise when v(dn)=$vh rise=1
meas tran up_fall when v(up)=$vh fall=1
meas tran dn_fall when v(dn)=$vh fall=1
meas tran upb_fall when v(upb)=$vh fall=1
meas tran dnb_rise when v(dnb)=$vh rise=1

* calibration pulse, third reference edge
meas tran t_w trig v(up) val=$vh rise=3 targ v(up) val=$vh fall=3
meas tran t_w_dn trig v(dn) val=$vh rise=3 targ v(dn) val=$vh fall=3
meas tran cup_rise when v(up)=$vh rise=3
meas tran cdn_rise when v(dn)=$vh rise=3
meas tran cup_fall when v(up)=$vh fall=3
meas tran cdn_fall when v(dn)=$vh fall=3

* pulses after calibration ends
meas tran t_rst_after trig v(up) val=$vh rise=4 targ v(up) val=$vh fall=4

* net charge into the output per normal-mode cycle
meas tran q_normal integ i(Vout) from=35n to=66n
meas tran q_cal integ i(Vout) from=97n to=128n
meas tran ipfd avg i(Vddp) from=5n to=67.5n

let skew_rise = 1e12*(dn_rise-up_rise)
let skew_fall = 1e12*(dn_fall-up_fall)
let skew_cal = 1e12*(cdn_rise-cup_rise)
let skew_cal_fall = 1e12*(cdn_fall-cup_fall)
let up_upb = 1e12*(upb_fall-up_rise)
let t_rst_ps = 1e12*t_rst
echo "t_rst_ps = $&t_rst_ps"
let t_rst_dn_ps = 1e12*t_rst_dn
echo "t_rst_dn_ps = $&t_rst_dn_ps"
let t_w_ns = 1e9*t_w
echo "t_w_ns = $&t_w_ns"
let t_w_dn_ns = 1e9*t_w_dn
echo "t_w_dn_ns = $&t_w_dn_ns"
let ratio = t_w/t_rst
echo "ratio = $&ratio"
let t_rst_after_ps = 1e12*t_rst_after
echo "t_rst_after_ps = $&t_rst_after_ps"
echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"
echo "skew_cal_ps = $&skew_cal"
echo "skew_cal_fall_ps = $&skew_cal_fall"
echo "upb_lag_ps = $&up_upb"
let q_normal_fc = -1e15*q_normal
echo "q_normal_fc = $&q_normal_fc"
let q_cal_fc = -1e15*q_cal
echo "q_cal_fc = $&q_cal_fc"
let ipfd_ua = -1e6*ipfd
echo "ipfd_ua = $&ipfd_ua"
.endc
.end
