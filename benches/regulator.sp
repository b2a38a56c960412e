Regulator loop gains: VCO varactor gate and pump cascode

* supply, bias and band as in the band search runs
Vdd vdd 0 {vdd}
Iib vdd ibias 10u
Vctrl vctrl 0 0.8
Vb2 band2 0 0
Vb1 band1 0 {vdd}
Vb0 band0 0 {vdd}
Xbias ibias ib_vco ib_cp ib_buf vdd 0 bias
Rcp vdd ib_cp 100k
Rbuf vdd ib_buf 100k

* oscillator with its buffer load
Xvco vctrl band2 band1 band0 vp vn ib_vco vdd 0 vco
Xbuf vp vn ck ckb lo_p lo_n vdd 0 vco_buf
Cckb ckb 0 8f
Clo_p lo_p 0 50f
Clo_n lo_n 0 50f

* The regulator follows vref at unity gain, so a test signal forced onto
* vref through a large capacitor gives the closed-loop response h and the
* loop gain h/(1-h), with the real varactor and tank load on vgate.
Vtest test 0 dc 0 ac 1
Ctest test xvco.vref 1

* pump with the up current steered to its output, DAC at mid-code
Ipump vdd ibias_cp 10u
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vout cpout 0 0.8
Vdummy dummy 0 0.8
Xcp up upb dn dnb cpout dummy dacin nbias ibias_cp vdd 0 cp
Xdac vdd 0 0 0 0 0 dacin nbias vdd 0 trim_dac

* The cascode amplifier holds pu1 at pd1, so a test signal forced onto pd1
* gives its loop gain in the same way.
Vtest_cp test_cp 0 dc 0 ac 1
Ctest_cp test_cp xcp.pd1 1

* start the operating point near the tank bias, where the varactor model stays in range
.nodeset v(vp)=0.8 v(vn)=0.8 v(xvco.gate_vp)=1.15 v(xvco.gate_vn)=1.15 v(xvco.vgate)=1.15 v(xvco.vref)=1.15

.control
set noaskquit
let worst_vco = 1000
let worst_pump = 1000
foreach vc 0.5 0.8 1.1
  echo "running both loops at vctrl and pump output $vc V"
  alter Vctrl dc = $vc
  alter Vout dc = $vc
  op
  let offset_mv = 1000*(v(xvco.vgate) - v(xvco.vref))
  let pump_offset_mv = 1000*(v(xcp.pu1) - v(xcp.pd1))
  echo "follower_error_mv = $&offset_mv"
  echo "pump_follower_error_mv = $&pump_offset_mv"
  ac dec 40 10k 10g

  * varactor-gate regulator
  let h = v(xvco.vgate)/v(xvco.vref)
  let loop = h/(1 - h)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac crossover when gain=0 fall=1
  meas ac phase_at find phase at=crossover
  meas ac dc_gain find gain at=1e4
  let margin = 180 + phase_at
  let crossover_mhz = crossover/1e6
  echo "crossover_mhz = $&crossover_mhz"
  echo "dc_gain_db = $&dc_gain"
  echo "margin_deg = $&margin"
  if margin < worst_vco
    let worst_vco = margin
  end

  * pump cascode amplifier
  let h_cp = v(xcp.pu1)/v(xcp.pd1)
  let loop_cp = h_cp/(1 - h_cp)
  let gain_cp = db(loop_cp)
  let phase_cp = 180/pi*cph(loop_cp)
  meas ac crossover_cp when gain_cp=0 fall=1
  meas ac phase_at_cp find phase_cp at=crossover_cp
  meas ac dc_gain_cp find gain_cp at=1e4
  let margin_cp = 180 + phase_at_cp
  let crossover_cp_mhz = crossover_cp/1e6
  echo "pump_crossover_mhz = $&crossover_cp_mhz"
  echo "pump_dc_gain_db = $&dc_gain_cp"
  echo "pump_margin_deg = $&margin_cp"
  if margin_cp < worst_pump
    let worst_pump = margin_cp
  end
  destroy all
end

* report the worst of both loops
let worst = worst_vco
if worst_pump < worst
  let worst = worst_pump
end
echo "vco_phase_margin_deg = $&worst_vco"
echo "pump_phase_margin_deg = $&worst_pump"
echo "phase_margin_deg = $&worst"
.endc
.end
