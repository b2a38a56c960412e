PFD and pump fixed charge in normal operation and in calibration

.param per=31.25n
.param start=2n
.param fbshift=0
.param fbw=3n

* supplies and pump bias
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Ibias2 ibias2 0 10u

* reference through refbuf, feedback through the copy of refbuf that
* buffers the counter's output, as in the loop
Vref refs 0 PULSE(0 {vdd} {start} 0.5n 0.5n {per/2-0.5n} {per})
Rref refs ref 50
Xrefbuf ref refi vdd 0 refbuf
Xfbbuf fbs fb vdd 0 refbuf
cw_refi refi 0 25f
cw_fb fb 0 20f

* feedback pulses for the normal-mode cycles, none while the divider is held
Vfb fbs 0 PWL(0 0
+ {start+0.2n+fbshift} 0 {start+0.3n+fbshift} {vdd} {start+0.2n+fbshift+fbw} {vdd} {start+0.3n+fbshift+fbw} 0
+ {start+0.2n+fbshift+per} 0 {start+0.3n+fbshift+per} {vdd} {start+0.2n+fbshift+per+fbw} {vdd} {start+0.3n+fbshift+per+fbw} 0
+ {start+0.2n+fbshift+2*per} 0 {start+0.3n+fbshift+2*per} {vdd} {start+0.2n+fbshift+2*per+fbw} {vdd} {start+0.3n+fbshift+2*per+fbw} 0
+ {start+0.2n+fbshift+3*per} 0 {start+0.3n+fbshift+3*per} {vdd} {start+0.2n+fbshift+3*per+fbw} {vdd} {start+0.3n+fbshift+3*per+fbw} 0
+ {start+0.2n+fbshift+4*per} 0 {start+0.3n+fbshift+4*per} {vdd} {start+0.2n+fbshift+4*per+fbw} {vdd} {start+0.3n+fbshift+4*per+fbw} 0)

* cleared over the first edge, calibration from the fifth falling edge on
Vclr clr 0 PWL(0 {vdd} 18n {vdd} 18.1n 0)
Vcal cal 0 PWL(0 0 {start+4.5*per+0.4n} 0 {start+4.5*per+0.5n} {vdd})
Ven pen 0 PWL(0 0 {start+4.5*per+0.4n} 0 {start+4.5*per+0.5n} {vdd})

* trim bits shared by both DACs, set by the search below
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vth th 0 0

* phase detector and pump, output and dummy held
Xpfd refi fb cal pen clr up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb out dummy dacin nbias ibias vdd 0 cp
Xdac t4 t3 t2 t1 t0 th dacin nbias vdd 0 trim_dac
Vout out 0 0.8
Vdummy dummy 0 0.8

* static copy of the pump for the current balance
Vsu su 0 0
Vsub sub 0 {vdd}
Vsd sd 0 {vdd}
Vsdb sdb 0 0
Xcps su sub sd sdb outs dummys dacins nbiass ibias2 vdd 0 cp
Xdacs t4 t3 t2 t1 t0 th dacins nbiass vdd 0 trim_dac
Vouts outs 0 0.8
Vdummys dummys 0 0.8

.option method=gear trtol=1
.control
set noaskquit
op
let x = v(vdd)
set vhi = "$&x"

* measure the static up current
alter Vsu dc=$vhi
alter Vsub dc=0
alter Vsd dc=0
alter Vsdb dc=$vhi
op
let x = i(vouts)
set iup = "$&x"
echo "static up current $iup A"

* search the down trim from the top bit
alter Vsu dc=0
alter Vsub dc=$vhi
alter Vsd dc=$vhi
alter Vsdb dc=0
foreach bit 4 3 2 1 0
  alter Vt$bit dc=$vhi
  op
  let x = -i(vouts)
  if x gt $iup
    alter Vt$bit dc=0
  end
end

* add the half unit if it lands nearer
op
let x = $iup + i(vouts)
set below = "$&x"
alter Vth dc=$vhi
op
let x = -i(vouts) - $iup
if x gt $below
  alter Vth dc=0
end
op
let x = -i(vouts)
set idn = "$&x"
let x = 16*(v(t4) gt 0.5) + 8*(v(t3) gt 0.5) + 4*(v(t2) gt 0.5) + 2*(v(t1) gt 0.5) + (v(t0) gt 0.5) + 0.5*(v(th) gt 0.5)
set code = "$&x"
echo "trim $code, down $idn A"

* keep the trim levels, because reset returns every source to its deck value
let x = $vhi*(v(t4) gt 0.5)
set level4 = "$&x"
let x = $vhi*(v(t3) gt 0.5)
set level3 = "$&x"
let x = $vhi*(v(t2) gt 0.5)
set level2 = "$&x"
let x = $vhi*(v(t1) gt 0.5)
set level1 = "$&x"
let x = $vhi*(v(t0) gt 0.5)
set level0 = "$&x"
let x = $vhi*(v(th) gt 0.5)
set levelh = "$&x"

* line up fb with refi at mid-supply on the first edge
save v(refi) v(fb)
echo "running 6 ns transient for the buffer delays"
tran 2p 6n
let vh = 0.5*$vhi
meas tran t_refi when v(refi)=vh rise=1
meas tran t_fb when v(fb)=vh rise=1
let x = t_refi - t_fb
set shift = "$&x"
echo "fb shifted by $shift s"
alterparam fbshift = $shift
reset
alter Vt4 dc=$level4
alter Vt3 dc=$level3
alter Vt2 dc=$level2
alter Vt1 dc=$level1
alter Vt0 dc=$level0
alter Vth dc=$levelh

* three normal cycles, then three calibration pulses
save v(refi) v(fb) i(vout) v(up) v(dn) @m.xcp.xmpo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcp.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
echo "running 237 ns transient"
tran 2p 237n 0 20p
let vh = 0.5*$vhi
let iu = @m.xcp.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
let id = @m.xcp.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
let ihalf = 0.5*$iup

* check that the inputs switch together
meas tran e_refi when v(refi)=vh rise=4
meas tran e_fb when v(fb)=vh rise=4
let skew = 1e12*(e_fb - e_refi)

* gate and current pulses on the fourth edge, normal mode
meas tran up_rise when v(up)=vh rise=3
meas tran dn_rise when v(dn)=vh rise=3
meas tran up_fall when v(up)=vh fall=3
meas tran dn_fall when v(dn)=vh fall=3
meas tran up_on when iu=ihalf rise=3
meas tran up_off when iu=ihalf fall=3
meas tran dn_on when id=ihalf rise=3
meas tran dn_off when id=ihalf fall=3

* the same on the second calibration pulse
meas tran cup_rise when v(up)=vh rise=5
meas tran cdn_rise when v(dn)=vh rise=5
meas tran cup_fall when v(up)=vh fall=5
meas tran cdn_fall when v(dn)=vh fall=5
meas tran cup_on when iu=ihalf rise=5
meas tran cup_off when iu=ihalf fall=5
meas tran cdn_on when id=ihalf rise=5
meas tran cdn_off when id=ihalf fall=5

* net charge, three cycles in each mode
meas tran qn3 integ i(vout) from={2n+1.5*31.25n} to={2n+4.5*31.25n}
meas tran qc3 integ i(vout) from={2n+4.6*31.25n} to={2n+7.5*31.25n}

* print figures
let x = 1e6*$iup
echo "iup_ua = $&x"
let x = 1e6*$idn
echo "idn_ua = $&x"
echo "trim_code = $code"
echo "input_skew_ps = $&skew"
let t_rst = 0.5*(up_fall - up_rise + dn_fall - dn_rise)
let t_w = 0.5*(cup_fall - cup_rise + cdn_fall - cdn_rise)
let x = 1e12*t_rst
echo "t_rst_ps = $&x"
let x = 1e9*t_w
echo "t_w_ns = $&x"
let q_norm = 1e15*qn3/3
let q_cal = 1e15*qc3/3
echo "q_norm_fc = $&q_norm"
echo "q_cal_fc = $&q_cal"
let x = q_norm - q_cal*t_rst/t_w
echo "q_left_fc = $&x"
let x = 1e12*(up_off - up_on - dn_off + dn_on)
echo "width_diff_ps = $&x"
let x = 1e12*(dn_on - up_on)
echo "on_skew_ps = $&x"
let x = 1e12*(dn_off - up_off)
echo "off_skew_ps = $&x"
let x = 1e12*(cup_off - cup_on - cdn_off + cdn_on)
echo "cal_width_diff_ps = $&x"
let x = 1e12*(dn_rise - up_rise)
echo "gate_rise_skew_ps = $&x"
let x = 1e12*(dn_fall - up_fall)
echo "gate_fall_skew_ps = $&x"
let x = 1e12*(cdn_rise - cup_rise)
echo "cal_gate_rise_skew_ps = $&x"
let x = 1e12*(cdn_fall - cup_fall)
echo "cal_gate_fall_skew_ps = $&x"
.endc
.end
