Trim DAC steps at the pump bias

* One down source of the pump carries 66 uA (88% of 600 uA over eight
* sources) with its drain near 0.24 V. A bench amplifier holds a copy of that
* source at this point, so that nbias and dacin sit where the pump puts them.
.param iref=66u
.param vdacin=0.24

* supplies and pump bias
Vdd vdd 0 {vdd}
Vlevel level 0 {vdacin}
Iref 0 nref {iref}
XMref nref nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=21.26 nf=1 ad=6.165 as=6.165 pd=43.1 ps=43.1
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
Enbias nbias 0 nref level 1000
.nodeset v(nbias)=0.7

* dacin held at the pump level through a meter
Vmeter level dacin 0

* trim bits from the code, the half bit on its own source
Vcode code 0 0
Bt4 t4 0 V={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bt3 t3 0 V={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bt2 t2 0 V={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bt1 t1 0 V={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bt0 t0 0 V={vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
Vth th 0 0

Xdac t4 t3 t2 t1 t0 th dacin nbias vdd 0 trim_dac

.control
set noaskquit

* sweep every code with the half bit off
dc Vcode 0 31 1
let idac = i(Vmeter)
let lsb = (idac[31] - idac[0])/31
let step = (idac[1,31] - idac[0,30])/lsb
let dnl = step - 1
let codes = vector(32)
let inl = (idac - idac[0])/lsb - codes
let dnl_lsb = maximum(abs(dnl))
let step_min_lsb = minimum(step)
let inl_lsb = maximum(abs(inl))
let lsb_ua = 1e6*lsb
let range_ua = 1e6*(idac[31] - idac[0])
let zero_ua = 1e6*idac[0]
echo "dnl_lsb = $&dnl_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "inl_lsb = $&inl_lsb"
echo "lsb_ua = $&lsb_ua"
echo "range_ua = $&range_ua"
echo "zero_ua = $&zero_ua"

* print each bit alone
let bit0_ua = 1e6*(idac[1] - idac[0])
let bit1_ua = 1e6*(idac[2] - idac[0])
let bit2_ua = 1e6*(idac[4] - idac[0])
let bit3_ua = 1e6*(idac[8] - idac[0])
let bit4_ua = 1e6*(idac[16] - idac[0])
echo "bit0_ua = $&bit0_ua"
echo "bit1_ua = $&bit1_ua"
echo "bit2_ua = $&bit2_ua"
echo "bit3_ua = $&bit3_ua"
echo "bit4_ua = $&bit4_ua"
let x = idac[0]
set zero = "$&x"
set lsbvalue = "$&lsb"
let x = v(vdd)[0]
set vhi = "$&x"

* add the half bit at code 0
alter Vth dc=$vhi
alter Vcode dc=0
op
let half_ua = 1e6*(i(Vmeter) - $zero)
let half_lsb = (i(Vmeter) - $zero)/$lsbvalue
echo "half_ua = $&half_ua"
echo "half_lsb = $&half_lsb"
.endc
.end
