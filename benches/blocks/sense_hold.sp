Sense switch hold droop on vctrl

.param vc=0.8
.param dv=0.13

* supply, filter preset and the held dummy node
Vdd vdd 0 {vdd}
Vdummy dummy 0 {vc}
.ic v(vctrl)={vc} v(xlpf.x)={vc}

* pump output moves away from vctrl after the steering, as at the largest calibration swing
Vpump pumps 0 PWL(0 {vc} 12n {vc} 14n {vc+dv})
Rpump pumps cpout 1k

* calibration steers cpout to vsense 10 ns in, reset released 5 ns later
Vcal cal 0 PWL(0 0 10n 0 10.1n {vdd})
Vrst rst 0 PWL(0 {vdd} 15n {vdd} 15.1n 0)

Xsense cpout vctrl vsense vref dummy cal rst vdd 0 sense
Xlpf vctrl 0 lpf
* varactor load of the VCO control node, making C2 2.5 pF
Cvar vctrl 0 1.7p

.option method=gear
.control
set noaskquit
save v(vctrl) v(cpout) v(vsense) v(xlpf.x)
echo "running 0.5 us hold"
tran 1n 500n 0 1n uic
meas tran v_start find v(vctrl) at=25n
meas tran v_end find v(vctrl) at=495n
meas tran v_sense find v(vsense) at=495n
meas tran v_before find v(vctrl) at=9n
meas tran x_start find v(xlpf.x) at=25n
meas tran x_end find v(xlpf.x) at=495n
* weigh the two filter nodes by their capacitance, so that the switch step that
* spreads from C2 into C1 is not counted as droop
let c1 = 61e-12
let c2 = 2.5e-12
let held_start = (c2*v_start + c1*x_start)/(c1 + c2)
let held_end = (c2*v_end + c1*x_end)/(c1 + c2)
let droop_mv = 1000*abs(held_end - held_start)
let step_mv = 1000*(v_start - v_before)
echo "droop_mv = $&droop_mv"
echo "switch_step_mv = $&step_mv"
echo "vsense_end_v = $&v_sense"
.endc
.end
