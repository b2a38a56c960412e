Sense switch charge into vctrl when cal changes

.param vc=0.8
.param dv=0

* supply, held control voltage and held sense node
Vdd vdd 0 {vdd}
Vctl vctrl 0 {vc}
Vsen vsense 0 {vc+dv}
Vref vref 0 {vc}
Vdum dummy 0 {vc}
Vrst rst 0 0

* calibration from 10 to 40 ns, cpout loaded only by its wire
Vcal cal 0 PWL(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
cw_cpout cpout 0 20f

Xsense cpout vctrl vsense vref dummy cal rst vdd 0 sense

* second cell in calibration with both capacitors floating after a reset, then
* the same charge into each, so that the difference shows what cpout adds to Csense
Vctl2 vctrl2 0 {vc}
Vdum2 dummy2 0 {vc}
Vcal2 cal2 0 {vdd}
Vrst2 rst2 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
Isen2 0 vsense2 PULSE(0 100u 45n 0.1n 0.1n 1n 1)
Iref2 0 vref2 PULSE(0 100u 45n 0.1n 0.1n 1n 1)
cw_cpout2 cpout2 0 20f
Xsense2 cpout2 vctrl2 vsense2 vref2 dummy2 cal2 rst2 vdd 0 sense

.option method=gear
.control
set noaskquit

* switch over with cpout and vsense at the same voltage
echo "switching with vsense at vctrl"
tran 2p 70n
meas tran q_rise integ i(Vctl) from=9n to=35n
meas tran q_fall integ i(Vctl) from=39n to=65n
let x = 1e15*q_rise
set inject_rise = "$&x"
let x = 1e15*q_fall
set inject_fall = "$&x"

* compare the steps of the two floating nodes, each given 100 uA for 1.1 ns
meas tran vs_before find v(vsense2) at=44n
meas tran vs_after find v(vsense2) at=55n
meas tran vr_before find v(vref2) at=44n
meas tran vr_after find v(vref2) at=55n
let x = 1e15*110e-15*(1/(vs_after - vs_before) - 1/(vr_after - vr_before))
set sense_added = "$&x"

* switch back with vsense 130 mV above vctrl, as after the largest decision
echo "switching with vsense 130 mV above vctrl"
alterparam dv=0.13
reset
tran 2p 70n
meas tran q_dump integ i(Vctl) from=39n to=65n
let dump_fall_fc = 1e15*q_dump

echo "inject_rise_fc = $inject_rise"
echo "inject_fall_fc = $inject_fall"
echo "dump_fall_fc = $&dump_fall_fc"
echo "sense_added_ff = $sense_added"
.endc
.end
