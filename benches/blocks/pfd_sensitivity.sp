PFD threshold sensitivity

.param fbshift=0
.param fbw=3n

* supplies and pump bias
Vdd vdd 0 {vdd}
Ibias ibias 0 10u
Ibias2 ibias2 0 10u

* sine reference through refbuf as in calpath, feedback through the copy of
* refbuf that buffers the counter's output
Vref refs 0 SIN({vdd/2} {vdd/2} 32e6 0 0 -90)
Rref refs ref 50
Xrefbuf ref refi vdd 0 refbuf
Xfbbuf fbs fb vdd 0 refbuf
cw_refi refi 0 25f
cw_fb fb 0 20f

* one normal edge at 7.8 ns, then a calibration pulse on the second edge
Vfb fbs 0 PWL(0 0 {7.7n+fbshift} 0 {7.8n+fbshift} {vdd} {7.7n+fbshift+fbw} {vdd} {7.8n+fbshift+fbw} 0)
Vclr clr 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
Vcal cal 0 PWL(0 0 24n 0 24.1n {vdd})
Ven pen 0 PWL(0 0 24n 0 24.1n {vdd} 55n {vdd} 55.1n 0)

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

.option method=trap reltol=1e-4
.control
set noaskquit
op
let x = v(vdd)
set vhi = "$&x"
let x = 0.5*v(vdd)
set vmid = "$&x"

* line up fb with refi at mid-supply
save v(refi) v(fb)
tran 2p 10n
meas tran t_refi when v(refi)=$vmid rise=1
meas tran t_fb when v(fb)=$vmid rise=1
let x = t_refi - t_fb
set shift = "$&x"
echo "fb shifted by $shift s"
alterparam fbshift = $shift
reset

* measure the static up current
alter Vsu dc=$vhi
alter Vsub dc=0
alter Vsd dc=0
alter Vsdb dc=$vhi
op
let x = i(vouts)
set iup = "$&x"
let x = 0.5*i(vouts)
set ihalf = "$&x"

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
op
let x = 1e6*(-i(vouts) - $iup)
echo "trim_left_ua = $&x"

* run once as drawn, then once with each threshold 10 mV up
* A bracket right after a variable reads as an index, so it is kept in par.
save v(up) v(dn) i(vout) @m.xcp.xmpo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcp.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
set step = 10m
set par = "[delvto]"
set first = 1
set d0 = 0
foreach dev nominal
+ xpfd.xmsaup1.msky130_fd_pr__pfet_01v8
+ xpfd.xmsaup2.msky130_fd_pr__pfet_01v8
+ xpfd.xmsaun1.msky130_fd_pr__nfet_01v8
+ xpfd.xmsaun2.msky130_fd_pr__nfet_01v8
+ xpfd.xmsbup1.msky130_fd_pr__pfet_01v8
+ xpfd.xmsbup2.msky130_fd_pr__pfet_01v8
+ xpfd.xmsbun1.msky130_fd_pr__nfet_01v8
+ xpfd.xmsbun2.msky130_fd_pr__nfet_01v8
+ xpfd.xmyup1.msky130_fd_pr__pfet_01v8
+ xpfd.xmyup2.msky130_fd_pr__pfet_01v8
+ xpfd.xmyun1.msky130_fd_pr__nfet_01v8
+ xpfd.xmyun2.msky130_fd_pr__nfet_01v8
+ xpfd.xmyun3.msky130_fd_pr__nfet_01v8
+ xpfd.xmxup.msky130_fd_pr__pfet_01v8_lvt
+ xpfd.xmxun1.msky130_fd_pr__nfet_01v8
+ xpfd.xmxun2.msky130_fd_pr__nfet_01v8
+ xpfd.xmku.msky130_fd_pr__nfet_01v8
+ xpfd.xmqup.msky130_fd_pr__pfet_01v8_lvt
+ xpfd.xmqun.msky130_fd_pr__nfet_01v8
+ xpfd.xmhup.msky130_fd_pr__pfet_01v8
+ xpfd.xmhun.msky130_fd_pr__nfet_01v8
+ xpfd.xmcup.msky130_fd_pr__pfet_01v8
+ xpfd.xmcun.msky130_fd_pr__nfet_01v8
+ xpfd.xmtun.msky130_fd_pr__nfet_01v8
+ xpfd.xmtup.msky130_fd_pr__pfet_01v8
+ xpfd.xmfup.msky130_fd_pr__pfet_01v8
+ xpfd.xmfun.msky130_fd_pr__nfet_01v8
+ xpfd.xmfubp.msky130_fd_pr__pfet_01v8
+ xpfd.xmfubn.msky130_fd_pr__nfet_01v8
+ xpfd.xmsadp1.msky130_fd_pr__pfet_01v8
+ xpfd.xmsadp2.msky130_fd_pr__pfet_01v8
+ xpfd.xmsadn1.msky130_fd_pr__nfet_01v8
+ xpfd.xmsadn2.msky130_fd_pr__nfet_01v8
+ xpfd.xmsbdp1.msky130_fd_pr__pfet_01v8
+ xpfd.xmsbdp2.msky130_fd_pr__pfet_01v8
+ xpfd.xmsbdn1.msky130_fd_pr__nfet_01v8
+ xpfd.xmsbdn2.msky130_fd_pr__nfet_01v8
+ xpfd.xmydp1.msky130_fd_pr__pfet_01v8
+ xpfd.xmydp2.msky130_fd_pr__pfet_01v8
+ xpfd.xmydn1.msky130_fd_pr__nfet_01v8
+ xpfd.xmydn2.msky130_fd_pr__nfet_01v8
+ xpfd.xmydn3.msky130_fd_pr__nfet_01v8
+ xpfd.xmxdp.msky130_fd_pr__pfet_01v8_lvt
+ xpfd.xmxdn1.msky130_fd_pr__nfet_01v8
+ xpfd.xmxdn2.msky130_fd_pr__nfet_01v8
+ xpfd.xmkd.msky130_fd_pr__nfet_01v8
+ xpfd.xmqdp.msky130_fd_pr__pfet_01v8_lvt
+ xpfd.xmqdn.msky130_fd_pr__nfet_01v8
+ xpfd.xmhdp.msky130_fd_pr__pfet_01v8
+ xpfd.xmhdn.msky130_fd_pr__nfet_01v8
+ xpfd.xmcdp.msky130_fd_pr__pfet_01v8
+ xpfd.xmcdn.msky130_fd_pr__nfet_01v8
+ xpfd.xmtdn.msky130_fd_pr__nfet_01v8
+ xpfd.xmtdp.msky130_fd_pr__pfet_01v8
+ xpfd.xmfdp.msky130_fd_pr__pfet_01v8
+ xpfd.xmfdn.msky130_fd_pr__nfet_01v8
+ xpfd.xmfdbp.msky130_fd_pr__pfet_01v8
+ xpfd.xmfdbn.msky130_fd_pr__nfet_01v8
+ xpfd.xmdp1.msky130_fd_pr__pfet_01v8
+ xpfd.xmdp2.msky130_fd_pr__pfet_01v8
+ xpfd.xmdn1.msky130_fd_pr__nfet_01v8
+ xpfd.xmdn2.msky130_fd_pr__nfet_01v8
+ xpfd.xmi1p.msky130_fd_pr__pfet_01v8_lvt
+ xpfd.xmi1n.msky130_fd_pr__nfet_01v8
+ xpfd.xmcp1.msky130_fd_pr__pfet_01v8
+ xpfd.xmcp2.msky130_fd_pr__pfet_01v8
+ xpfd.xmcp3.msky130_fd_pr__pfet_01v8
+ xpfd.xmcn1.msky130_fd_pr__nfet_01v8
+ xpfd.xmcn2.msky130_fd_pr__nfet_01v8
+ xpfd.xmcn3.msky130_fd_pr__nfet_01v8
+ xpfd.xmmp.msky130_fd_pr__pfet_01v8
+ xpfd.xmmn.msky130_fd_pr__nfet_01v8
+ xpfd.xmmip.msky130_fd_pr__pfet_01v8
+ xpfd.xmmin.msky130_fd_pr__nfet_01v8
+ xpfd.xmep1.msky130_fd_pr__pfet_01v8
+ xpfd.xmep2.msky130_fd_pr__pfet_01v8
+ xpfd.xmep3.msky130_fd_pr__pfet_01v8
+ xpfd.xmen1.msky130_fd_pr__nfet_01v8
+ xpfd.xmen2.msky130_fd_pr__nfet_01v8
+ xpfd.xmen3.msky130_fd_pr__nfet_01v8
+ xpfd.xmerp.msky130_fd_pr__pfet_01v8
+ xpfd.xmern.msky130_fd_pr__nfet_01v8
+ xpfd.xmirap.msky130_fd_pr__pfet_01v8_lvt
+ xpfd.xmiran.msky130_fd_pr__nfet_01v8_lvt
+ xpfd.xmirbp.msky130_fd_pr__pfet_01v8
+ xpfd.xmirbn.msky130_fd_pr__nfet_01v8
+ xpfd.xmifap.msky130_fd_pr__pfet_01v8_lvt
+ xpfd.xmifan.msky130_fd_pr__nfet_01v8_lvt
+ xpfd.xmifbp.msky130_fd_pr__pfet_01v8
+ xpfd.xmifbn.msky130_fd_pr__nfet_01v8
  if $first eq 0
    let x = @m.$dev$par
    set d0 = "$&x"
    let x = $d0 + $step
    alter @m.$dev$par = $&x
  end
  tran 2p 48n 0 20p
  let iu = @m.xcp.xmpo.msky130_fd_pr__pfet_01v8_lvt[id]
  let id = @m.xcp.xmno.msky130_fd_pr__nfet_01v8_lvt[id]

  * gate pulses at mid-supply and pump current pulses at half current
  meas tran up_rise when v(up)=$vmid rise=1
  meas tran up_fall when v(up)=$vmid fall=1
  meas tran dn_rise when v(dn)=$vmid rise=1
  meas tran dn_fall when v(dn)=$vmid fall=1
  meas tran up_on when iu=$ihalf rise=1
  meas tran up_off when iu=$ihalf fall=1
  meas tran dn_on when id=$ihalf rise=1
  meas tran dn_off when id=$ihalf fall=1
  meas tran cup_rise when v(up)=$vmid rise=2
  meas tran cup_fall when v(up)=$vmid fall=2
  meas tran cdn_rise when v(dn)=$vmid rise=2
  meas tran cdn_fall when v(dn)=$vmid fall=2
  meas tran cup_on when iu=$ihalf rise=2
  meas tran cup_off when iu=$ihalf fall=2
  meas tran cdn_on when id=$ihalf rise=2
  meas tran cdn_off when id=$ihalf fall=2

  * net charge of the normal cycle and of the calibration pulse
  meas tran qn integ i(vout) from=4n to=23n
  meas tran qc integ i(vout) from=25n to=48n

  * print one row: device, charges in fC, width differences in ps, t_rst in ps, t_w in ns
  let q_n = 1e15*qn
  let q_c = 1e15*qc
  let wn = 1e12*(up_off - up_on - dn_off + dn_on)
  let wc = 1e12*(cup_off - cup_on - cdn_off + cdn_on)
  let skew = 1e12*(dn_on - up_on)
  let t_rst = 1e12*min(up_fall - up_rise, dn_fall - dn_rise)
  let t_w = 1e9*0.5*(cup_fall - cup_rise + cdn_fall - cdn_rise)
  echo "sens $dev $d0 $&q_n $&q_c $&wn $&wc $&skew $&t_rst $&t_w"
  if $first eq 0
    alter @m.$dev$par = $d0
  end
  set first = 0
end
.endc
.end
