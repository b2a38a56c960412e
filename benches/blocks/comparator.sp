Comparator offset and decision time

.param vcm=0.8
.param dv=0

* supply and strobe, 100 ps edges
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)

* first strobe clears the latch with -50 mV, second strobe sees dv
Vp ps 0 PWL(0 {vcm-0.05} 15n {vcm-0.05} 15.1n {vcm+dv})
Vn ns 0 {vcm}
Rp ps inp 1k
Rn ns inn 1k
Cp inp 0 1.5p
Cn inn 0 1.5p

Xcmp inp inn clk q vdd 0 comparator
Cq q 0 5f

.option method=gear
.control
set noaskquit
save v(q) v(inp) v(inn) v(clk)
set lo = -0.03
set hi = 0.03
echo "searching the offset"
repeat 12
  let mid = 0.5*($lo + $hi)
  set mid = "$&mid"
  alterparam dv = $mid
  reset
  tran 5p 36n 0 50p
  let qfin = v(q)[length(v(q))-1]
  if qfin > 0.9
    set hi = $mid
  else
    set lo = $mid
  end
end
let offset_mv = 1000*0.5*($lo + $hi)
set offset_mv = "$&offset_mv"

* decision time with 1 mV overdrive
let od = $offset_mv/1000 + 0.001
alterparam dv = $&od
reset
tran 5p 36n 0 50p
meas tran t_dec trig v(clk) val=0.8 rise=2 targ v(q) val=0.8 rise=1
let kick = 1000*(maximum(v(inp)-v(inn)) - minimum(v(inp)-v(inn)))
meas tran dv_before find v(inp) at=24.9n
meas tran dv_before_n find v(inn) at=24.9n
meas tran dv_after find v(inp) at=26n
meas tran dv_after_n find v(inn) at=26n
let kick_diff = 1000*((dv_after-dv_after_n)-(dv_before-dv_before_n))
let kick_cm = 1000*(dv_after-dv_before)

echo "offset_mv = $offset_mv"
let decision_ns = 1e9*t_dec
echo "decision_ns = $&decision_ns"
echo "kick_diff_mv = $&kick_diff"
echo "kick_common_mv = $&kick_cm"
.endc
.end
