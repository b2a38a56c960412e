Pump bias start-up from a supply ramp

.param ramp=2n
.param seeded=1

* ramp the supply and the bias input together from zero
* The last supply point puts a time step on the 400 ns check.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} {ramp+400n} {vdd})
Iin vdd iin dc 10u pwl(0 0 {ramp} 10u)

* hold the control voltage and the pump output
Vctrl vctrl 0 0.8
Vout out 0 0.8

* place the pump with its bias, trim DAC and dummy buffer
* The steering inputs sit in the PFD's idle state (up and dn low) and the trim
* takes 10000, both from the ramped supply. The VCO's bias output goes to the
* supply in place of the VCO.
xbias iin vdd ib_cp ib_buf vdd 0 bias
xcp 0 vdd 0 vdd out dummy dacin nbias ib_cp vdd 0 cp
xdac vdd 0 0 0 0 0 dacin nbias vdd 0 trim_dac
xbuf vctrl dummy ib_buf vdd 0 rrbuf

* seed the conducting state for the reference operating point only
* With uic, ngspice starts a transient from the nodeset values, so the ramps
* set them to zero, where uic would start anyway.
.nodeset v(xcp.vbpc)={seeded*(vdd-0.9)} v(nbias)={seeded*0.7}
+ v(ib_cp)={seeded*(vdd-1.1)} v(xcp.nbiasc)={seeded*1.0}

.control
set branches = ( ref nbias vbpc nbiasc up dn )
set speeds = ( fast slow )
set ramps = ( 2n 10u )
set steps = ( 1n 20n )

* take the reference currents from the conducting operating point
echo "finding the conducting operating point"
op
let ref_ref = abs(@m.xcp.xmpd.msky130_fd_pr__pfet_01v8[id])
let ref_nbias = abs(@m.xcp.xmpr.msky130_fd_pr__pfet_01v8[id])
let ref_vbpc = abs(@m.xcp.xmnb.msky130_fd_pr__nfet_01v8[id])
let ref_nbiasc = abs(@m.xcp.xmpb.msky130_fd_pr__pfet_01v8[id])
let ref_up = abs(@m.xcp.xmpc.msky130_fd_pr__pfet_01v8_lvt[id])
let ref_dn = abs(@m.xcp.xmnc.msky130_fd_pr__nfet_01v8[id])
set refplot = $curplot

* compare the start-up current left there with the branch it feeds
let leak_vbpc = abs(@m.xcp.xmstb.msky130_fd_pr__nfet_01v8[id])
let leak_ibias = abs(@m.xcp.xmsti.msky130_fd_pr__nfet_01v8[id])
let leak_pct = 100*leak_vbpc/ref_vbpc
let x = 100*leak_ibias/ref_ref
if x > leak_pct
  let leak_pct = x
end
let x = 1e9*(leak_vbpc + leak_ibias)
echo "startup_leak_na = $&x"
echo "startup_leak_pct = $&leak_pct"

* ramp the supply fast, then slowly
set settle = 0
foreach run 1 2
  set speed = $speeds[$run]
  set ramp = $ramps[$run]
  set step = $steps[$run]
  let tstop = $ramp + 500n
  echo "ramping the supply in $ramp"
  alterparam ramp = $ramp
  alterparam seeded = 0
  reset

  * save only the branch currents here, because reset clears the save list
  save @m.xcp.xmpd.msky130_fd_pr__pfet_01v8[id] @m.xcp.xmpr.msky130_fd_pr__pfet_01v8[id]
  save @m.xcp.xmnb.msky130_fd_pr__nfet_01v8[id] @m.xcp.xmpb.msky130_fd_pr__pfet_01v8[id]
  save @m.xcp.xmpc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcp.xmnc.msky130_fd_pr__nfet_01v8[id]
  tran 1n $&tstop 0 $step uic
  let tfinal = $ramp
  let tcheck = tfinal + 400n

  let i_ref = abs(@m.xcp.xmpd.msky130_fd_pr__pfet_01v8[id])
  let i_nbias = abs(@m.xcp.xmpr.msky130_fd_pr__pfet_01v8[id])
  let i_vbpc = abs(@m.xcp.xmnb.msky130_fd_pr__nfet_01v8[id])
  let i_nbiasc = abs(@m.xcp.xmpb.msky130_fd_pr__pfet_01v8[id])
  let i_up = abs(@m.xcp.xmpc.msky130_fd_pr__pfet_01v8_lvt[id])
  let i_dn = abs(@m.xcp.xmnc.msky130_fd_pr__nfet_01v8[id])

  * time each branch into its 2% band
  foreach b $branches
    let current = i_$b
    let ref = {$refplot}.ref_$b
    let low = 0.9*ref
    let err = abs(current/ref - 1)
    meas tran last_{$speed}_$b when err=0.02 cross=last

    * A current held at zero outside 1 ns around the check time rises through
    * 90% only if it is above 90% there. For a dead bias this measure fails,
    * and the settle time that needs it voids the run.
    let probe = current*(time ge tcheck - 1n)*(time le tcheck + 1n)
    meas tran alive_{$speed}_$b when probe=$&low rise=1

    let x = 500
    let alive = alive_{$speed}_$b
    if alive > 0
      let t = last_{$speed}_$b
      let x = 1e9*(t - tfinal)
    end
    if x < 0
      let x = 0
    end
    let final = err[length(err)-1]
    if final > 0.02
      echo "branch $b is still outside 2% at the end of the $speed ramp"
      let x = 500
    end
    echo "settle_{$speed}_{$b}_ns = $&x"
    if x > $settle
      set settle = "$&x"
    end
  end
end

* print figures
foreach b $branches
  let x = 1e6*{$refplot}.ref_$b
  echo "ib_{$b}_ua = $&x"
end
echo "settle_ns = $settle"
.endc
.end
