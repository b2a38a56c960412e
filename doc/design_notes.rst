Design notes
============

Each entry is a failure met while the circuits were designed, with its cause
and the fix. Figures name the bench and corner that gave them.

Pump mirror ratio drifted over corners
    The first pump reference was a 2 um NMOS feeding wide output devices. It
    was centred at tt but the down current moved by -13.5% at ss_cold and
    +9.2% at ff_hot (``cp_current.sp``), because narrow and wide devices do
    not ratio across corners in these models. The reference is now one
    instance identical to a down-source instance.

Per-finger current depends on nf
    In this kit a device with nf = 2 or 106 carries 10 to 28% more or less
    current per finger than nf = 1 at the same width per finger. Every
    matched device uses nf = 1, and wide devices are built from a few
    separate wide instances, which also gives each its own mismatch draw.

Pump built of unit fingers was slow to simulate
    With 106 separate unit fingers the pump and DAC held 225 devices and the
    calibration-path bench took 4.4 CPU minutes for 0.9 us. Six and eight
    wide instances per source brought the pump to 34 devices and the bench to
    2.9 minutes.

PFD reset loop too slow for t_rst
    The first PFD put a mux, a reset NAND and an inverter chain in the reset
    loop, so t_rst was 520 ps against 150 to 250 ps. The loop is now the
    NAND, one RC delay cell and a complex gate at each flip-flop, and t_w
    takes 16 more of the same RC cells. t_rst is 363 ps at tt
    (``pfd_timing.sp``) and still misses its budget.

Up and down pulses differ in width
    The pump's up and down switch lines carry unequal gate loads, so the
    pulses that reach the pump differ by about 21 ps at tt. This fixed
    charge is not removed by the calibration and ended the search 2 LSB low
    (``cp_mismatch`` at tt, 0.8 V).

Sense reset switches were off at ss_cold
    At ss_cold and 0.8 V the standard-threshold reset switches of the sense
    and reference capacitors had no overdrive, so charge left on vsense
    before calibration was never cleared. The first decision read "up won"
    and every later one "down won", so the code stayed at 10000
    (``cp_mismatch`` at ss_cold). The reset switches are lvt devices now.

Steering pairs broke before they made
    The PFD drove upb and dnb through a transmission gate and an inverter
    but up and dn through two inverters, so the paths differed in delay and
    the difference changed sign between tt and ss_cold. At dn turn-on the
    down pair broke before it made and its steering node fell from 0.75 to
    0.45 V, and the static phase offset was 27 to 31 ps at tt (``spo``).
    Each pair now comes from two identical cross-coupled inverter chains,
    and make-before-break is set only by the final stages' strengths. The
    fixed charge per cycle is -2.5, -4.6 and -1.8 fC at tt, ss_cold and
    ff_hot in normal operation and +1.4, +3.4 and +2.2 fC in calibration
    (``fixed_charge.sp``), and ``spo`` gives 5.5 ps at tt.

Fixed-charge deck lost its trim
    ``fixed_charge.sp`` re-ran the pump after ``alterparam`` and ``reset``,
    which put the trim sources back to zero, so the pump ran with 530 uA
    down against 600 uA up and every fixed-charge figure was about 20 fC
    off. The deck now stores the trim levels and applies them again after
    each reset.

Comparator remembered its last decision
    A NAND latch straight on the StrongARM outputs gave about 2.3 mV of
    hysteresis. Inverters between the two now leave about 0.1 mV.

Varactor C-V curve centred below the tuning range
    With the varactor gates on the tank (average 0.72 to 0.78 V) and the
    wells on vctrl, the capacitance changed mostly for vctrl 0.3 to 0.6 V,
    so above 0.8 V the bands were flat and at ss_cold adjacent bands did not
    overlap (-55%, ``vco``). The gates are now AC-coupled through MIM
    capacitors and biased from a diode that tracks the corners.

Varactor gate bias drifted for a microsecond
    With the gates AC-coupled through 5 pF and biased through 31 kohm from a
    diode fed by 10 uA, the tank's start-up pulled the gate bias down by
    about 0.12 V and it recovered over more than 1 us. The frequency fell by
    1.2% between 40 ns and 1 us (``vco_drift.sp``, band 4, 0.8 V, tt), which
    broke the filter preset and the lock. The gate resistors are now 1 kohm
    and a one-stage regulator with a 210 uA pass device holds the gate bias
    at the diode voltage. The drift is 28, 23 and 39 ppm at tt, ss_cold and
    ff_hot.

Single-step VCO bias mirror started too slowly
    A 1:250 mirror from the 10 uA input slewed the tail gate so slowly that
    start-up at tt took over 200 ns. A two-step mirror (10 uA to 100 uA to
    2.5 mA) fixed it.

VCO did not start at ss_cold
    With a 40 um NMOS and 160 um PMOS pair the tank did not start from noise
    alone at ss_cold. The pair is 60 and 240 um.

Whole-circuit operating point failed
    The operating point of the whole synthesizer did not converge (gmin and
    source stepping failed on a varactor node) and the transient operating
    point that ngspice fell back to ran for over ten minutes. The whole-circuit
    bench now starts from zero volts with a 2 ns supply ramp (``uic``), the
    tank and the filter preset given as initial conditions.

Filter's C1 started empty in the whole-circuit run
    Starting from zero volts leaves every node without an initial condition
    at 0 V, and C1 inside the filter was one of them. The preset fixture held
    vctrl while C1 charged through R (494 ns time constant), and when the
    fixture let go, vctrl fell from 0.71 to 0.22 V within 70 ns. The
    comparator then saw its inputs at 0.22 V, decided "up won" every time
    and set the code to 11111, and the loop never locked (``pll`` at tt).
    The bench now gives C1's node the preset as well.

Trapezoidal integration stalled at edges
    The whole circuit stopped with "timestep too small" at 49 ns on a bias
    node. Gear integration runs through, so the whole-circuit bench and the
    VCO tuning runs that set its preset use it.

KLU was slower than the default solver
    On a 50 ns slice of the whole circuit KLU ran for more than ten minutes
    where the default sparse solver took 71 s, so it is not used.

Whole-circuit run stops at ss_cold (open)
    At ss_cold the whole-synthesizer transient stops with "timestep too
    small" exactly where the bench reference starts its second falling edge
    (48.875 ns), while the same deck runs through at tt and ff_hot. Shifting
    the reference by 0.3 ns moves the stop with it. Adding ``rshunt``,
    raising ``gmin``, ``trtol = 1`` and looser ``abstol`` and ``vntol`` did
    not help. The cause is not found yet, so the ``pll`` bench gives no
    figure at ss_cold.

Pump bias finds a dead state at ss_cold (open)
    In some mismatch samples at ss_cold the calibration-path bench's
    operating point puts the pump's bias input near 0 V, so the pump gives
    almost no current and the bench stops ("a pump current has the wrong
    sign"). The pump's bias chain needs a start-up path.

Pump path switch starves the up current at ss_cold and 1.1 V
    At 1.62 V and -40 C the transmission gate from cpout to vctrl has
    almost no overdrive at 1.1 V, so the up source loses headroom and its
    current falls by 5.5% from 0.5 to 1.1 V. The mismatch after
    calibration is 6.5% there against 3% (``cp_mismatch`` at ss_cold without
    mismatch). The switch needs
    lvt devices of larger width.

Calibration in the whole circuit ends at the wrong code (open)
    In the whole-synthesizer run at tt the search ends at code 30 where the
    calibration-path bench finds 13 to 17 at the same corner. During the
    pump phases vsense and vref move together by about 18 mV and differ by
    only about 1 mV, so the comparator reads "up won" almost every time.
    The VCO also drifts from 1788 to 1792 MHz during calibration with vctrl
    held, which the short tuning runs do not show because they start from
    an operating point rather than from zero volts. The loop still locks,
    to within 4 ps at the end of the record, but only 1168 ns after
    calibration (``pll`` at tt in the clean-clone run of commit 2da3e25).
