Dummy-node buffer loop gain

* supply, bias sinks and input at the control voltage
Vdd vdd 0 {vdd}
Vin in 0 {vcm} AC 1
Vlo lo 0 0

* load a: pump dummy branch, sense capacitors isolated
Ibufa ibufa 0 10u
Icpa icpa 0 10u
Xbufa in da ibufa vdd 0 rrbuf
Vouta cpa 0 {vcm}
Xcpa lo vdd lo vdd cpa da dacina nbiasa icpa vdd 0 cp
Xdaca vdd lo lo lo lo lo dacina nbiasa vdd 0 trim_dac
Xsensea cpa sca vsa vra da lo lo vdd 0 sense

* load b: pump dummy branch and both sense capacitors in reset
Ibufb ibufb 0 10u
Icpb icpb 0 10u
Xbufb in db ibufb vdd 0 rrbuf
Voutb cpb 0 {vcm}
Xcpb lo vdd lo vdd cpb db dacinb nbiasb icpb vdd 0 cp
Xdacb vdd lo lo lo lo lo dacinb nbiasb vdd 0 trim_dac
Xsenseb cpb scb vsb vrb db lo vdd vdd 0 sense

* filter side of the sense switches
Csca sca 0 60p
Cscb scb 0 60p

.control
set noaskquit
echo "running buffer operating point"
op
let offa = 1000*(v(da)-v(in))
let offb = 1000*(v(db)-v(in))
let ibuf = -1e6*i(Vdd)
echo "follower_error_a_mv = $&offa"
echo "follower_error_b_mv = $&offb"

echo "running buffer ac"
ac dec 40 1k 10g

* unity feedback, so the loop gain is h/(1-h) of the closed-loop response
let ta = v(da)/(1-v(da))
let tb = v(db)/(1-v(db))
let ga = db(ta)
let gb = db(tb)
let pa = 180/pi*cph(ta)
let pb = 180/pi*cph(tb)
let fa = 0
let fb = 0
meas ac fa when ga=0 fall=1
meas ac fb when gb=0 fall=1
meas ac pha find pa at=fa
meas ac phb find pb at=fb
meas ac dca find ga at=1e3
meas ac dcb find gb at=1e3
let pma = 180 + pha
let pmb = 180 + phb
let pm = pma
if pmb < pma
  let pm = pmb
end
let fa_mhz = fa/1e6
let fb_mhz = fb/1e6
echo "dc_gain_a_db = $&dca"
echo "crossover_a_mhz = $&fa_mhz"
echo "crossover_b_mhz = $&fb_mhz"
echo "phase_margin_dummy_deg = $&pma"
echo "phase_margin_sense_deg = $&pmb"
echo "phase_margin_deg = $&pm"
.endc
.end
