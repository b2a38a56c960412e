VCO tuning curves and gain at the lock point
* supply and bias, as in the band search runs
Vdd vdd 0 {vdd}
Iib vdd ibias 10u

* band and control voltage, 0 is the top band
.param b2=0 b1=0 b0=0 vc=0.8
Vctrl vctrl 0 {vc}
Vband2 band2_src 0 {b2*vdd}
Rband2 band2_src band2 1k
Vband1 band1_src 0 {b1*vdd}
Rband1 band1_src band1 1k
Vband0 band0_src 0 {b0*vdd}
Rband0 band0_src band0 1k

* oscillator with its bias, buffer and divider load
Xbias ibias ib_vco ib_cp ib_buf vdd 0 bias
Rcp vdd ib_cp 100k
Rbuf vdd ib_buf 100k
Xvco vctrl band2 band1 band0 vp vn ib_vco vdd 0 vco
Xbuf vp vn ck ckb lo_p lo_n vdd 0 vco_buf
Xdiv2 ck vdd half vdd 0 div2
Cckb ckb 0 8f
Clo_p lo_p 0 50f
Clo_n lo_n 0 50f

* Start each point from the operating point with a nodeset near the varactor
* gate bias, because the varactor model leaves its range from a poor guess.
* The tank starts from a small imbalance.
.nodeset v(xvco.vgate)=1.18 v(xvco.gate_vp)=1.18 v(xvco.gate_vn)=1.18 v(xvco.vref)=1.19
.ic v(vp)={vdd / 2 + 0.05} v(vn)={vdd / 2 - 0.05}
.option noinit

* Skip gmin stepping, which takes the varactor model out of its range.
.option gminsteps=0

.control
set num_threads=1
save vp vn
let points = 13
let freq = vector(8 * points)
let settle = 0
let ok = 1

* sweep every band over the control range
let k = 0
foreach band 0 1 2 3 4 5 6 7
  let b2 = floor($band / 4)
  let b1 = floor(($band - 4 * b2) / 2)
  let b0 = $band - 4 * b2 - 2 * b1
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  foreach vc 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10
    alterparam vc = $vc
    reset
    tran 5p 62n 0 5p

    * The swing and with it the frequency settle over about 40 ns, so
    * count 30 periods after that and compare the two halves.
    let vd = v(vp) - v(vn)
    let ta = -1
    let tm = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=40n
    meas tran tm when vd=0 rise=16 td=40n
    meas tran tb when vd=0 rise=31 td=40n
    let f = 0
    if ta > 0 and tm > ta and tb > tm
      let f = 30 / (tb - ta) / 1e6
      let change = abs(15 / (tb - tm) - 15 / (tm - ta)) / (f * 1e6) * 1e6
      if change > settle
        let settle = change
      end
    else
      let ok = 0
    end
    let freq[k] = f
    echo band $band at $vc V: $&f MHz
    destroy all
    let k = k + 1
  end
end

* For each channel, keep the band nearer the target at 0.8 V of the two that
* bracket it, as the band search does. Interpolate the lock voltage, and the
* gain there between the slopes of the 50 mV steps at their midpoints.
let middle = 6
let kvco_min = 1e6
let kvco_max = 0
let lock_min = 10
let lock_max = 0
foreach channel 1728 1792 1856
  let target = $channel
  let low = -1
  let b = 0
  repeat 8
    if freq[b * points + middle] >= target
      let low = b
    end
    let b = b + 1
  end
  if low < 0 or low > 6
    let ok = 0
    echo channel $channel MHz is outside the bands at 0.8 V
  else
    let chosen = low
    let above = freq[low * points + middle] - target
    let below = target - freq[(low + 1) * points + middle]
    if below < above
      let chosen = low + 1
    end
    let lock = -1
    let gain = 0
    let j = 0
    repeat 12
      let fa = freq[chosen * points + j]
      let fb = freq[chosen * points + j + 1]
      if fa <= target and fb > target
        let step = j + (target - fa) / (fb - fa)
        let lock = 0.5 + 0.05 * step
        let gain = (fb - fa) / 0.05
        let base = chosen * points + j
        if step < j + 0.5 and j > 0
          let before = (fa - freq[base - 1]) / 0.05
          let gain = before + (gain - before) * (step - j + 0.5)
        end
        if step >= j + 0.5 and j < 11
          let after = (freq[base + 2] - fb) / 0.05
          let gain = gain + (after - gain) * (step - j - 0.5)
        end
      end
      let j = j + 1
    end
    if lock < 0
      let ok = 0
      echo channel $channel MHz: band $&chosen does not reach it
    else
      echo channel $channel MHz: band $&chosen locks at $&lock V with $&gain MHz/V
      let kvco_min = min(kvco_min, gain)
      let kvco_max = max(kvco_max, gain)
      let lock_min = min(lock_min, lock)
      let lock_max = max(lock_max, lock)
    end
  end
end

if ok = 1
  echo kvco_min_mhz_per_v = $&kvco_min
  echo kvco_max_mhz_per_v = $&kvco_max
  echo lock_min_v = $&lock_min
  echo lock_max_v = $&lock_max
  echo settle_ppm = $&settle
else
  echo a point did not oscillate or a channel has no lock point
end
.endc
.end
