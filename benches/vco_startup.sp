VCO start-up from tank noise
* Band 7 at 0.5 V has the least loop-gain margin: every bank switch is in the tank,
* the coil's parallel resistance falls with frequency squared, and the varactors
* sit in their lossy transition region.

* supply ramp and bias, the bias fixture follows the supply
Vdd vdd 0 pwl(0 0 1n 0 2n {vdd})
Vbuf vdd_buf 0 pwl(0 0 1n 0 2n {vdd})
Ibias ibias 0 pwl(0 0 1.5n 0 2.5n 10u)

* control voltage and band pins
Vctrl vctrl_src 0 0.5
Rctrl vctrl_src vctrl 1k
Vband2 band2_src 0 pwl(0 0 1n 0 2n {vdd})
Rband2 band2_src band2 1k
Vband1 band1_src 0 pwl(0 0 1n 0 2n {vdd})
Rband1 band1_src band1 1k
Vband0 band0_src 0 pwl(0 0 1n 0 2n {vdd})
Rband0 band0_src band0 1k

* oscillator, buffer and its loads
Xvco vctrl band2 band1 band0 vp vn ibias vdd 0 vco
Xbuf vp vn ck ckb lo_p lo_n vdd_buf 0 vco_buf
Cdiv ck 0 10f
Cdummy ckb 0 10f
Clo_p lo_p 0 50f
Clo_n lo_n 0 50f

* Inject the tank's own thermal noise as a seeded random current, because trnoise
* cannot be seeded. 4kT/Rp with Rp near 220 ohm gives 8.7 pA/rtHz, so 2 uA rms at
* 10 ps steps (50 GHz bandwidth).
Inoise vp vn dc 0 trrandom(2 10p 0 2u 0)

.control
set num_threads=1
save vp vn vdd
tran 5p 200n

* settled amplitude and the supply at 90 %
let vd = v(vp) - v(vn)
let amp = -1
let tsupply = -1
let tswing = -1
meas tran amp max vd from=170n to=200n
meas tran vsupply max v(vdd)
let target = 0.9 * vsupply
meas tran tsupply when v(vdd)=$&target rise=1
let target = 0.9 * amp
meas tran tswing when vd=$&target rise=1

if amp > 0.1 and tsupply > 0 and tswing > tsupply
  let startup = (tswing - tsupply) * 1e9
  let amp_mv = amp * 1000
  echo settled differential amplitude $&amp_mv mV
  echo startup_ns = $&startup
else
  echo no start-up within 200 ns
end
.endc
.end
