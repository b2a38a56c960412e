Design review
=============

The plan was reviewed before design work by reviewers who had no part in
it. They worked concrete cases through it by hand and reported only faults
they could show. The table keeps each finding, its fix and what covers it
in this project. A later reading of the plan added the cases at the end.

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
     - ``spo`` row over 10 samples at each corner, ``cp_mismatch`` prints the
       final code.
   * - DR-5
     - Nothing cleared the PFD when calibration started, so an up flip-flop
       left set pumped into the sense node and the first decision was wrong.
     - serious
     - ``pfd_clr`` holds both flip-flops reset in phase A and in reset.
     - ``spo`` bench requests calibration in normal mode while the reference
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
     - ``spo`` and ``cp_mismatch`` at every corner and sample.
   * - DR-11
     - Standard-threshold input pairs have no current at ss, 1.62 V, -40 C.
     - serious
     - lvt input pairs in rrbuf and the comparator, lvt PMOS pair in the VCO.
     - ``buffer`` row at 0.5, 0.8 and 1.1 V at every corner; ``cp_mismatch``
       at ss_cold.
   * - DR-12
     - With 1 pF the first decisions swung 288 mV and the up source left
       saturation at 1.1 V and 1.62 V.
     - serious
     - Csense is 1.5 pF and the pump works from 0.37 to 1.23 V at 1.62 V.
     - ``cp_mismatch`` at 0.5 and 1.1 V at every corner and sample.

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
     - The trim is found once per corner and sample at 0.8 V, with the
       comparator and the logic, and held while the currents are measured at
       0.5, 0.8 and 1.1 V.
     - ``cp_mismatch`` bench (calibrates at 0.8 V in every run, then
       measures at the row's voltage).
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
