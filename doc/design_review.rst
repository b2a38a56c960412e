Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it. They worked concrete cases through it by hand and reported only faults
they could show. The table keeps each finding, its fix and what covers it
in this project. Later readings of the plan and of the first whole circuit
added the cases at the end.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Releasing the divider on a falling edge put its first edge half a
       reference period from the first compared edge (about 8 pC into the
       filter), and a runt edge could set the up flip-flop when ``cal`` fell.
     - fatal
     - The divider reset is released by a rising-edge flip-flop clocked by
       ``refi`` (``rst_retime``, transistors). The PFD takes ``cal`` through
       a latch that is transparent only while the reference is low. div2 and
       the counter reset asynchronously.
     - ``pll`` bench prints ``first_error_ns``; the logic testbench checks
       that every output changes only after a falling reference edge and
       that ``div_rst`` drops exactly one rising edge before ``cal`` falls;
       ``benches/blocks/divider_restart.sp`` measures the first edge at
       every corner.
   * - DR-2
     - Lock missed 1 us when the first divider edge was 1 to 1.5 ns late.
     - serious
     - The counter's first count is shortened by the divider latency.
     - ``pll`` bench (``lock`` row and ``first_error_ns``); the model's lock
       estimate is not built yet and is listed as pending.
   * - DR-3
     - Phase margin fell to 47 to 49 degrees at the high-gain end because C2
       could not be smaller than the varactors' own capacitance.
     - serious
     - C2 includes the control-node capacitance, 600 uA pump, C1/C2 = 24,
       lock point kept within 0.6 to 1.0 V by band choice.
     - ``phase_margin`` row of the model, not built yet and listed as
       pending.
   * - DR-4
     - The search stopped at the largest code below balance (0 to 1 LSB
       residual), and the offset budget missed the comparator and buffer
       offset terms.
     - serious
     - A half-unit DAC cell is switched on after the search. t_w is made of
       the cells that make t_rst.
     - ``static_phase_offset`` row (``calpath`` bench) over 10 samples at
       each corner; ``calpath`` prints the final code.
   * - DR-5
     - Nothing cleared the PFD when calibration started, so an up flip-flop
       left set pumped into the sense node and the first decision was wrong.
     - serious
     - ``pfd_clr`` holds both flip-flops reset in phase A and in reset.
     - ``calpath`` bench requests calibration in normal mode while the reference
       has set the up flip-flop and no divider edge has reset it; the logic
       testbench and the Icarus reset test check the reset state.
   * - DR-6
     - Calibration straight after reset had no room for a synchroniser or
       VCO start-up, so the count ran to 16 or 17 cycles.
     - serious
     - Calibration starts after the two-stage synchroniser, with the VCO
       running. ``cal`` lasts exactly 15 cycles.
     - ``pll`` bench prints ``cal_cycles`` at every corner.
   * - DR-7
     - The varactor wells couple the tank common mode into the floating
       filter, so the run started 0.2 to 0.3% off instead of 0.1%.
     - serious
     - The bench holds the filter at the preset until ``rst_n`` rises and
       starts the tank from a small imbalance.
     - ``pll`` bench prints ``start_offset_pct``.
   * - DR-8
     - The whole-circuit run takes about 40 minutes a corner, beyond the
       default 30-minute limit.
     - serious
     - ``minutes = 60`` on the ``pll`` bench; the run stops 1.1 us after
       calibration.
     - CI log gives each bench's time.
   * - DR-9
     - With most of the tank in MIM capacitors the coverage failed at the
       capacitor corners.
     - serious
     - Fixed tank capacitance is thin-oxide MOS, only the bank is MIM.
     - ``vco`` rows at every corner.
   * - DR-10
     - Comparing the floating sense node with the driven dummy node gave
       1 to 4 LSB of kickback error.
     - serious
     - vsense is compared with a matched reference capacitor reset by an
       identical switch.
     - ``calpath`` at every corner and sample.
   * - DR-11
     - Standard-threshold input pairs have no current at ss, 1.62 V, -40 C.
     - serious
     - lvt input pairs in rrbuf and the comparator, lvt PMOS pair in the VCO.
     - ``buffer`` row at 0.5, 0.8 and 1.1 V at every corner; ``calpath``
       at ss_cold.
   * - DR-12
     - With 1 pF the first decisions swung 288 mV and the up source left
       saturation at 1.1 V and 1.62 V.
     - serious
     - Csense is 1.5 pF and the pump works from 0.37 to 1.23 V at 1.62 V.
     - ``cp_mismatch`` row (``calpath``, worst of 0.5, 0.8 and 1.1 V) at
       every corner and sample, and ``net_change_pct`` of ``cp_current.sp``
       (0.31, 0.24 and 0.36% at tt, ss_cold and ff_hot, ``signoff sim
       signoff/blocks.toml cp_current`` on commit 2bde326).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Calibrating again at each control voltage would report only the
       search residual and hide a mismatch that grows across 0.5 to 1.1 V.
     - serious
     - The trim is found once per corner and sample at the lock voltage,
       with the comparator and the logic, and held while the currents are
       measured at 0.5, 0.8 and 1.1 V.
     - ``calpath`` bench (one calibration, then the currents at the three
       voltages).
   * - R2-2
     - The divider restart depended on the routed logic's clock-to-output
       delay, which the co-simulation replaces with a constant.
     - serious
     - The logic drops ``div_rst`` on a falling edge and the transistor
       flip-flop ``rst_retime`` clocked by ``refi`` releases the divider on
       the next rising edge, so only transistor delays set the first edge.
     - ``pll`` bench ``first_error_ns`` at every corner.
   * - R2-3
     - The buffer's stability was checked without the 3 pF that
       ``sense_rst`` ties to its output.
     - serious
     - ``sense_rst`` stays high in normal operation and in reset. The buffer
       bench measures both load states.
     - ``buffer`` row, which reports the lower of the two phase margins.
   * - R2-4
     - Calibrating straight after a first power-up, with the filter near
       0 V, sets a wrong trim.
     - serious
     - An interface rule: ``cal_req`` must stay low at power-up until the
       loop has locked. The whole-circuit bench presets the filter to stand
       for a loop that has acquired.
     - Datasheet interface rules. No on-chip preset is built.

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The pump's cascode bias loop had a zero-current state and no start-up
       path. The whole circuit powered up into it, the pump gave no current
       during calibration and the search ran to code 30 on the comparator's
       own offset.
     - fatal
     - A start-up path in cp (MSTP, MSTN, MSTB, MSTI) pulls vbpc and ibias
       down until nbias conducts, then turns off.
     - ``bias_startup`` row at every corner over 5 samples, from 2 ns and
       10 us ramps; ``pll`` bench prints ``trim_code`` and saves the bias
       nodes.
   * - DR-14
     - The whole circuit stopped with "timestep too small" at a pulse
       breakpoint, at a MOS device's internal source node.
     - serious
     - nrd and nrs are 0 on every device, the bench reference is a sine, and
       the step limit is not a multiple of any breakpoint spacing.
     - ``pll`` bench at every corner.
   * - DR-15
     - CI took about 375 CPU-minutes, which 2 cores cannot finish in 120
       minutes.
     - serious
     - One ``calpath`` run per corner and sample in place of the offset and
       mismatch benches, a record that ends six periods past 1 us after
       calibration, leaner counter and PFD, and the run table of the plan.
     - README gives each bench's CPU time from the last whole run.
   * - DR-16
     - Fixed charge that calibration does not see left 4 to 8 ps after
       calibration.
     - serious
     - Matched input paths in both modes and injection that cancels, so that
       the normal-mode charge less the calibration charge times t_rst/t_w is
       within 1.8 fC.
     - ``calpath`` prints ``q_norm_fc``, ``q_cal_fc``, ``t_rst_ps`` and the
       offset; ``static_phase_offset`` row.
   * - DR-17
     - t_rst was 363 ps against 150 to 250 ps.
     - minor
     - Shorter reset path with the t_w cells of the same kind.
     - ``calpath`` prints ``t_rst_ps``; the drawn PFD's own row
       ``pfd_reset_width`` on its extracted netlist (``signoff/pfd.toml``);
       the model's spur row.
   * - DR-18
     - The cpout-to-vctrl gate starved the up current at 1.1 V, 1.62 V and
       -40 C, so the mismatch after calibration was 6.5% there.
     - serious
     - Switches with enough overdrive over the whole range, or steering at
       the pump.
     - ``cp_mismatch`` row (``calpath``) at every corner and sample, and
       ``up_variation_pct`` of ``cp_current.sp`` over 0.37 to 1.23 V (0.05,
       0.14 and 0.04% at tt, ss_cold and ff_hot, same runs as DR-25).
   * - DR-19
     - Every schematic was a grid of devices joined by labels, without
       wires.
     - serious
     - Each leaf is redrawn by hand with wires and devices placed by
       function.
     - Read at the next review. The PFD, pump, DAC and divider cells are
       drawn with wires, and LVS of the three drawn blocks compares against
       them; the other leaves are listed in ``signoff/pending``.
   * - DR-20
     - The offset bench's lock voltage came from a three-point fit.
     - minor
     - The lock voltage comes from two secant steps on direct VCO runs, in
       one ngspice run with the band search.
     - ``calpath`` prints ``vlock`` and ``f_lock_mhz``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - Stepping the held control voltage before the offset left C1 settling
       through R with far more charge than the offset's.
     - fatal
     - vctrl is held at the lock voltage from the operating point. The bench
       calibrates, finds the offset, then measures the currents after
       calibration, and after an ``rst_n`` pulse the currents before it.
     - ``calpath`` at every corner and sample.
   * - DR-22
     - A record ending exactly 1 us after calibration let an unsettled loop
       print the record length as its lock time.
     - serious
     - The record ends six periods past 1 us after calibration, and the
       bench fails when the loop has not settled.
     - ``lock_typical`` and ``lock`` rows.
   * - DR-23
     - The CPU budget did not close, and a calibration path with every
       measurement took about 4.4 CPU-minutes.
     - serious
     - Two cycles per current window, the lock voltage from one ngspice run,
       and the run table of the plan.
     - README gives each bench's CPU time.
   * - DR-24
     - A start-up bench that takes its settled currents from the end of its
       own record passes a dead bias.
     - serious
     - The reference currents come from the conducting operating point with
       a nodeset, and a current below 90% of it 400 ns after the supply
       voids the run.
     - ``bias_startup`` row; the planted start-up fault comes with the
       faults.
   * - DR-25
     - A pump whose up and down currents each move 2% over the range can
       leave 3.2 to 3.4% at 1.1 V after calibration at 0.6 V.
     - serious
     - Up minus down changes by at most 1.5% of Icp between any lock voltage
       in 0.6 to 1.0 V and 0.5 or 1.1 V.
     - ``cp_mismatch`` row (``calpath``, worst of 0.5, 0.8 and 1.1 V) at
       every corner and sample, and ``net_change_pct`` of ``cp_current.sp``
       (0.31, 0.24 and 0.36% at tt, ss_cold and ff_hot, ``signoff sim
       signoff/blocks.toml cp_current`` on commit 2bde326).
   * - DR-26
     - The counter's weak output stage gave fb a slow edge and -10.9 ps at
       ss_cold; ``calpath`` drove fb from a stronger buffer.
     - serious
     - fb passes through a copy of refbuf.
     - ``static_phase_offset`` row, fb from div23_first's output stage.
   * - DR-27
     - Switch-gate wires coupled onto pump bias nets and the drawn PFD's slow
       edges gave +21 ps at tt on the drawn blocks.
     - serious
     - Pump gate wiring shielded; PFD drivers rebalanced on both views.
     - ``static_phase_offset`` in ``signoff/drawn.toml``.
   * - DR-28
     - Offset from a line through fb steps 25 ps apart; the charge bends, so
       at ff_hot it read 4 ps high.
     - serious
     - Zero between steps 4 ps apart; down-driver NMOS 4.4 to 8.7 um.
     - ``static_phase_offset`` rows; ``rising_zero`` tests.
