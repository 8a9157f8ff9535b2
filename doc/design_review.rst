Design review table
===================

Two rounds of review of the plan, before design work, worked concrete cases
through it by hand from the specification and the plan. Nothing was
simulated in either round. The first review gave R1 to R11, and the plan carries each fix.
The second gave S1 to S6, and each case that held is entered here with the fix
that was made or planned. The last column says which test or run covers the
finding and whether it exists yet. Its figures come from ``signoff run`` of
this tree on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Untrimmed replica offset on the clock preamplifier moves each clock
       edge by about 50 ps, so the odd slicer samples far off centre.
     - serious
     - Clock AC-coupled through a kit MIM capacitor into a self-biased
       receiver. Even and odd errors are counted apart in training.
     - ``benches/clock_path.sp`` with the clock level forced +-10 mV, rows
       clock_high_time_min and _max (exist; 455 ps at ss, open). The lane
       bench prints the even and odd eye-centre offsets, row lane_centre_skew
       (exists; 2.7 ps at tt, 37.5 ps at ss, open). The mismatch run of the
       clock path does not exist yet.
   * - R2
     - Trim by ones density inside the eye gets no signal and stops at the
       eye edge.
     - serious
     - Deskew first at trim zero, then trim with the clock on the crossings.
     - Logic bench on the model with offsets 0, +-30 and +-80 mV (not built).
   * - R3
     - The self-synchronising PRBS7 checker passes an all-zero stream.
     - serious
     - Local generator after sync, and a ones-count window of 64 +-8.
     - reef_prbs7 unit test and the logic bench unreachable cases (not built).
   * - R4
     - A deskew range of 1.2 UI cannot show a whole eye run at ff.
     - serious
     - 7-bit code, range >= 900 ps at ff, only runs with errors on both
       sides are chosen.
     - ``benches/deskew.sp`` prints the range at every corner (exists).
       Model and logic bench with far-die skews at five codes (not built).
   * - R5
     - A coarse tap change on a running clock makes runt pulses that div4
       counts.
     - serious
     - Code retimed on the deskewed clock, tap changed only while both taps
       are low, divider released again after deskew.
     - ``benches/deskew_switching.sp`` counts CLK and word_clk edges across
       every coarse boundary at 16 phases (exists; one edge lost at tt and
       at ss, none at ff, open).
   * - R6
     - Input-level movement with bias moves the lane offset, and a divider
       replica cannot follow it.
     - serious
     - Reference side fed through 45 ohm from a low-impedance copy of VDD/2.
     - ``benches/preamp_offset.sp`` at 80, 100 and 120 uA, nominal and in
       the 20-sample mismatch row (exists; 0.07 uA at tt, 10.5 uA worst
       sample, met).
   * - R7
     - Trim range cannot reach both eye edges, and a 12 mV residual costs
       0.10 UI.
     - moderate
     - Crossing-phase trim, range >= +-100 mV at LSB <= 3.5 mV.
     - ``benches/slicer.sp`` prints range and LSB (exists). The model's trim
       with offsets up to +-84 mV is not built.
   * - R8
     - Eye width at zero differential is cut by untrimmed offset.
     - moderate
     - Eye width at the slicer's trimmed threshold in model and transistors.
     - The lane bench prints the eye at zero and at the trimmed threshold
       (exists). eye_agreement waits for the model.
   * - R9
     - Training takes about 21 us, not 12.
     - moderate
     - Both slicers trim together, coarse-then-fine sweep.
     - The model's training_us (not built).
   * - R10
     - Steps at coarse boundaries exceed the row at ss.
     - moderate
     - Fine range 8/7 of a coarse tap at every corner.
     - ``benches/deskew.sp`` prints the step at every coarse boundary
       (exists; largest step 23.5 ps at ss, met). The mismatch run on the
       load switches does not exist yet.
   * - R11
     - A 0 to 7 bit slip reaches only 8 of the 16 positions.
     - moderate
     - Bit slip 0 to 7 and a word-pair select.
     - Logic bench with every word offset 0 to 15 (not built).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - PRBS7 is a valid stream at all 16 slips, so word alignment on PRBS7
       accepts any slip and lanes disagree with each other.
     - serious
     - Align to a marker sent in the same word on every lane, including
       whole-word offsets between lanes.
     - Logic bench comparing words with those sent (not built; listed as
       ``word-align-marker``).
   * - S2
     - Codes trained at one extreme of supply and temperature are used at
       the other, and the clock path drifts by more than the eye margin.
     - serious
     - Retrain command and a stated drift that one training covers.
     - Model case that trains, drifts and retrains (not built; listed as
       ``drift-retrain``).
   * - S3
     - Sixteen lanes with their own clock pad input would share one clock
       pad, or one clock receiver would drive 16 lanes with no budget.
     - serious
     - Shared clock slice with pad, preamplifier, receiver, logic_clk divider
       and distribution driver. Lanes take a CMOS clock.
     - The lane bench loads the distribution wire with 16 deskew inputs and
       charges the clock slice to the lane (exists).
   * - S4
     - With 2 % duty-cycle error, trim by ones density has an 18 mV dead band.
     - moderate
     - Search both edges of the half-density band for each slicer and take
       the midpoint.
     - Residual-offset check with a 20 ps clock error (not built; listed as
       ``trim-dead-band``).
   * - S5
     - An offset bench that reports the line current at the null misses
       input-level movement, or fails a design whose movement cancels.
     - moderate
     - The source stays at VDD/2 behind 45 ohm and the offset is the extra
       current injected at the pad that nulls the output.
     - ``benches/preamp_offset.sp`` (exists).
   * - S6
     - With no forwarded clock there is no logic_clk, so no time-out counts
       and the registers do not answer.
     - serious
     - Registers and time-outs on a host clock independent of the link.
     - Logic bench case with the clock absent (not built; listed as
       ``clock-absent``).
