* Bias mirror output current

vdd vdd 0 {vdd}
iin vdd iin 10u
xb iin ob1 ob2 ob3 vdd 0 bias
vo1 ob1 0 0.6
vo2 ob2 0 1.05
vo3 ob3 0 1.5
.op

.control
run

* output current at 0.6, 1.05 and 1.5 V against the 10 uA input
let i1 = -i(vo1)*1e6
let i2 = -i(vo2)*1e6
let i3 = -i(vo3)*1e6
let vin = v(iin)
let dev_lo = (i1/10 - 1)*100
let dev_hi = (i3/10 - 1)*100
echo "ib_at_0v6_ua = $&i1"
echo "ib_at_1v05_ua = $&i2"
echo "ib_at_1v5_ua = $&i3"
echo "ib_error_low_pct = $&dev_lo"
echo "ib_error_high_pct = $&dev_hi"
echo "iin_voltage = $&vin"
.endc
.end
