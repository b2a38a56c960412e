Corner crossings
================

The sign-off corners pair slow devices with the low supply, -40 °C and high
R and C (ss_cold), and fast devices with the high supply, 85 °C and low R and
C (ff_hot). The specification's ranges also allow these conditions to cross.
Before the corners count as closed, the shortest testbench of every block is
run once at four such crossings. These runs are not part of CI, and signoff
judges none of their figures. Each figure is read against what its deck shows
as working and against the specification's row where one applies.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - R and C
   * - ``ss_cold``
     - ss
     - 1.62 V
     - -40 °C
     - high
   * - ``ff_hot_1v62``
     - ff
     - 1.62 V
     - 85 °C
     - low
   * - ``ss_rc_low``
     - ss
     - 1.8 V
     - 27 °C
     - low
   * - ``ff_rc_high``
     - ff
     - 1.8 V
     - 27 °C
     - high

``ss_cold`` has the conditions of the sign-off corner of that name, which runs
only the sign-off benches. ``ff_hot_1v62`` is ff_hot with the supply at its low
end and keeps the low R and C of ff_hot. The two passive crossings run at
1.8 V and 27 °C, so that only the skew between passives and devices differs
from tt. The poly resistors have a positive temperature coefficient, so R
reaches further at the ends of the temperature range, which is shown for the
loop filter under Findings.

Running the crossings
---------------------

Run every deck at every crossing with::

   make crossings JOBS=2

The target netlists the schematics and calls ``signoff sim`` on
``signoff/crossings.toml``. ``JOBS`` is the number of parallel runs and
defaults to every core, so keep it at 2 while CI runs on the same machine. On
2 cores the target takes about 13 minutes (26 CPU-minutes). Each run's deck
and log are placed in ``build/signoff/crossings/spec/BENCH/CORNER/``. The
buffer deck takes its input level ``vcm`` from the command line, so a second
call runs it at 0.5, 0.8 and 1.1 V into ``build/signoff/crossings/buffer/``.
The target fails if any run fails, after both calls have finished.

To repeat one deck at one crossing, use for example::

   signoff sim signoff/crossings.toml comparator --corner ss_cold

The configuration does not include the locked limits, because they would add
the tt and ff_hot corners. Its one row, on the filter resistor, has no limit.
signoff refuses a deck that ignores the corner's supply unless a row gives the
reason, and the loop filter has no supply.

Decks
-----

A block works at a crossing when its deck shows the condition below. The
conditions are the block budgets of the plan (Devsyn architecture, section
Blocks and ports) and, where marked, the specification's rows. The CPU time is
one run at tt on one thread (``signoff sim`` at tt on commit 795e082, working
tree). Where a block had two decks, the shorter one was taken: ``sense_hold``
over ``sense_switch`` (55 s), ``divider_speed`` over ``divider_fmax`` (467 s)
and ``divider_nsel`` (683 s), and ``bias_mirror`` for the mirror, with
``bias_startup`` added for the pump's self-biased loop.

.. list-table::
   :header-rows: 1
   :widths: 18 18 8 56

   * - Block
     - Deck
     - CPU at tt (s)
     - Works when
   * - refbuf, logic_buf
     - ``blocks/buffer_edges.sp``
     - 7.5
     - refi edges (20 to 80%) are below 100 ps, and logic_buf switches its
       50 fF load.
   * - pfd
     - ``blocks/pfd_timing.sp``
     - 51
     - Nothing passes while cleared, t_rst is 150 to 250 ps, t_w is 3 to 5 ns
       and the up/down skew is within 1.5 ps.
   * - cp, trim_dac
     - ``blocks/cp_current.sp``
     - 4.6
     - Each current is near 600 uA and moves by at most 2% over 0.37 to
       1.23 V, up minus down changes by at most 1.5% of Icp, and the raw
       mismatch lies well inside the trim range.
   * - cp bias loop
     - ``bias_startup.sp``
     - 4.2
     - ``settle_ns`` is at most 100 ns (specification).
   * - sense
     - ``blocks/sense_hold.sp``
     - 2.9
     - vctrl droops by less than 1 mV over 470 ns.
   * - comparator
     - ``blocks/comparator.sp``
     - 7.3
     - The offset search converges inside its ±30 mV bracket, and the
       decision takes less than 10 ns.
   * - lpf
     - ``blocks/lpf.sp``
     - 0.4
     - R, C1 and C2 are printed. C2 is the filter's own capacitor, and the VCO
       control node adds the rest of the 2.5 pF.
   * - vco
     - ``vco_startup.sp``
     - 54
     - The tank starts within 200 ns (specification).
   * - VCO regulator, pump cascode amplifier
     - ``regulator.sp``
     - 8.9
     - Both phase margins are at least 60 degrees (specification).
   * - rrbuf
     - ``buffer.sp``
     - 4.8 for each level
     - The phase margin is at least 60 degrees at each level (specification).
   * - bias
     - ``blocks/bias_mirror.sp``
     - 0.4
     - Each output copies the 10 uA input.
   * - div2, div23_first, div23
     - ``blocks/divider_speed.sp``
     - 92
     - At 2.2 GHz div2 divides by 2 and the counter by 54 and 58.
   * - rst_retime
     - ``blocks/divider_restart.sp``
     - 202
     - ``restart_ok`` is 1, the first fb edge lands within 0.5 ns of the
       reference edge after release, and every ratio is exact.
   * - vco_buf
     - ``blocks/vco_buf.sp``
     - 12
     - ``vco_buf_ok`` is 1: the buffer draws at most 1.2 mA with 50 fF on
       each LO pin, every output reaches within 10% of both rails, and div2
       divides ck by 2.

Results
-------

Every figure below comes from ``make crossings JOBS=2`` on commit 2bde326,
working tree, with the schematics as committed. All 48 runs and the 12 buffer
runs completed without an ngspice error.
The vco_buf figures come from a later run of the same configuration,
``signoff sim -j 2 signoff/crossings.toml vco_buf`` on commit 44974b8,
working tree, after its deck was added. The smallest margin there is the LO
high level at ss_cold, 1.564 V of 1.62 V.

ss_cold
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 16 50 16

   * - Block
     - Deck
     - Figures
     - Result
   * - refbuf, logic_buf
     - buffer_edges
     - refi rise 76.2 ps, fall 46.9 ps, logic_buf rise 101.9 ps, fall 68.8 ps
     - works
   * - pfd
     - pfd_timing
     - t_rst 218.0 ps (down pulse 277.1 ps), t_w 4.62 ns, skew -6.40 ps
     - fails (skew, down pulse)
   * - cp, trim_dac
     - cp_current
     - up 597.1 uA, down 596.5 uA, spread 0.14% and 0.43%, net change
       0.24%, mismatch 0.10%, trim -12.4% to +11.1%
     - works
   * - cp bias loop
     - bias_startup
     - settles in 58.7 ns
     - works
   * - sense
     - sense_hold
     - droop 0.002 mV
     - works
   * - comparator
     - comparator
     - offset 0.08 mV, decision 0.53 ns
     - works
   * - lpf
     - lpf
     - R 8.83 kohm, C1 68.7 pF, C2 1.29 pF
     - works
   * - vco
     - vco_startup
     - start-up 86.8 ns, amplitude 243 mV
     - works
   * - VCO regulator, pump amplifier
     - regulator
     - phase margin 89.3 and 70.0 degrees
     - works
   * - rrbuf
     - buffer
     - phase margin 88.3 to 92.0 degrees
     - works
   * - bias
     - bias_mirror
     - outputs -0.92% to +1.93% from 10 uA
     - works
   * - div2, div23_first, div23
     - divider_speed
     - divides by 2, 54 and 58 at 2.2 GHz
     - works
   * - rst_retime
     - divider_restart
     - first edge 0.318 ns late, ratios exact
     - works
   * - vco_buf
     - vco_buf
     - 0.537 mA, lo_p 1.564 V high, lo_p rise 136.8 ps, ck duty 54.2%
     - works

ff_hot_1v62
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 16 50 16

   * - Block
     - Deck
     - Figures
     - Result
   * - refbuf, logic_buf
     - buffer_edges
     - refi rise 56.7 ps, fall 49.9 ps, logic_buf rise 68.1 ps, fall 63.3 ps
     - works
   * - pfd
     - pfd_timing
     - t_rst 194.7 ps (down pulse 275.9 ps), t_w 4.29 ns, skew -2.04 ps
     - fails (skew, down pulse)
   * - cp, trim_dac
     - cp_current
     - up 596.8 uA, down 599.6 uA, spread 0.74% and 1.08%, net change
       0.37%, mismatch -0.46%, trim -11.9% to +12.3%
     - works
   * - cp bias loop
     - bias_startup
     - settles in 55.3 ns
     - works
   * - sense
     - sense_hold
     - droop 0.049 mV
     - works
   * - comparator
     - comparator
     - offset 0.10 mV, decision 0.35 ns
     - works
   * - lpf
     - lpf
     - R 7.14 kohm, C1 54.2 pF, C2 1.02 pF
     - works
   * - vco
     - vco_startup
     - start-up 49.8 ns, amplitude 471 mV
     - works
   * - VCO regulator, pump amplifier
     - regulator
     - phase margin 73.4 and 67.2 degrees
     - works
   * - rrbuf
     - buffer
     - phase margin 81.4 to 83.0 degrees
     - works
   * - bias
     - bias_mirror
     - outputs -0.69% to +1.66% from 10 uA
     - works
   * - div2, div23_first, div23
     - divider_speed
     - divides by 2, 54 and 58 at 2.2 GHz
     - works
   * - rst_retime
     - divider_restart
     - first edge 0.265 ns early, ratios exact
     - works
   * - vco_buf
     - vco_buf
     - 0.710 mA, lo_p 1.581 V high, lo_p rise 118.0 ps, ck duty 52.0%
     - works

ss_rc_low
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 16 50 16

   * - Block
     - Deck
     - Figures
     - Result
   * - refbuf, logic_buf
     - buffer_edges
     - refi rise 59.6 ps, fall 47.6 ps, logic_buf rise 76.2 ps, fall 65.2 ps
     - works
   * - pfd
     - pfd_timing
     - t_rst 219.4 ps (down pulse 270.1 ps), t_w 3.95 ns, skew -2.80 ps
     - fails (skew, down pulse)
   * - cp, trim_dac
     - cp_current
     - up 607.2 uA, down 609.6 uA, spread 0.06% and 0.79%, net change
       0.29%, mismatch -0.39%, trim -12.0% to +11.8%
     - works
   * - cp bias loop
     - bias_startup
     - settles in 58.0 ns
     - works
   * - sense
     - sense_hold
     - droop 0.013 mV
     - works
   * - comparator
     - comparator
     - offset 0.07 mV, decision 0.44 ns
     - works
   * - lpf
     - lpf
     - R 6.81 kohm, C1 54.2 pF, C2 1.02 pF
     - works, R outside the loop budget (see Findings)
   * - vco
     - vco_startup
     - start-up 46.4 ns, amplitude 538 mV
     - works
   * - VCO regulator, pump amplifier
     - regulator
     - phase margin 76.0 and 66.2 degrees
     - works
   * - rrbuf
     - buffer
     - phase margin 82.2 to 84.2 degrees
     - works
   * - bias
     - bias_mirror
     - outputs -0.82% to +1.67% from 10 uA
     - works
   * - div2, div23_first, div23
     - divider_speed
     - divides by 2, 54 and 58 at 2.2 GHz
     - works
   * - rst_retime
     - divider_restart
     - first edge 0.249 ns early, ratios exact
     - works
   * - vco_buf
     - vco_buf
     - 0.701 mA, lo_p 1.729 V high, lo_p rise 129.8 ps, ck duty 51.1%
     - works

ff_rc_high
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 16 50 16

   * - Block
     - Deck
     - Figures
     - Result
   * - refbuf, logic_buf
     - buffer_edges
     - refi rise 49.4 ps, fall 43.4 ps, logic_buf rise 58.8 ps, fall 52.5 ps
     - works
   * - pfd
     - pfd_timing
     - t_rst 181.1 ps (down pulse 234.4 ps), t_w 4.33 ns, skew -0.75 ps
     - works
   * - cp, trim_dac
     - cp_current
     - up 592.1 uA, down 595.7 uA, spread 0.05% and 0.68%, net change
       0.34%, mismatch -0.60%, trim -11.8% to +12.4%
     - works
   * - cp bias loop
     - bias_startup
     - settles in 45.7 ns
     - works
   * - sense
     - sense_hold
     - droop 0.008 mV
     - works
   * - comparator
     - comparator
     - offset 0.08 mV, decision 0.30 ns
     - works
   * - lpf
     - lpf
     - R 9.23 kohm, C1 68.7 pF, C2 1.29 pF
     - works, R outside the loop budget (see Findings)
   * - vco
     - vco_startup
     - start-up 39.7 ns, amplitude 560 mV
     - works
   * - VCO regulator, pump amplifier
     - regulator
     - phase margin 82.5 and 63.9 degrees
     - works
   * - rrbuf
     - buffer
     - phase margin 86.1 to 87.3 degrees
     - works
   * - bias
     - bias_mirror
     - outputs -0.72% to +1.81% from 10 uA
     - works
   * - div2, div23_first, div23
     - divider_speed
     - divides by 2, 54 and 58 at 2.2 GHz
     - works
   * - rst_retime
     - divider_restart
     - first edge 0.276 ns early, ratios exact
     - works
   * - vco_buf
     - vco_buf
     - 0.797 mA, lo_p 1.811 V high, lo_p rise 96.8 ps, ck duty 50.2%
     - works

Failures
--------

PFD up/down skew
   The skew is -6.40, -2.04 and -2.80 ps at ``ss_cold``, ``ff_hot_1v62`` and
   ``ss_rc_low`` against the 1.5 ps budget, and -0.75 ps at ``ff_rc_high``.
   It grows as the devices slow down, as the input stage's sensitivity to the
   input slope predicts. The budget is missed at tt as well (Design notes,
   "PFD input sensed the input slope", -1.9 ps at tt and -6.4 ps at ss_cold),
   and the crossings add ``ff_hot_1v62`` and ``ss_rc_low`` to the corners
   where it is missed.

PFD down pulse wider than t_rst
   The up pulse, which the deck reports as t_rst, is 181 to 219 ps at every
   crossing. The down pulse is 277.1, 275.9 and 270.1 ps at ``ss_cold``,
   ``ff_hot_1v62`` and ``ss_rc_low``, above the 250 ps end of the t_rst
   budget, and 234.4 ps at ``ff_rc_high``. The down output rises 34 to 61 ps
   before the up output and falls 11 to 18 ps after it
   (``out_rise_skew_ps``, ``out_fall_skew_ps``), so the extra width comes
   from the output paths and not from the reset loop. Design notes, "Up and
   down pulses differ in width", traces such a difference to the unequal gate
   loads of the pump's switch lines.

The PFD's input stage and flip-flop stages were changed after these runs
(commits 63f0828 and e920529), fb now reaches the PFD through a copy of
refbuf, as in the loop, where the deck used a logic_buf, and the output
drivers were resized (ea9e410, and the down drivers' NMOS again in
250f277). The deck was run again at the four crossings on 250f277 with::

   signoff sim -j 4 --out build/signoff/crossings-pfd signoff/crossings.toml pfd_timing

.. list-table::
   :header-rows: 1

   * - Crossing
     - t_rst (up)
     - Down pulse
     - t_w
     - Skew
   * - ``ss_cold``
     - 254.4 ps
     - 295.4 ps
     - 4.72 ns
     - -2.92 ps
   * - ``ff_hot_1v62``
     - 218.3 ps
     - 276.2 ps
     - 4.37 ns
     - -2.90 ps
   * - ``ss_rc_low``
     - 236.4 ps
     - 273.4 ps
     - 4.03 ns
     - -2.40 ps
   * - ``ff_rc_high``
     - 177.0 ps
     - 215.4 ps
     - 4.38 ns
     - -2.27 ps

The skew misses its 1.5 ps budget at every crossing, the down pulse exceeds
250 ps at three of them and the up pulse at ``ss_cold``, so these failures
stand. The resized drivers make the falling edges of up and dn slower, which
widens both pulses at mid-supply. This deck drives refbuf with a pulse
rather than the bench's sine. In ``calpath``, which uses the sine and
finds the zero of the charge between fb steps 4 ps apart, the offset over
10 samples at each sign-off corner is within 10 ps, on the schematics and
on the drawn PFD, pump and DAC (README, Results).

Findings
--------

Filter resistor beyond the loop budget
   R is 6.81 kohm at ``ss_rc_low`` and 9.23 kohm at ``ff_rc_high``, which is
   -15.9% and +13.9% from the 8.1 kohm design value. At ``ss_cold`` and
   ``ff_hot_1v62``, whose passives and temperatures are those of the sign-off
   corners, the temperature coefficient partly cancels the resistor corner
   and R is only 7.14 to 8.83 kohm. The loop budget holds the phase margin
   at 51 degrees or more for R within ±12.5% and C within ±11% (Devsyn
   architecture, section Loop budget), while C1 already reaches 68.7 pF
   (+12.7%) at ``ss_cold``. At the ends of the temperature range the passive
   crossings give R from 6.62 to 9.53 kohm (-18.3% to +17.7%), from::

      signoff sim --out build/signoff/crossings-temp --corner ss_rc_low,ff_rc_high \
        --at temp=-40,85 signoff/crossings.toml lpf pfd_timing

   The model's phase-margin and lock figures must therefore cover this wider
   spread of R and C.

Calibration pulse ratio at the passive crossings
   The calibration delay cells are poly resistors with their gate loads, while
   t_rst is mostly set by devices. t_w/t_rst is 21.2 and 22.0 at ``ss_cold``
   and ``ff_hot_1v62`` but 18.0 at ``ss_rc_low`` and 23.9 at ``ff_rc_high``,
   and 17.5 to 25.0 in the run above at -40 and 85 °C. t_rst and t_w stay
   within their budgets throughout, but the down pulse reaches 302.3 ps at
   ``ss_rc_low`` and 85 °C. Calibration leaves Q_norm - Q_cal
   t_rst/t_w of fixed charge, so this spread moves the residual. Note that
   ``blocks/fixed_charge.sp`` and the ``calpath`` bench have not been run at
   the crossings.
