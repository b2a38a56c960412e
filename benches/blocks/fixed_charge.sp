PFD and pump fixed charge at zero phase difference

.param per=31.25n
.param start=2n
.param fbshift=0

* supplies and pump bias
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Ibias2 ibias2 0 10u

* reference through refbuf, feedback through a logic buffer as in the loop
Vref refs 0 PULSE(0 {vdd} {start} 0.5n 0.5n {per/2-0.5n} {per})
Rref refs ref 50
Xrefbuf ref refi vdd 0 refbuf
Vfb fbs 0 PULSE(0 {vdd} {start+0.2n+fbshift} 0.1n 0.1n 3n {per})
Xfbbuf fbs fb vdd 0 logic_buf
cw_refi refi 0 25f
cw_fb fb 0 20f

* normal mode, cleared over the first edge
Vclr clr 0 PWL(0 {vdd} 18n {vdd} 18.1n 0)
Vcal cal 0 0
Ven pen 0 0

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
let vsup = 0
op
let vsup = v(vdd)
set vhi = "$&vsup"

* measure the static down current, then the up current
let x = -i(vouts)
set idn_zero = "$&x"
alter Vsu dc=$vhi
alter Vsub dc=0
alter Vsd dc=0
alter Vsdb dc=$vhi
op
let x = i(vouts)
set iup = "$&x"
echo "static up current $iup A"

* search the down trim from the top bit, then try the half unit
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
op
let below = $iup + i(vouts)
alter Vth dc=$vhi
op
let above = -i(vouts) - $iup
if above gt below
  alter Vth dc=0
end
op
let x = -i(vouts)
set idn = "$&x"
let trim = 16*(v(t4) gt 0.5) + 8*(v(t3) gt 0.5) + 4*(v(t2) gt 0.5) + 2*(v(t1) gt 0.5) + (v(t0) gt 0.5) + 0.5*(v(th) gt 0.5)
set code = "$&trim"
echo "trim $code, down $idn A"

* keep the trim levels for the transient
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

* measure the buffer delays on the first edge, then line up fb with refi
save v(refi) v(fb)
tran 2p 6n
let vh = 0.5*$vhi
meas tran t_refi when v(refi)=vh rise=1
meas tran t_fb when v(fb)=vh rise=1
let shift = t_refi - t_fb
set shift = "$&shift"
echo "fb shifted by $shift s"
alterparam fbshift = $shift
reset

* restore the trim, because reset returns every source to its deck value
alter Vt4 dc=$level4
alter Vt3 dc=$level3
alter Vt2 dc=$level2
alter Vt1 dc=$level1
alter Vt0 dc=$level0
alter Vth dc=$levelh

* four pump cycles after the clear
save v(refi) v(fb) i(vout) v(up) v(dn) @m.xcp.xmpo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcp.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
echo "running 145 ns transient"
tran 2p 145n 0 20p
let vh = 0.5*$vhi
let iu = @m.xcp.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
let id = @m.xcp.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
let ihalf = 0.5*$iup

* check that the inputs switch together on the measured edge
meas tran e_refi when v(refi)=vh rise=5
meas tran e_fb when v(fb)=vh rise=5
let skew = 1e12*(e_fb - e_refi)

* pump current pulses on the fourth edge
meas tran up_on when iu=ihalf rise=4
meas tran up_off when iu=ihalf fall=4
meas tran dn_on when id=ihalf rise=4
meas tran dn_off when id=ihalf fall=4
meas tran up_rise when v(up)=vh rise=4
meas tran dn_rise when v(dn)=vh rise=4
meas tran up_fall when v(up)=vh fall=4
meas tran dn_fall when v(dn)=vh fall=4

* net charge over the last three cycles
meas tran q3 integ i(vout) from={2n+1.5*31.25n} to={2n+4.5*31.25n}
meas tran qu3 integ iu from={2n+1.5*31.25n} to={2n+4.5*31.25n}
meas tran qd3 integ id from={2n+1.5*31.25n} to={2n+4.5*31.25n}

* print figures
let iup_ua = 1e6*$iup
echo "iup_ua = $&iup_ua"
let idn_ua = 1e6*$idn
echo "idn_ua = $&idn_ua"
echo "trim_code = $code"
echo "input_skew_ps = $&skew"
let q_fix = 1e15*q3/3
echo "q_fix_fc = $&q_fix"
let q_up = 1e15*qu3/3
echo "q_up_fc = $&q_up"
let q_dn = 1e15*qd3/3
echo "q_dn_fc = $&q_dn"
let w_up = 1e12*(up_off - up_on)
echo "up_width_ps = $&w_up"
let w_dn = 1e12*(dn_off - dn_on)
echo "dn_width_ps = $&w_dn"
let on_skew = 1e12*(dn_on - up_on)
echo "on_skew_ps = $&on_skew"
let off_skew = 1e12*(dn_off - up_off)
echo "off_skew_ps = $&off_skew"
let t_rst = 1e12*(up_fall - up_rise)
echo "t_rst_ps = $&t_rst"
let gate_rise = 1e12*(dn_rise - up_rise)
echo "gate_rise_skew_ps = $&gate_rise"
let gate_fall = 1e12*(dn_fall - up_fall)
echo "gate_fall_skew_ps = $&gate_fall"
let q_offset = 1e12*q3/3/$iup
echo "offset_equiv_ps = $&q_offset"
.endc
.end
