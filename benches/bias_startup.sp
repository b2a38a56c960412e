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
* supply in place of the VCO. The currents are read at the pump's pins,
* because an extracted pump has no device names to probe.
xbias iin vdd ib_cp ib_buf vdd 0 bias
Vref ib_cp ib_cp_pin 0
Vsupply vdd vdd_cp 0
Vground vss_cp 0 0
Vdac dacin_cp dacin 0
xcp 0 vdd 0 vdd out dummy dacin_cp nbias ib_cp_pin vdd_cp vss_cp cp
xdac vdd 0 0 0 0 0 dacin nbias vdd 0 trim_dac
xbuf vctrl dummy ib_buf vdd 0 rrbuf

* seed the conducting state for the reference operating point only
* With uic, ngspice starts a transient from the nodeset values, so the ramps
* set them to zero, where uic would start anyway.
.nodeset v(xcp.vbpc)={seeded*(vdd-0.9)} v(nbias)={seeded*0.7}
+ v(ib_cp)={seeded*(vdd-1.1)} v(xcp.nbiasc)={seeded*1.0}

* Gear integration, because the trapezoidal rule rings in the pin currents
* after the supply breakpoint at the check time and crossed the 2% band there.
.option method=gear
.control
set branches = ( ref supply ground dac )
set speeds = ( fast slow )
set ramps = ( 2n 10u )
set steps = ( 1n 20n )

* take the reference currents from the conducting operating point
echo "finding the conducting operating point"
op
let ref_ref = abs(i(vref))
let ref_supply = abs(i(vsupply))
let ref_ground = abs(i(vground))
let ref_dac = abs(i(vdac))
set refplot = $curplot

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

  * save only the pin currents here, because reset clears the save list
  save i(vref) i(vsupply) i(vground) i(vdac)
  tran 1n $&tstop 0 $step uic
  let tfinal = $ramp
  let tcheck = tfinal + 400n

  let i_ref = abs(i(vref))
  let i_supply = abs(i(vsupply))
  let i_ground = abs(i(vground))
  let i_dac = abs(i(vdac))

  * time each current into its 2% band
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
      echo "current $b is still outside 2% at the end of the $speed ramp"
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
