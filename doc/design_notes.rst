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
    loop, so t_rst was 520 ps against 150 to 250 ps. A loop of the NAND, one
    RC delay cell and a complex gate at each flip-flop brought it to 363 ps
    at tt. The redrawn PFD resets through the detect gate and cell 1 alone,
    with lvt pull-ups, and gives 198.7, 218.0 and 174.2 ps at tt, ss_cold
    and ff_hot (``pfd_timing.sp``).

Reset pulse and calibration pulse could not both meet their budgets
    With the 16 cells passed once, t_w/t_rst is at most about 17 less the
    loop overhead, and the budgets with a t_rst spread of 1.4 to 2 over the
    corners need more. The first redraw gave t_rst 148 to 295 ps. In
    calibration the same 16 cells are now passed twice, rising edge first
    and then falling edge, so t_w/t_rst is 20.6 at tt and t_w is 4.10, 4.62
    and 3.73 ns (``pfd_timing.sp``).

Delay cells slow at ss_cold
    At 1.62 V and -40 C a standard PFET is still off at mid-rail, so the
    cell inverters and the loop pull-ups were slow and t_rst spread 2:1
    between ss_cold and ff_hot. With lvt PFETs (L 0.35 um) the spread is
    1.25 for t_rst and 1.24 for t_w.

Minimum-length PFETs leak at ff_hot
    ``pfet_01v8`` at L 0.15 um leaks 57 nA/um at ff and 85 C, against 4 pA
    at L 0.5 um. Every dynamic node of the PFD flip-flops has a keeper or a
    long-L device, and a set state holds for 94 ns at ff_hot.

PFD input sensed the input slope
    refi from refbuf (64 ps, 20 to 80%) against fb from a logic buffer
    (40 ps) gave 6 ps of normal-mode skew in the old and the new PFD. A
    low-threshold first stage and equal loads on both input pins brought it
    to -1.9 ps at tt, and -6.4 ps remains at ss_cold (``pfd_timing.sp``).
    With mismatch the skew spreads with a sigma of 3.0 ps at tt, against the
    1.5 ps budget, which wider input and flip-flop devices would need.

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
    0.45 V, and the static phase offset was 27 to 31 ps at tt. Two identical
    cross-coupled inverter chains per pair then gave a fixed charge per
    cycle of -2.5, -4.6 and -1.8 fC at tt, ss_cold and ff_hot in normal
    operation against +1.4, +3.4 and +2.2 fC in calibration.

Complementary pump gates one inverter apart broke before make
    In the redrawn PFD, driving upb from one inverter and up from two gave
    -29 fC per cycle at tt. An always-on transmission gate sized to the
    second inverter's delay now drives the complement. What calibration
    leaves, Q_norm - Q_cal t_rst/t_w, is +0.41, +0.47 and +1.63 fC at tt,
    ss_cold and ff_hot (``fixed_charge.sp``), and it moves by about 8 fC
    for 0.5 um of the matching gates, so it must be checked again after
    extraction.

Fixed-charge deck lost its values between plots
    ``fixed_charge.sp`` defined a value with ``let`` after one operating
    point and read it after the next, which opens a new plot, so every run
    was voided. Values kept across plots now go through ``set``.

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
    node. Gear integration ran through, so the whole-circuit bench used it
    at first. The stall came from the internal series-resistance nodes and
    the pulse reference's breakpoints (both below); with them gone the
    trapezoidal rule runs through at every corner, and the whole circuit
    uses it because Gear runs the VCO slower at the same step (see
    "Integration error moved the VCO in the whole circuit").

KLU was slower than the default solver
    On a 50 ns slice of the whole circuit KLU ran for more than ten minutes
    where the default sparse solver took 71 s, so it is not used.

Whole-circuit run stopped at ss_cold
    At ss_cold the whole-synthesizer transient stopped with "timestep too
    small" exactly where the bench reference started its second falling edge
    (48.875 ns), while the same deck ran through at tt and ff_hot. Shifting
    the reference by 0.3 ns moved the stop with it. Adding ``rshunt``,
    raising ``gmin``, ``trtol = 1`` and looser ``abstol`` and ``vntol`` did
    not help. The cause was the devices' internal series-resistance nodes
    together with the pulse's breakpoints; with nrd and nrs at 0 and a sine
    reference the ``pll`` bench runs through at ss_cold (see the two notes
    on them below).

Pump bias had no start-up path
    The pump's cascode bias loop (vbpc through MPRC to nbias, nbias through
    MNB to vbpc) has a zero-current state, and the whole circuit powered up
    into it at tt. A 2 ns supply ramp also pulls ibias up to the supply
    through the up sources' gate capacitance, and the 10 uA input alone
    needs over 100 ns to pull it back. A weak pull-up (MSTP) now holds node
    ``start`` high until MSTN, a mirror of nbias, pulls it low, and while
    ``start`` is high MSTB pulls vbpc down and MSTI pulls ibias down. At the
    conducting point ``start`` sits at 9 to 32 mV and the two pull-downs
    leak at most 0.02 nA. ``bias_startup`` gives 39 to 51 ns over 5 samples
    at tt, ss_cold and ff_hot, and 30 to 57 ns at 1.62 and 1.98 V, -40 and
    85 C. With the path disabled in a scratch copy the bias stays dead at tt
    and ss_cold and settles in 162 ns at ff_hot. ``cp_current`` gives the
    same currents, LSB and trim range as before at all three corners.

Start-up strength set the settling tail
    Pulling ibias down too hard took it below its operating point before
    nbias rose far enough to release the start-up. ibias then recovered
    through the 10 uA diode with a 7 to 11 ns time constant, and the up and
    down currents overshot 3 to 5 times. With MSTI 2 um wide the ss_cold
    figure was 64 ns instead of 48 ns. The sizes come from a sweep at all
    three corners.

Nodeset acted as an initial condition
    Under ``uic`` ngspice starts a transient from the ``.nodeset`` values.
    The nodeset of ``bias_startup``, meant only for the reference operating
    point, started every ramp near the conducting state and moved the
    ss_cold figure from 48 to 66 ns. The deck now scales the nodeset by a
    parameter that the ramps set to zero.

Sense switches starved the pump at ss_cold
    The transmission gates from cpout to vctrl and to vsense were
    standard-threshold devices, 20 and 40 um at L 0.15. At 1.62 V and -40 C
    both devices have almost no overdrive between about 0.7 and 1.1 V, so
    600 uA dropped 200 to 500 mV across the gate and the up source ran out
    of headroom. Through the sense cell the up current moved by 4.1% over
    0.37 to 1.23 V and up minus down by 2.2% of Icp (``cp_current`` at
    ss_cold), and the calibration path left 6.4% after calibration
    (``calpath`` at ss_cold). Both gates are now lvt, nfet 20/0.15 and pfet
    60/0.35, and they stay identical so that calibration sees the current of
    normal operation. In calibration they add 0.23 to 0.32 pF to the sense
    node, against 0.14 to 0.17 pF before (``sense_switch.sp``).

Up cascode could not hold the current at 1.62 V
    The lvt up cascode (300/0.35) has an intrinsic gain of only 8 to 10,
    and its bias left the up sources 0.27 to 0.41 V of drain voltage where
    they need 0.13 to 0.16 V. With the output held directly the up current
    still fell 3% from 0.37 to 1.23 V at 1.62 V and ff_hot, and no fixed
    cascode bias met 2% at both tt and ff_hot. A folded amplifier (MNIU to
    MNMF, about 40 uA) now drives the cascode gate so that the up sources'
    drain follows the reference drain, and the up sources copy MPD at equal
    drain voltage even where the cascode enters triode. Through the lvt
    switches the up current moves by at most 0.74% over 0.37 to 1.23 V at
    1.62 V, and up minus down by at most 0.37% of Icp (``cp_current``). The
    amplifier's loop has 64 to 78 degrees of phase margin at 1.62 to 1.98 V
    over the three corners, checked in a scratch deck that is not part of
    the sign-off. At equal drain voltage the 66.7 um up sources gave 604 uA
    at tt, so they are 66.2 um.

Calibration in the whole circuit ended at the wrong code
    In the whole-synthesizer run at tt the search ends at code 30 where the
    calibration-path bench finds 13 to 17 at the same corner. During the
    pump phases vsense and vref move together by about 18 mV and differ by
    only about 1 mV, so the comparator reads "up won" almost every time.
    The VCO also drifts from 1788 to 1792 MHz during calibration with vctrl
    held, which the short tuning runs do not show because they start from
    an operating point rather than from zero volts. The loop still locks,
    to within 4 ps at the end of the record, but only 1168 ns after
    calibration (``pll`` at tt in the clean-clone run of commit 2da3e25).
    Two causes were found: the pump's cascode bias had powered up into its
    zero-current state, so the pump gave almost no charge during
    calibration ("Pump bias had no start-up path"), and the off bank nodes
    drifted ("Off bank nodes settled for microseconds"). With both fixed the
    whole circuit at tt ends calibration at code 15, where ``calpath`` at
    tt gives 15 and 16 over its samples, and its bias currents are within
    1% of their final values 53.5 ns after the supply, before ``rst_n``
    rises at 120 ns (``pll`` at tt, working-tree run with the bias nodes
    saved).

Internal series-resistance nodes stopped the whole circuit
    Every device carried nrd and nrs of 0.29/W, so each had internal
    source and drain nodes that the extracted netlist will not have. With
    them the whole circuit stopped with "timestep too small" at a pulse
    breakpoint, at such an internal node (48.875 ns, ss_cold). nrd and nrs
    are now 0 on every device. On a 100 ns slice at tt this and the sine
    reference below took the whole circuit from 2.27 to 1.78 CPU-s per
    simulated ns with xtrtol 1.

Pulse reference breakpoints stopped the whole circuit
    With nrd and nrs removed and xtrtol 7 the whole circuit still stopped
    at the pulse reference's second falling breakpoint (48.875 ns at tt,
    trouble node vdd#branch). The bench reference is now a 32 MHz sine
    through 50 ohm, as a crystal oscillator gives, squared by refbuf. It has
    no breakpoints.

Step grid landed on the end time
    With xtrtol 7 the whole circuit's step sits at its limit, and runs with
    a 10 ps limit stopped with a 1.25e-23 s step exactly at the end time
    (60.3 ns and 100 ns slices at tt), and ``buffer_edges.sp`` stopped the
    same way at 19.05 ns with its 2 ps limit. The limits are now 19.3 ps
    and 1.93 ps, which no source breakpoint or end time of the benches is a
    multiple of.

Integration error moved the VCO in the whole circuit
    At a 19.3 ps step limit Gear ran the VCO 1.8% slow (band 3 at 1.1 V, tt:
    1832.7 MHz against 1866.2 MHz at 5 ps) and the trapezoidal rule 0.4%
    slow (1860.5 against 1867.9 MHz). The whole circuit and the VCO runs
    that set its band and preset use the trapezoidal rule with the same
    options, so both carry the same error and the preset still holds.

Whole circuit over its CPU budget
    With the leaner PFD and counter the whole circuit still took 35.6
    CPU-minutes at tt for its 1.87 us record (19.3 ps limit), about 23 ms
    for each of 96,700 time points, three Newton iterations each, most of it
    in device evaluation. A 24.7 ps limit with device bypass took 20.3
    CPU-minutes for the same record. Bypass moves the VCO by +0.11%, as a
    whole circuit with bypass against a preset run without it showed, so
    the tuning runs use it too, and the step makes the trapezoidal rule run
    the VCO about 0.66% slow. The loop settled in 576.8 ns at 19.3 ps and
    in 764.3 ns at 24.7 ps with bypass, where it started 0.227% off instead
    of 0.120% (``pll`` at tt, both runs). In the clean-clone CI run of
    commit 795e082 the whole-circuit transients took 21.9, 22.0 and 25.3
    CPU-minutes at tt, ss_cold and ff_hot, the calibration-path runs 1.8 to
    2.5, and the whole CI 156.6 CPU-minutes, with every core busy. The
    ff_hot transient and about a third of the calibration-path runs are
    above their shares of the budget (24 and 2 CPU-minutes), which the
    model and the planted faults still have to fit beside.
    With the PFD's new input stages and the centred offset sweep (commit
    63f0828, clean-clone CI) the transients took 21.2, 20.5 and 22.7
    CPU-minutes, the calibration-path runs 2.2 to 3.4, and the whole CI
    173.1 CPU-minutes in 37.9 minutes on 8 cores. A second clean-clone CI
    run, of commit 7b85550 with the same circuits and benches and the same
    figures, took 193.6 CPU-minutes in 41.8 minutes, so the CPU time of the
    same work moves by about 12% between runs on this machine, and the
    whole run is at or over the 180 CPU-minutes before the model and the
    faults are added.

Tuning runs read the VCO before its varactor bias settled
    From 0 V the varactor-gate regulator slews vgate for about 150 ns
    (-0.20, 0.34, 0.85 and 1.156 V at 20, 60, 100 and 150 ns; band 3,
    0.69 V, tt). The band and preset search read the frequency 60 to 90 ns
    after such a start, so band 3 read 1791.8 MHz at 0.6 V and 1792.2 MHz
    at 0.8 V. The search now starts each point from the operating point,
    with a nodeset on the varactor gate bias, and reads it 17 to 35 ns
    later, 0.06% above its settled value. Band 4 then rises from 1781.0 MHz
    at 0.8 V to 1808.0 MHz at 1.0 V (tt, trapezoidal rule at 19.3 ps). The
    preset comes from power-up runs instead (see the next note).

Off bank nodes settled for microseconds
    The bottom plates of a switched-off bank are pulled to vdd by a
    0.42/10 um PMOS. The tank swing pumps them through the MIM capacitors,
    and with so weak a pull-up they settled over microseconds. After a
    power-up with vctrl held at 0.69 V the VCO rose from 1773.0 to
    1777.0 MHz between 150 and 770 ns and was still rising (band 3, tt),
    which is the drift during calibration that the first whole-circuit run
    showed. The pull-ups are 0.42/1 um now. The VCO reaches 1780.9 MHz by
    300 ns and stays within 0.01% after that. The whole-circuit bench takes
    its preset from a power-up run of the VCO with its filter and fixture,
    read at the time calibration ends, and aims 0.115% above the target.

VCO coverage was read during start-up
    The ``vco`` bench read each band from 10 to 22 ns after an operating
    point, while the swing was still growing, and after nrd and nrs were
    removed the varactor model's range errors in that operating point
    voided the run. The bench now reads 40 to 62 ns, with a nodeset on the
    varactor gate bias. At tt it gives 1663.9 to 2009.6 MHz and 37.9%
    overlap.

VCO coverage operating point left the varactor model's range at ss_cold
    At ss_cold the first Newton solve of the ``vco`` bench's operating point
    failed, and dynamic gmin stepping took the varactor's charge expression
    through -5895 V, so ngspice printed "out of range for cosh" errors and
    the run was void although it printed 1631.9 to 2038.7 MHz (``vco`` at
    ss_cold, working tree). Nodesets of 1.15 to 1.19 V on the varactor gate
    bias and more Newton iterations did not help. The bench now turns gmin
    stepping off, so a failed first solve goes to source stepping, which
    ramps every source from 0 V and keeps the varactor in range. The three
    corners then give the same frequencies with no error in the log.

Calibration-path offset moved with the simulator tolerance
    With Gear, xtrtol 1, a 97.3 ps step limit and the default reltol of
    1e-3, the offset of tt mismatch sample 1 read -9.4 ps, and -12.2 ps with
    reltol 1e-4 and half the step. A charge integrated by the simulator
    itself (a 1 F capacitor fed with the held source's current) in place of
    the trapezoid sum of the record gave -6.5 and -12.1 ps for the same two
    settings, so the error lies in the solution, not in the post-processing.
    Gear with reltol 2e-5 and a 48.65 ps limit gave -12.6 ps. The trapezoidal
    rule with reltol 1e-4 gave -12.4 ps at a 293 ps limit and -12.3 ps at
    147 ps, and -6.4 ps at reltol 1e-3. The bench now runs the trapezoidal
    rule at a 293 ps limit with reltol 1e-3, and tightens reltol to 1e-4
    from one cycle before the offset cycles to the end of the last one
    (``stop``, ``option``, ``resume`` in one ngspice run). That gives -12.4
    and +0.65 ps for samples 1 and 2, within 0.06 ps of reltol 1e-4
    throughout at half the step (-12.3 and +0.71 ps), and costs 2.7 to 2.8
    CPU-minutes a run against 4.7 to 4.8 with reltol 1e-4 throughout (all
    at tt, samples 1 and 2 of the default seed, scratch copies of the bench
    with only these settings changed, the machine at a load of 2 to 7).

VCO gain at the lock point depended on the step
    The whole-circuit bench found the 1.792 GHz lock at ss_cold in band 3
    at 0.66 V with 59 MHz/V, below the 85 MHz/V at which the loop still
    settles in 1 us. Those figures came from tuning runs at the whole
    circuit's 19.3 ps step, which runs the VCO slow and moves the lock
    point. ``vco_kvco.sp`` reads every band at 13 control voltages with a
    5 ps step and takes the gain at the lock point of each channel: 120.7
    to 139.6 MHz/V at tt, 137.0 to 185.2 MHz/V at ss_cold and 106.6 to
    128.4 MHz/V at ff_hot, with lock points from 0.69 to 0.90 V (``signoff
    sim signoff/blocks.toml vco_kvco`` at each corner, on the schematics of
    commit 3babe1b). The lowest gain, 106.6 MHz/V for 1.728 GHz at ff_hot,
    is 25% above 85 MHz/V. The whole circuit's 24.7 ps step with device
    bypass still runs the VCO about 0.55% slow, so its lock points sit
    higher on the tuning curves than the true ones.

Counter cells were slow to simulate
    Four 83-device 2/3 cells made the counter 332 of the whole circuit's
    850 devices. Cells 2 to 4 are now two single-phase clocked flip-flops
    each (33 devices), and the first cell (38 devices, ``div23_first``) adds
    a separate modout stage held low in reset, because no reset state that
    merges modout and the swallow state gives a first count independent of
    nsel. The first-edge error is within 2 ps of the old counter's at every
    corner (``divider_restart.sp``), and the counter passes nsel 0 to 15 at
    ss_cold and ff_hot (``divider_nsel.sp``).

Single-phase counter stage shared charge with its output
    The first single-phase counter cells put the clocked PMOS of each first
    stage next to the supply. While fin was high and qb fell, the node above
    the logic devices, still at vdd, shared its charge onto xq and lifted it
    to 0.8 V, so yq discharged part way and qb rose again. The counter
    divided by 54 and 46 for nsel 13 and 11 at ss_cold
    (``divider_speed.sp``). The clocked device now sits next to the stage
    output.

Long-channel delay stages lost their swing
    Two 0.27 um inverters matched the delay of div2's four minimum
    synchroniser-clock inverters within 6 ps at every corner, but at ss_cold
    and 3.08 GHz ckd swung only between 0.91 and 1.82 V, so the synchroniser
    never saw a low clock and div2 stayed in reset (``divider_fmax.sp``).
    The four minimum inverters stay.

First counter cell had no speed margin
    The transmission-gate counter divided by 30 instead of 29 at 1.32 GHz
    input at ss_cold (``divider_fmax.sp``), so it met 1.1 GHz with no
    margin. The single-phase cells work to 2.2 GHz there.

div2 synchroniser toggled at the VCO rate
    The precharged second stage of div2's reset synchroniser discharged and
    recharged on every VCO cycle while the divider ran, because its input
    stays high, and div2 drew 147 uA at tt and 1.792 GHz
    (``divider_restart.sp``). A stage that holds while its input stays high
    brought it to 108 uA.

Split trim DAC fingers were no longer binary
    The DAC's units are single devices whose widths (24.52, 12.38, 6.29,
    3.49, 1.897 and 1.056 um) compensate the narrow-width effect, so their
    currents at the pump's bias are binary: 74.5, 37.4, 18.6, 9.32, 4.64
    and 2.33 uA at tt. The first layout splits MU4, MU3 and MU2 into fingers
    of about 3.1 um for a common centroid, and those fingers carry the
    current density of the narrow units. The extracted DAC then gives 62.8,
    31.9, 16.2, 9.28, 4.63 and 2.34 uA, so its range shrinks by 15% and the
    steps at codes 4 and 16 are about half an LSB off (operating points of
    ``cp_current.sp`` at tt with each trim bit alone, on the schematic and
    on the extracted netlist of commit 2bde326's DAC). Schematic and layout
    must share one unit finger, with the bits as 16, 8, 4, 2 and 1 units and
    the half bit as a unit of twice the length, before the DAC's layout can
    replace its schematic.

PFD input stage sensed the reference slope
    Each PFD input entered through a NAND with a 0.42 um PMOS against an
    8 um NMOS, whose low threshold had been set at tt to cancel the slower
    refi edge. With the bench's sine through refbuf, refi has a 180 to
    190 ps edge against 45 to 80 ps on fb, and the up clock moved by
    -11.6 ps at ss_cold and +22.4 ps at ff_hot against the down clock.
    ``calpath`` gave q_norm of +0.9, -8.4 and +12.5 fC and offsets of
    -1.4, +13.5 and -19.3 ps at tt, ss_cold and ff_hot without mismatch.
    ``fixed_charge.sp`` drives refbuf with a 0.5 ns pulse and did not show
    it (0.41, 0.47 and 1.63 fC left after calibration); a scratch copy with
    the sine gave 0.55, -7.64 and +11.80 fC. Each input now enters through
    its own lvt inverter (8/0.35 n, 14/0.5 p) and a 4/2 inverter. With the
    sweep centred (next note) ``calpath`` leaves q_norm - q_cal t_rst/t_w
    of 0.25, 0.10 and 1.39 fC and offsets of -0.33, -0.30 and -2.58 ps at
    tt, ss_cold and ff_hot without mismatch, and t_rst and t_w do not move
    (scratch runs of the working tree on commit 254bd9f). The fixed-charge
    deck still leaves 2.84 fC at ss_cold with its pulse reference, and
    2.61 fC with the sine, where ``calpath`` leaves 0.1 to 0.6 fC; the two
    benches differ in the sense switches, the dummy buffer and the held
    voltage, and the difference is not explained yet.

Mid-supply input threshold did not remove the slope
    An inverter whose DC threshold sits within 3 mV of mid-supply at all
    three corners (2/0.45 n, 2.2/0.45 lvt p) still delayed the slow refi
    edge 24 to 30 ps more than the fast fb edge, because a weak stage
    conducts through both devices during a slow ramp. The 8/14 lvt stage
    gives -1.4, 0.0 and -3.0 ps between a refbuf and a logic_buf edge at
    tt, ss_cold and ff_hot. A half-size stage (4/7, then 1/2) left 3.2 to
    3.7 ps and gave -4.7 fC at tt (``calpath``).

Calibration-path sweep missed zero delay
    ``calpath`` timed refbuf and the fb driver without the PFD on their
    pins. The new input stage adds about 80 fF to each pin, refi crossed
    about 42 ps later against fb, and the offset steps landed at -83 and
    -33 ps at tt. The charge is not linear over that span (548 against
    657 uA per unit delay), so q_norm read -2.7 fC where a sweep centred on
    zero gives +0.2 fC. The lead probe now carries a PFD on both pins.

Stronger up-pair drivers moved the fixed charge
    Tripling the up and upb drivers (24/27) to speed the up pair's heavy
    gates changed what calibration leaves to -20.4 fC at ss_cold and
    -3.1 fC at ff_hot (fixed-charge deck with the sine reference), so the
    drivers were kept. The up pair's gate load is about four times the
    down pair's.

Mismatch still sets the offset at ff_hot
    With the systematic part removed, ten mismatch samples at ff_hot gave
    offsets from -16.3 to +8.8 ps, two of them beyond 10 ps, with a q_norm
    sigma of 3.6 to 4.6 fC (``calpath`` with the centred sweep, seeds 1 and
    2 with five samples each, scratch runs). Calibration trims only the
    current difference, so an edge-time difference of the PFD's two paths
    passes to the offset almost whole. The flip-flop and driver devices must
    grow until that sigma is about 3 ps.

Trim DAC weights held only at tt
    The widths that made the single-device DAC binary at tt (24.52 to
    1.056 um) do not hold at the other corners. The DAC alone at the pump's
    bias (``trim_dac_steps.sp``) gave a worst step error of 0.04 LSB at tt
    but 0.50 LSB at ss_cold and 0.44 LSB at ff_hot, and a half bit of 0.50,
    0.42 and 0.57 LSB. Every bit is now a count of one unit device, and the
    step error is 0.003 LSB or less at every corner without mismatch.

Short DAC units missed half an LSB under mismatch
    With 1.9/0.5 um units the DAC was binary, but 20 mismatch samples at tt
    gave a worst step error of 0.09 to 0.84 LSB, six of them above half an
    LSB, and its LSB was 0.77, 0.67 and 0.86% of Icp at tt, ss_cold and
    ff_hot (``trim_dac_steps.sp``, ``cp_current.sp``). At the same current
    a 2.62/1.5 um unit gives 0.02 to 0.29 LSB over 20 samples at each
    corner on the extracted layout, and an LSB of 0.77, 0.77 and 0.78%.
    The larger gate area on nbias slows the pump's start-up by 1.5 to 13 ns
    (``bias_startup`` without mismatch).

A unit of twice the length is not half a unit
    At the pump's bias a 1.9/1.0 um device carries 0.87, 0.99 and 0.81 of a
    1.9/0.5 um unit at tt, ss_cold and ff_hot. Two units in series carry
    0.48, 0.49 and 0.47, so the half bit is two units in series: 0.465,
    0.473 and 0.461 LSB on the extracted layout.

Calibration-path run over its CPU share
    A ``calpath`` run took 1.48 CPU minutes at tt on an idle core and 2.2 to
    3.4 minutes with every core busy, against 2 minutes a run in the CPU
    budget. Its lock search is about a quarter of that and its transient the
    rest. The pump-current windows after the offset now run at xtrtol 7,
    which cut the transient by about 18% (72 to 59 s at tt side by side) and
    left trim code, offset and q_norm unchanged at tt, ss_cold and ff_hot.
    after_pct moved by up to 0.10% and before_pct by up to 0.06%. The same
    looser truncation error during calibration ended the search one code
    higher at tt (16.5 against 15.5, where reltol 1e-4 throughout gives
    15.5), so calibration and the offset keep trtol 1. Shorter VCO runs in
    the lock search (28 or 30 ns against 38 ns) moved the lock voltage by 14
    to 19 mV at tt because the tank had not settled, so they were not taken
    (scratch runs without mismatch on the working tree of dd3c5fe).

Start-up deck read the pump's devices by name
    ``bias_startup.sp`` timed six branch currents read as device currents
    inside the pump. An extracted pump has renumbered devices, so the deck
    now reads four currents at the pump's pins: the bias input, the supply
    pin, the ground pin and the trim DAC's drain. With the trapezoidal rule
    these pin currents rang after the supply breakpoint at the 400 ns check
    and read 400 ns at ss_cold, so the deck integrates with Gear. On the
    schematic the pin deck gives 56.7 and 58.8 ns at tt and ss_cold, against
    50.7 and 58.7 ns from the device currents. With the pump's extracted
    netlist it gives 71.8, 82.3 and 63.0 ns at tt, ss_cold and ff_hot
    (scratch runs without mismatch on the working tree of 0d34196). A slow
    branch of a few microamperes moves the pin totals by less than 2%, so a
    partial start-up of such a branch alone would pass this deck.

Extracted pump moved the fixed charge
    With the pump's extracted netlist in place of its schematic (PFD, DAC
    and the rest from schematics), ``calpath`` at tt without mismatch gave
    an offset of +7.63 ps against -0.32 ps, q_norm of -5.07 fC against
    +0.21 fC and t_rst of 180.9 ps against 200.9 ps (scratch run on the
    working tree of 0d34196). The wiring on the steering gates slows the
    edges that the PFD's drivers deliver, and the up and down pairs are
    loaded differently. The PFD's drivers and complement gates must be
    balanced again against the extracted pump before the offset row can be
    judged on extracted netlists.

Extracted pump had a device for every cascode finger
    Magic extracts every finger as its own transistor. With MPC drawn as
    thirty 10 um fingers and MNC as sixteen, the pump's extracted netlist
    held 112 transistors against 43 in the schematic. MPC is now eight
    fingers of 37.5 um and MNC eight fingers of 20 um, each as wide as its
    reference MNDC, and the netlist holds 82 transistors. cp_net_change moved
    by less than 0.002 points at any corner. The steering switches keep their
    10 um and 6 um fingers, because a wider finger contacted at one end adds
    poly delay to the switch edges that an extraction without resistance does
    not show. In ``calpath`` at tt without mismatch, run side by side with the
    schematic on a loaded machine, the extracted pump still took 10 to 22%
    more CPU time.

PFD mismatch sat in the flip-flop's second stage and first driver
    ``pfd_sensitivity.sp`` raises each PFD threshold by 10 mV in turn and
    weights the change of q_norm - q_cal t_rst/t_w by the device's own
    threshold sigma, which the continuous models give as delvto alone. Summed
    in quadrature that was 1.85 fC (3.1 ps) at tt and 3.80 fC (6.3 ps) at
    ss_cold. At ss_cold the ku pull-ups MSBUP1 and MSBDP1 (30% of the
    variance) and the H inverters (32%) led, because a standard-threshold
    PFET has little overdrive at 1.62 V and -40 C; the x1 reset pull-downs
    MYUN1 and MYDN1 gave 11%, the X stage 9% and the input stages 6%.
    ``calpath`` with mismatch left on in the PFD alone gave -6.2 to +3.8 ps
    at tt. The ku pull-up, the X and Y stages and H are now 2.5 to 4 times
    wider at the same length, cell 1 is three times stronger on a
    resistor of the same RC, and the detect gate is stronger, which keeps
    t_rst at 184, 221 and 161 ps (``pfd_timing.sp``).

Wider C inverters moved the fixed charge
    Doubling the C inverters and their transmission gates along with H left
    q_norm - q_cal t_rst/t_w at -3.1 and +3.7 fC at ss_cold and ff_hot
    without mismatch (``calpath``), against +0.10 and +1.39 fC before. C, T
    and F keep their sizes and only H grows, which gives -0.27, -0.70 and
    +1.18 fC.

Offset sweep centred with another mismatch draw
    ``calpath`` takes the refi-to-fb lead from the lock run, whose elements
    come in another order, so with mismatch its refbuf gets another
    threshold draw. On the 32 MHz sine the refbuf delay spreads with a sigma
    of about 74 ps, so the offset cycles of tt sample 1 ran with fb 358 and
    308 ps early instead of 25 ps either side of zero, and the offset came
    from an extrapolation over 330 ps. The samples whose sweep missed zero
    by 200 to 480 ps gave the offsets of 12 to 26 ps, and t_rst read the up
    pulse when fb led and the down pulse, about 50 ps longer, when fb
    lagged, which made the 202 to 277 ps spread at ss_cold. The lead must
    be timed in the calibration-path deck itself.

rrbuf offset above its budget
    rrbuf offset has a sigma of 3.87 mV at tt over 10 samples, against 5 mV
    at 3 sigma. A 10 mV dummy offset moves q_norm by 2.65 fC in the
    sensitivity deck, so the buffer adds about 1.0 fC (1.7 ps) of offset
    sigma, against 1.7 ps at 3 sigma in the budget.

Control-language index trap
    In an ngspice control block ``@m.$dev[delvto]`` reads the bracket as an
    index into the variable dev, prints "extra wildcard values ignored" and
    then crashes ngspice. The sensitivity deck keeps the bracket in a
    variable of its own (``@m.$dev$par``).
    The offset sweep of ``calpath`` is now centred with a 26 ns run of its
    own deck before calibration. Without mismatch it gives +1.27 ps at tt
    (scratch run of this tree).

PFD wiring roughly doubles the reset width
    The drawn PFD gives t_rst of 341.8, 429.9 and 288.1 ps at tt, ss_cold
    and ff_hot, against 184.3, 221.3 and 160.7 ps on the schematic
    (``pfd_layout_timing.sp``, no mismatch), and t_w of 6.20, 7.48 and
    5.46 ns. Every node of the reset loop carries 7 to 29 fF of wiring (x1
    28.5, detb 19.1, xu 18.9, qu 13.5 fF) against gate loads of about 5 to
    20 fF. With the wiring capacitors removed from the extracted netlist the
    same deck gives 200.3 ps and 4.27 ns at tt, so the devices match the
    schematic. The layout must be made compact, and the loop sized with its
    wire loads, before the drawn PFD can meet 150 to 250 ps.

Delay cells routed through track channels
    In the first PFD layout the delay cells were joined through metal2
    tracks and metal3 columns, which put 17 to 23 fF on each chain node and
    made t_w 10.9 ns against 4.10 ns. Each cell is now one column, an
    inverter standing on its resistor, which leaves 3 to 7.5 fF on a chain
    node and gives t_w of 6.30 ns at tt.

Extracted 0.35 um resistors use another model
    Magic extracts the delay cells' 0.35 um poly resistors as
    ``sky130_fd_pr__res_high_po_0p35``, about 5.04 kOhm for L = 4 um at tt
    from the model cards, against 4.55 kOhm for the schematic's
    ``res_high_po``. The keeper's ten 5 um pieces come to about 61.5 kOhm
    against 46.4 kOhm. The schematic should use the 0p35 device so that
    both views agree.

Short multi-finger gates got contacts at both ends
    For fingers shorter than 0.185 um the kit's generator puts every other
    gate contact at the bottom, even with botc = 0, so the pump's gate bar
    landed across the middle of the 0.15 um down switches (Magic met1.2 and
    met1.6). MNO and MNY are drawn as four single-finger cells each, which
    LVS merges back to W = 24 um.

Tall pump sources broke the latch-up rules
    With only a ring around each row, the 66 um up sources and the short
    devices between track bundles lay more than 15 um from a tap (LU.2 and
    LU.3, 90 places). Tap strips inside the rows, placed symmetrically,
    fixed it. A strip with the transistor contact's 0.06 um surround failed
    licon.7, so its ends have 0.12 um.

Operating point of the resized PFD stalled in gmin stepping
    With the resized PFD, the operating point of most ``calpath`` samples
    fails dynamic gmin, true gmin and source stepping before the transient
    operating point converges. In one tt sample this took 132 s of the
    26 ns input probe and about as much again in the main run, and that
    sample used 8.46 CPU minutes against 2.4 to 3.2 for the others (CI run
    of e920529). With ``gminsteps=0 srcsteps=0`` that probe converged at
    once in 5.8 s with the same refbuf and fb delays, but in the next CI run
    (eb2137a) the transient operating point then failed with "timestep too
    small" in 6 of the 30 samples, so the stepping is back to its default.
    The PFD's operating point still needs a cure, for example nodesets on
    the flip-flop states that the clear input sets.

Lock at tt slowed with the resized PFD and the unit DAC
    In the CI run of e920529 the whole circuit at tt locked in 889.3 ns,
    against 639.3 ns before the PFD was resized and the DAC rebuilt (CI run
    of 63f0828), and at ss_cold in 795.1 ns against 638.8 ns, while ff_hot
    improved from 702.0 to 545.7 ns. At tt the first error after calibration
    was 221 ps, the error overshot to -149 ps about 300 ns after calibration
    and then decayed with a time constant of about 350 ns, close to R C1,
    to -16.9 ps at the end of the record. The start offset was 0.1226%
    against 0.1127%. With fb through the copy of refbuf (81fbce5) the first
    error at tt is -64 ps and the loop locks in 608.1 ns, and in 670.1 and
    545.8 ns at ss_cold and ff_hot (scratch ``pll`` runs without mismatch),
    which points to the late first edge as most of the cause; the overshoot
    was not studied further.

Counter's output stage gave fb a slow edge
    ``calpath`` drove fb from a logic_buf, but in the chip the counter's
    2/1 um modout inverter in div23_first drove the PFD's fb pin. With that
    stage in the deck (f55c5ac), fb rose in 467 ps (20 to 80%) at ss_cold
    and 367 ps at tt against 239 and 245 ps on refi, and the offset after
    calibration was -10.9 ps at ss_cold and -3.3 ps at tt without mismatch.
    The PFD's input inverters delay a slow edge more than a fast one, and
    calibration trims only the current difference. fb now passes through a
    copy of refbuf in pll_core, so both PFD inputs are driven by the same
    6/3 um output stage (81fbce5). fb rises in 179, 133 and 115 ps at
    ss_cold, tt and ff_hot, and the offset is -0.2, +0.04 and -1.8 ps
    without mismatch, and -3.7 to +5.7, -4.4 to +5.0 and -7.2 to +2.4 ps
    over 10 samples (scratch ``signoff sim`` runs of ``calpath``). refi
    stays slower, 239 to 258 ps, because refbuf's first stage follows the
    sine. A refbuf of four stages on both inputs matched the two edges
    within 8 ps with offsets of +1.4, +0.3 and -1.7 ps, but shortened
    t_rst to 213, 168 and 141 ps, below the 150 ps end of its budget at
    ff_hot, so the buffer keeps two stages. On the drawn PFD, pump and DAC
    the slow edge had hidden most of the extracted fixed charge at tt: with
    fb through refbuf the offset there was +13.7 to +25.2 ps over 10 samples
    (next entry). The whole circuit
    with the drawn PFD, pump and DAC locks at ss_cold in 482.5 ns, and from
    the schematics in 670.1 ns. The drawn-block runs used a copy of
    ``signoff/devsyn.toml`` with ``[[cell]]`` entries for pfd and cp added.

Drawn pump and PFD left a charge that calibration does not see
    With the drawn PFD, pump and DAC and fb through the copy of refbuf,
    ``calpath`` gave +21.0 ps at tt and +18.4 ps at ff_hot without
    mismatch, against +0.04 ps at tt on the schematics (q_norm -12.4 fC at
    tt; ``signoff sim`` of ``signoff/drawn.toml`` on the blocks of c05d505).

    Cause in the pump. A scratch deck drove the pump alone with ideal,
    complementary gate edges of 60 ps, the outputs held at 0.8 V. The
    extracted pump left -11.9 fC per up-and-down pulse that did not scale
    with the width, against -0.5 fC on its schematic. Removing all the
    capacitors that touch up, upb, dn or dnb from the extracted netlist gave
    -0.9 fC, and removing only three of them gave -0.04 fC: up beside vgc
    (2.46 fF), dnb beside dacin (3.32 fF) and upb onto dacin (1.63 fF). Each
    gate edge kicks a bias net of high impedance. That net then recovers
    over nanoseconds and moves charge through the cascode, whichever switch
    is on. The gate track of up ran next to vgc's in the cascode row, and
    the column of dnb stood next to the column of dacin. In ``cp.tcl`` the
    switch-gate tracks now come first, next to the devices, with the row's
    supply track beside them. Their columns sit between the two supply
    columns, with an empty slot between up and upb and between dnb and dn.
    The pump alone then gives -0.49 fC, and no switch gate couples more than
    0.22 fF onto a bias net (upb onto vbpc).

    Cause in the PFD. With the pump mended, the drawn blocks gave +5.5,
    -5.3 and +3.6 ps at tt, ss_cold and ff_hot without mismatch. On the
    layout of attempt 2 below, removing every wiring capacitor of the
    extracted PFD gave +2.6, +1.7 and -2.5 ps, and removing only the
    couplings between signal nets gave +7.0, +5.5 and +1.3 ps. So the PFD's
    wiring, which slows its edges by 1.5 to 2.3 times, moves the balance of
    the up and down pulses at the pump's switches differently at each
    corner. The drivers had been balanced on the schematic alone. On that
    layout the up output rose in 119 ps (20 to 80%) at tt and 169 ps at
    ss_cold, against 52 and 74 ps on the schematic.

    Attempts, each run at tt, ss_cold and ff_hot without mismatch
    (scratch ``signoff sim`` runs, 10 samples where given):

    1. Pump mended, PFD as drawn: +5.5, -5.3 and +3.6 ps.
    2. PFD gate row moved between the up and down paths, delay chain at the
       bottom (qd 18.7 to 14.8 fF): +4.1, -7.5 and +2.5 ps. At ss_cold, 8
       samples gave -5.0 to -12.4 ps.
    3. Output drivers rebalanced on both views at once. The offsets of
       both views at three corners were taken from finite differences of
       six driver scales, each by 1.3, applied to the netlists. One
       regularised least-squares step gave up 12/7.8, up pre-drivers 4.4/2.2
       and 1.3/2.6, down 36/4.4 (from 8/9, 5/2.5, 1.5/3 and 20/6). Two
       taps were added for the latch-up rule. Drawn: +0.3, -4.7 and -1.3 ps.
       Schematic: +0.04, +1.9 and -1.1 ps. At ss_cold the drawn blocks gave
       -1.6 to -13.7 ps over 9 samples. A second step from new finite
       differences made things worse at ff_hot (-11 and -16 ps), because
       the offset is far from linear in the driver sizes, so it was not
       taken.
    4. Complementary pump columns parted by the empty slot (up-upb 9.7 to
       5.8 fF): +1.7, -3.3 and -0.4 ps. Over 10 samples: -0.5 to -16.6 ps
       at ss_cold and -10.5 to +4.4 ps at ff_hot.
    5. PFD devices 0.7 um apart, with a column pitch of 0.9 um (from 1.0 and
       1.2 um), 81.0 by 95.9 um: +3.4, -0.9 and +0.5 ps. Over 10 samples:
       -2.3 to +8.1 ps at tt, -5.1 to +3.3 ps at ss_cold and -7.8 to
       +4.2 ps at ff_hot, within 10 ps at every corner and sample. The
       schematics gave -4.7 to +5.1, -2.1 to +8.3 and -7.2 to +0.9 ps.

    The last state is ea9e410. ``signoff/drawn.toml`` now judges the offset
    row on the drawn PFD, pump and DAC, and ``make check`` runs it. The
    whole circuit on the drawn PFD, pump and DAC locks at ss_cold in
    670.1 ns with a start offset of 0.1076% (scratch ``pll`` run on
    ea9e410).

    What it costs. Where the offset balance now sits, the mismatch spread
    is larger on the drawn blocks than on the schematics, with a sigma of
    3.2 to 4.1 ps against 2.6 to 3.2 ps. The margin is 1.9 ps at tt. The
    slower falling edges of the new drivers widen the pulses at
    mid-supply. On the schematic PFD, t_rst in ``pfd_layout_timing.sp`` is
    206.7, 253.9 and 180.8 ps, against 184.3, 221.3 and 160.7 ps before, so
    it goes past the 250 ps end of its budget at ss_cold. The drawn PFD's
    t_rst, 363.3, 461.9 and 306.4 ps, stays pending with the compact
    layout that would shorten it. The whole circuit on the schematics locks
    in 795.6, 701.3 and 733.2 ns at tt, ss_cold and ff_hot, against 608.1,
    670.1 and 545.8 ns before (CI runs of 4857f7f and 53b143d). The first
    error after calibration is now 333, 605 and 135 ps, where it was -64 ps
    at tt before. That slowing was not studied further. The CI run of
    4857f7f gave the drawn-block figures of attempt 5 again over the same
    samples.

Offset read from a straight line through fb steps far apart
    Up to ea9e410, ``calpath`` took the offset as the zero of a straight
    line through the net charge per cycle at fb steps 25 ps either side of
    zero delay. The charge bends with the delay, and the loop locks where
    the charge itself is zero. On the schematics at ff_hot (sample 2 of the
    CI run of 250f277) the slope is
    0.70 fC/ps over the lowest two of steps from -20 to +20 ps and
    0.51 fC/ps over the highest two. The bench's input probe also timed
    refbuf's first edge after the operating point, which at ff_hot comes
    about 11 ps after its steady edges, so the steps sat up to 11 ps off
    zero delay. On the drawn PFD, pump and DAC at ff_hot without mismatch
    the old reading gave +0.45 ps and the zero of the charge is at
    -3.44 ps (scratch runs on the blocks of ea9e410).

    The bench now takes the zero between the two fb steps that bracket it
    (``rising_zero``, tested on a bent curve on which a line through
    +-25 ps misses by more than 4 ps), one cycle a step; one settling and
    two measured cycles a step gave the same zero within 0.01 ps. The probe
    runs four cycles with the logic out of reset and times the last. The
    bench prints the line through the outermost steps as
    ``line_offset_ps``. With eleven steps 4 ps apart from -20 to +20 ps
    (250f277), ``calpath`` took 2.29 to 3.67 CPU-minutes a run on the drawn
    blocks and 1.36 to 1.99 on the schematics, against 1.51 to 1.93 and
    0.86 to 1.24 before, and the whole CI 181.3 CPU-minutes against the
    budget of 180 (CI runs of 250f277 and 4857f7f). Every other step of
    those 60 runs, 8 ps apart, moved the zeros by at most 0.15 ps, and the
    error of the line between neighbours falls as the square of their
    spacing. The steps are now -20, -10, -6, -2, +2, +6, +10 and +20 ps,
    4 ps apart across the limit (c38ab2d).

    With this reading the drivers of ea9e410 gave, over 10 samples, -4.19
    to +5.75, -5.44 to +2.91 and -10.28 to -0.05 ps at tt, ss_cold and
    ff_hot on the drawn blocks, and -8.17 to +1.83, -2.48 to +7.34 and
    -10.83 to -2.79 ps on the schematics. One sample of each view missed
    10 ps at ff_hot (scratch ``signoff run`` of ``signoff/drawn.toml`` and
    ``signoff sim`` of ``calpath``). The drivers had been balanced from
    finite differences of the line's figure (entry above, attempt 3).

    Finite differences of the new figure, each driver pair scaled by 1.3 on
    the netlists without mismatch, in ps at tt, ss_cold and ff_hot, drawn
    then schematic:

    =================== ======================= =======================
    Devices scaled      Drawn                   Schematic
    =================== ======================= =======================
    MFUP, MFUBP         +0.94, +3.10, +0.87     +0.95, +5.15, +0.21
    MFUN, MFUBN         -1.39, -4.60, -0.19     -0.35, -2.93, +1.26
    MFDP, MFDBP         -1.15, +0.93, -7.62     -3.91, -3.32, -7.29
    MFDN, MFDBN         +0.06, -0.73, +2.50     +0.91, +0.13, +1.66
    =================== ======================= =======================

    The pre-driver inverters and transmission gates (MCU, MCD, MTU, MTD)
    moved ss_cold on the drawn blocks by 12 to 18 ps, or out of the steps.
    Only the down drivers' NMOS raises ff_hot on both views with small moves
    at the other corners. Without mismatch the bases were +1.31, -1.07 and
    -3.44 ps drawn and -3.65, +1.14 and -6.42 ps schematic. With that NMOS
    scaled by 1.6 the netlists gave +1.23, -2.47, +1.10 and -2.61, +1.11,
    -4.02 ps, and scaled by 2.0 they gave +0.95, -3.42, +2.63 and -2.91,
    +0.63, -3.32 ps, which puts ff_hot nearest zero on both views.

    Attempt 1. MFDN and MFDBN from 4.4 to 8.7 um on the schematic and the
    layout, three fingers of 2.9 um in the same place; the PFD stays 81.02
    by 95.90 um with DRC and LVS clean. With the eleven steps the drawn
    blocks gave -4.43 to +7.89, -8.83 to +6.19 and -3.17 to +5.38 ps at
    tt, ss_cold and ff_hot over 10 samples, and the schematics -6.81 to
    +2.17, -2.98 to +6.73 and -7.47 to +0.08 ps (CI run of 250f277). With
    the eight steps they give -4.37 to +7.90, -8.92 to +6.36 and -3.21 to
    +5.47 ps drawn and -6.76 to +2.11, -2.95 to +6.73 and -7.46 to
    +0.12 ps schematic (CI run of c38ab2d), within 10 ps at every corner
    and sample.

    What it costs. The drawn blocks keep 1.08 ps of margin at ss_cold. The
    stronger down drivers pull dn low sooner, so the down pulse at the
    crossings narrows from 312.7 to 295.4 ps at ss_cold, while t_rst moves
    by under 0.2 ps on both views. The whole circuit on the schematics locks
    in 608.1, 482.5 and 702.0 ns at tt, ss_cold and ff_hot (CI run of
    c38ab2d). ``calpath`` now takes 1.67 to 2.27 CPU-minutes a run on the
    drawn blocks and 1.10 to 1.82 on the schematics, and the whole CI 139.1
    CPU-minutes (same run).
