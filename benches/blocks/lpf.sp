Loop filter values

Iin 0 vctrl AC 1
Xlpf vctrl 0 lpf

.control
set noaskquit
echo "running filter ac"
ac dec 10 10 1e10
meas ac vlo find vr(vctrl) at=100
meas ac xlo find vr(xlpf.x) at=100
meas ac ilo find vi(xlpf.x) at=100
let r_kohm = (vlo-xlo)/1000
let c1_pf = -1e12/(2*pi*100*ilo)
let yv = 1/v(vctrl)
let c2v = imag(yv)/(2*pi*frequency)
meas ac c2 find c2v at=1e9
let c2_pf = 1e12*c2
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
.endc
.end
