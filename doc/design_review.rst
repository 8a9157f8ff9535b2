Design review table
===================

Four rounds of review found the faults below. The first two worked concrete
cases through the plan by hand, before design work, and gave R1 to R11 and S1
to S6. The third read the first lane that landed, with short simulations
behind each claim, and gave R12 to R20. The fourth read the trained lane
against its netlists, logic and model, and started a clean-clone run on a new
machine, and gave R21 to R32. The fifth synthesised the logic cut, read the
sign-off cost, the documents and the pending list, and tried the tree as a new
user would, and gave R33 to R47, with R41 to R44 from a reading of the shared
engine's plan. The sixth read the routed logic, held-out noise seeds of the
model and the revised logic plan, and gave R48 to R56. A reading of the
datasheet against the clock decks gave D1. The last column names the test or run
that covers each finding and says whether it exists and is met. The figures
of the rows are in the datasheet (``doc/datasheet.rst``, Results), each with
its run.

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
       receiver, a duty-cycle loop in clkbuf, even and odd errors counted
       apart in training.
     - ``benches/clock_path.sp`` through the channel with the clock level
       forced +-10 mV, rows clock_high_time_min and _max (exist, met). The
       lane bench row lane_centre_skew (exists). A five-sample mismatch run
       of the clock path at tt was made outside CI (481.7 ps at worst, design
       notes).
   * - R2
     - Trim by ones density inside the eye gets no signal and stops at the
       eye edge.
     - serious
     - Deskew first at trim zero (again at +-h/2 if no run is found), then
       trim with the clock on the crossings.
     - Logic bench cases ``offsets`` and ``crossing_codes`` on the model
       (exist, met). After refine a band search at the eye centre moves each
       threshold to the middle of the open band, within 6.8 mV of the
       vertical eye centre against 12 mV (logic bench, commit 0f883a0).
   * - R3
     - The self-synchronising PRBS7 checker passes an all-zero stream.
     - serious
     - Local generator after sync, and a ones-count window of 64 +-8.
     - ``tests/rtl/prbs7_tb.sv`` with all-zero and all-one input, logic bench
       cases ``stuck_zero``, ``stuck_one`` and ``closed_eye`` (exist, met),
       and the logic fault ``logic_prbs_window``.
   * - R4
     - A deskew range of 1.2 UI cannot show a whole eye run at ff.
     - serious
     - 7-bit code, range >= 900 ps at ff, only runs with errors on both sides
       are chosen.
     - ``benches/deskew.sp`` at every corner (exists). Logic bench case
       ``crossing_codes`` with the crossing at codes 0, 32, 64, 96 and 127
       (exists, met).
   * - R5
     - A coarse tap change on a running clock makes runt pulses that div4
       counts.
     - serious
     - Code retimed on the deskewed clock, tap changed only while both taps
       are low, divider released again after deskew.
     - ``benches/deskew_switching.sp`` (exists). Its coverage row is met at
       tt, ss and ff since the bench takes the phase at the deskew output
       after each code load. Still open: one CLK edge is lost at 3 of 15
       coarse boundaries at tt and 5 at ss, none at ff. Two recorded attempts
       (a flat one-hot multiplexer and two multiplexer banks) are in the
       design notes; a third, a select retimed from the tap chain, was not
       made.
   * - R6
     - Input-level movement with bias moves the lane offset, and a divider
       replica cannot follow it.
     - serious
     - Reference side fed through 45 ohm from a low-impedance copy of VDD/2.
     - ``benches/preamp_offset.sp`` at 80, 100 and 120 uA, nominal and in the
       20-sample mismatch row (exist, met).
   * - R7
     - Trim range cannot reach both eye edges, and a 12 mV residual costs
       0.10 UI.
     - moderate
     - Crossing-phase trim, range sized from the measured untrimmed offset,
       LSB <= 3.5 mV.
     - ``benches/slicer_trim.sp`` (rows slicer_residual_offset and
       slicer_trim_range_use) and ``benches/slicer_lsb.sp`` (exist). The LSB
       budget is open for the odd slicer.
   * - R8
     - Eye width at zero differential is cut by untrimmed offset.
     - moderate
     - Eye width at the slicer's trimmed threshold in model and transistors.
     - The lane bench prints the eye at zero and at each slicer's trimmed
       threshold, and eye_agreement compares the model at the same thresholds
       (exist).
   * - R9
     - Training takes about 21 us, not 12.
     - moderate
     - Both slicers trim together, coarse-then-fine sweep.
     - The model's training_us at every corner (exists, stretch row).
   * - R10
     - Steps at coarse boundaries exceed the row at ss.
     - moderate
     - Fine range 8/7 of a coarse tap at every corner.
     - ``benches/deskew.sp`` prints the largest step (exists, met). The
       mismatch run on the load switches does not exist yet.
   * - R11
     - A 0 to 7 bit slip reaches only 8 of the 16 positions.
     - moderate
     - Bit slip 0 to 7 and a word-pair select.
     - ``tests/rtl/gearbox_tb.sv`` and the logic bench case ``word_offsets``
       with every offset 0 to 15 (exist, met).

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
     - Align to a marker sent in the same frame on every lane.
     - Logic bench cases ``word_offsets`` and ``frame_offsets``, words
       compared with those sent and the same frame required on every lane
       (exist, met). The marker comes once every 16 frames, so lanes up to
       7 frames apart are told apart, and ``tests/rtl/gearbox_tb.sv`` and
       ``top_tb.sv`` cover whole-frame offsets.
   * - S2
     - Codes trained at one extreme of supply and temperature are used at the
       other, and the clock path drifts by more than the eye margin.
     - serious
     - Retrain command and a stated drift that one training covers.
     - Logic bench case ``drift_retrain`` (exists, met).
   * - S3
     - Sixteen lanes with their own clock pad input would share one clock
       pad, or one clock receiver would drive 16 lanes with no budget.
     - serious
     - Shared clock slice with pad, preamplifier, receiver, logic_clk divider
       and distribution driver. Lanes take a CMOS clock.
     - The lane bench loads the distribution wire with 16 deskew inputs and
       charges the clock slice to the lane (exists).
   * - S4
     - With 2 % duty-cycle error, trim by ones density has an 18 mV dead
       band.
     - moderate
     - Search both edges of the half-density band for each slicer and take
       the midpoint.
     - The density search in ``rtl/reef_engine.sv`` (exists). Logic bench
       case ``clock_error_trim`` with a 20 ps clock error (exists, met:
       thresholds within 6.98 mV of the eye centre against 12 mV, design
       notes, Shared search engine).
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
     - Registers and time-outs on a host clock independent of the link, and a
       clock detector in clkrx.
     - Logic bench case ``clock_absent`` and the Icarus reset test with the
       clock absent (exist, met). ``benches/clock_absent.sp`` (exists, met).

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The clock receiver idles at mid-rail with no clock, and the whole lane
       finds no DC operating point at ff.
     - serious
     - A clock detector parks the receiver output low and tells the logic
       (clock_present). Every lane and clock-path deck starts from a DC
       operating point, with the transient operating point turned off.
     - ``benches/clock_absent.sp`` (rows clock_absent_*),
       ``benches/clock_path.sp`` (row clock_settle_time) and the lane bench,
       which fails on a transient operating point (exist). Newton alone still
       fails on the clock slice; gmin and source stepping find the point.
       At the crossing ss, 1.71 V, -40 C, run by hand outside CI
       (doc/crossed_corners.rst), the clkrx bench sees no edge from a low
       start and the clock path settles in 38.1 ns against 30 ns. Both are
       listed in signoff/pending.
   * - R13
     - The preamplifier can start in a second state (pad 0.62 V after a 3 us
       transient start at ff).
     - serious
     - No second DC solution was found by sweeps, nodesets or an opened servo
       loop. The slow part was the servo start, and the servo capacitor is
       now split between the rails so that the servo node starts near its
       operating point.
     - ``benches/preamp_powerup.sp`` with a 1 us supply and bias ramp (row
       preamp_powerup_settle, exists, met). The lane bench counts no bit
       before the servo node and the mean levels of pad and ref match the
       stand-alone operating point (row lane_settle, exists).
   * - R14
     - The untrimmed front-end offset is wider than the trim range.
     - serious
     - ``mult`` on every device, more area in the preamplifier's mirrors, and
       a trim range sized from the measured offset of front end and slicer
       together.
     - ``benches/slicer_trim.sp`` with 20 mismatch samples and the front end
       ahead of both slicers (rows slicer_residual_offset and
       slicer_trim_range_use, exist).
   * - R15
     - Nothing corrects the duty cycle after the clock receiver.
     - serious
     - A duty-cycle loop in clkbuf that needs no training.
     - Rows clock_high_time_min, clock_high_time_max and lane_centre_skew
       (exist, met at tt, ss and ff). At the crossing ss, 1.71 V, -40 C the
       CLK/CLKB skew reaches 11.8 ps against 10 ps (clock_path copy run by
       hand, schematic), listed in signoff/pending.
   * - R16
     - The slicer has memory: a static input near threshold flips every
       cycle.
     - serious
     - Strong resets and equalisers on the integrating and latch nodes.
     - ``benches/slicer_memory.sp`` (rows slicer_memory_min_input and
       slicer_memory_q_swing, exist, met). The decision time measured there
       is 347 ps at ss against the 250 ps budget, which stays open.
   * - R17
     - The lane check accepts either interleaving of even and odd bits.
     - moderate
     - One order, the port table's.
     - ``tests/test_lane_bits.py::test_pair_swapped_stream_never_locks``
       (exists).
   * - R18
     - Measurement inputs that pass silently.
     - moderate
     - Every input read is checked, and a bad one fails with the file, key
       and reason. The code sweep is gone: the lane runs on the codes that
       the logic finds on the model.
     - ``tests/test_lane_files.py``, ``tests/test_lane_bench.py``,
       ``tests/test_characterise.py`` and ``tests/test_model.py`` (exist).
   * - R19
     - The deskew line, div4 and demux4 are written by a generator library.
     - moderate
     - Hand-written hierarchical netlists, unit cells in each block's own
       file.
     - The deskew and demux benches gave the same figures before and after at
       tt (design notes).
   * - R20
     - The preamplifier takes 10.2 mW against a 7 mW budget.
     - moderate
     - The reference half's second stage and output run at reduced current.
     - ``benches/preamp_ac.sp`` prints the power of each half (exists). 8.6
       mW at tt, still open.

Review of the trained lane
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - CI stops at test collection on a new machine, because
       tests/test_model.py imports a plot script that needs matplotlib,
       which ``.ci/run`` did not install.
     - serious
     - ``.ci/run`` installs every package that a test, bench, tool or plot
       of the run imports (pytest, NumPy, matplotlib) and stops when one of
       them cannot be imported.
     - A clean-clone ``.ci/run`` made after matplotlib and pytest were
       uninstalled and NumPy removed from python3's own site-packages: its
       install step and its 204 unit tests passed (README, Sign-off cost).
       It was stopped before its end.
   * - R22
     - Training jumps the deskew code by many coarse taps, which the deskew
       line forbids.
     - serious
     - Not taken up yet.
     - Does not exist yet.
   * - R23
     - The front end passes supply ripple to the slicer, with a peak of
       6.6 V/V at 4.3 MHz.
     - serious
     - Not taken up yet.
     - Does not exist yet.
   * - R24
     - The trim DAC is far from linear and the logic carries a table from
       the typical corner.
     - serious
     - Not taken up yet.
     - Does not exist yet (logic-params-fresh stays in signoff/pending).
   * - R25
     - The model's trim is characterised on a resistor fixture, and the
       transistor eye is measured at the model's threshold.
     - serious
     - Not taken up yet.
     - Does not exist yet.
   * - R26
     - The slicers' averaging resistors make the reference input follow the
       data, so long runs meet a drooping reference.
     - serious
     - Not taken up yet.
     - Does not exist yet.
   * - R27
     - The forwarded clock's neighbour lines are quiet in every deck and in
       the model.
     - moderate
     - Not taken up yet.
     - Does not exist yet.
   * - R28
     - characterise.py put optran after ``.options``, where ngspice does not
       read it; lane.py kept an unused environment() without its import;
       the Makefile stamped "preamplifier extracted" over a file that says
       schematic.
     - minor
     - optran is a command in every characterisation deck's control
       section, and the log check stays. The bench scripts share one ngspice
       runner and one failure pattern (benches/reef_bench/ngspice.py). The
       source line of a parameter file is the characterisation's own record
       of the netlist it simulated, and the Makefile's header points to it.
     - ``tests/test_ngspice.py`` and the source tests in
       ``tests/test_characterise.py`` (exist, pass). The diff was read once
       more.
   * - R29
     - A whole run costs 3.5 to 3.9 CPU hours on the older machines and 7.8
       on a new one, past what two cores give within CI's time.
     - serious
     - See the design notes (Sign-off cost) for each cut and the figures
       before and after it.
     - Clean-clone ``.ci/run`` of 0e16bf3 confined to two cores and of
       3dfe3c3 on four, both with exit code 0 (README, Sign-off cost). The
       bound is not met and stays in signoff/pending (ci-two-cores,
       bench-cpu).
   * - R30
     - Bad inputs that pass in the model binary and the bench scripts.
     - moderate
     - Not taken up yet.
     - Does not exist yet.
   * - R31
     - A slicer_trim mismatch sample outruns its 10-minute limit inside a
       whole run, and every search step prints the whole operating point.
     - serious
     - Every deck has ``.options noinit``. The slow sample came from the
       sparse solver, which crawled through every trial of some samples
       (sample 10 of the draw with seed 424242: about 20 CPU s a trial
       against 2 with KLU), so slicer_trim solves with KLU. Every bench's
       limit is at least twice its wall time in the two-core run.
     - A second draw of samples (``--seed 424242``) inside the limits
       (README, Sign-off cost, exists). In the two-core run of 0e16bf3 every bench's limit
       was at least twice its wall time (README, Sign-off cost).
   * - R32
     - The training logic maps to about 82,400 cells, as large as the
       analog it trains.
     - serious
     - One error count a slicer, a four-word buffer, lane results read from
       the lanes, then one search engine shared by the 16 lanes (R41 to R44
       below). ``make logic-size`` gives 36,500 cells, 7,479 flops and
       0.399 mm2 against 61,039 cells, 10,186 flops and 0.583 mm2 before the
       engine (design notes, Shared search engine).
     - ``make logic-size`` (exists). The budget of 20,000 cells, 4,500 flops
       and 0.25 mm2 is not met and stands in signoff/pending (logic-size). The
       flow bench's count does not exist yet.

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - Figures are published for a tree they were not made on.
     - serious
     - The datasheet's table of rows is generated from the sign-off folders
       of one clean-clone run of this tree by ``tools/results_table.py``
       (``doc/results_table.rst``), and every other figure of the datasheet
       and the README names that run or its own. Runs of older trees moved
       to the design notes.
     - The clean-clone ``.ci/run`` named in the datasheet (Results), and
       ``tests/test_results_table.py`` for the generator (exist, pass).
   * - R34
     - Run labels name who ran them or nothing a reader can find.
     - moderate
     - Runs are named by commit and command. The labels that named no
       commit (``trimcut_3``, ``flow_l2a``) are replaced by what was run.
     - Read once more: ``grep -rn "lead_\|trimcut\|flow_l2a"`` finds none in
       the README, ``doc/`` and ``signoff/pending``.
   * - R35
     - Four faults in the logic: (a) a lane trained and then disabled keeps
       its divider running with its old codes; (b) the elastic buffer
       restarts only at release and recentre, so a lost ``word_clk`` edge
       during the sweep leaves the writer at the reader; (c) the deskew
       time-out does not follow SETTLE, so from about SETTLE = 19 a lane that
       needs its third sweep fails by time-out; (d) ``host_reset_n`` passes
       a synchroniser in ``logic_clk`` only.
     - serious
     - (a) A lane that is not active at a training's release is held in
       divider reset with its codes at 0. (b) Each entry carries the write
       lap, and the reader restarts the buffer when it meets an entry of the
       other lap; the checker's settling restarts with it. (c) The deskew,
       trim and refine time-outs stretch in proportion to SETTLE + 17. (d) A
       synchroniser in ``host_clk`` as well, and the SDC takes the pin as
       asynchronous.
     - (a) Logic bench case ``disabled_lane``, (c) case ``settle_timeout``
       (SETTLE = 59), both failing before the repair and passing after it.
       (b) Cases ``word_clk_slip`` and ``word_clk_slips`` (every word-clock
       phase, one or two lost cycles at code changes) pass before and after
       the repair, because the model reads no torn word (design notes,
       Shared search engine), so no case fails before it. ``prbs7_tb`` holds
       the checker's restart. (d) ``top_tb`` checks that
       a write on the first ``host_clk`` edge after the release is not taken,
       which a register block without the synchroniser takes.
   * - R36
     - The sign-off spends its CPU where no figure needs it.
     - serious
     - Not taken up yet.
     - Does not exist yet.
   * - R37
     - The operating range is stated without its exceptions.
     - serious
     - The datasheet lists the exceptions beside the operating conditions
       (slow and cold, supply ripple, run length, deskew moves, trim DAC,
       clock neighbours, logic timing), and each open finding of R22 to R27
       and R30 has a row in ``signoff/pending`` (review-r22 and on).
     - Read once more.
   * - R38
     - The flow is set up against known traps, the slow-corner misses have
       not been re-timed, and hold is judged at ff -40 C only.
     - moderate
     - Multicycle constraints for the enable domain and a datapath bound for
       the buffer entries in ``flow/reef_top.sdc``. Hierarchical synthesis
       with -noabc, a hold margin of 0.15 ns, NUM_CORES from ``nproc``, a
       third corner (ff at 100 C) for hold, and a parser for a hierarchical
       run's per-module counts (``doc/logic.rst``, Routed logic). The slow
       paths were re-timed in three attempts: adders mapped by abc and the
       table count as a tree, the search engine's visit in two stages with
       one-hot selects and density flags from the checker, and an AND-OR
       buffer read (``doc/design_notes.rst``, Routed logic).
     - The flow bench's rows in CI (flow_setup_slack, flow_hold_slack,
       flow_route_violations, flow_hold_slack_fast_hot) and
       ``tests/test_flow_bench.py``. Setup is not met (signoff/pending).
   * - R39
     - The word interface has no timing table.
     - moderate
     - A timing table in the datasheet (Word interface, Timing): latency from
       the pad to ``rx_word``, the ``host_clk`` range and each port budget of
       the SDC, with the run behind each figure.
     - Read once more. The latency is printed by the logic bench's nominal
       case, and the demux bench's word timing by the run named there.
   * - R40
     - The drawn preamplifier covers 50,213 um2, mostly MIM capacitors.
     - moderate
     - Not taken up yet.
     - Does not exist yet.
   * - R41
     - A two-entry elastic buffer has no read time that is safe for every
       word-clock phase, and a lost edge mid-sweep tears words.
     - serious
     - Four entries, and a restart after any word-clock slip (R35 b).
     - Logic bench case ``word_clk_slip``. With the buffer cut to two
       entries on a scratch copy (``tests/cases/hazards/two_entries.patch``)
       every lane of every case but clock_absent fails to train.
   * - R42
     - Two-cycle turns over a 32-cycle round stretch every measurement, so a
       retry sweep runs past the deskew time-out, and a shared settle timer
       lets the last lane count bits of its old code.
     - serious
     - The engine serves the lanes whose result is ready in rotation, at
       most two cycles a visit, and each lane keeps its own settle and window
       counters.
     - Logic bench case ``retry`` and the training_time stretch row. With
       fixed two-cycle turns on a scratch copy
       (``tests/cases/hazards/fixed_turns.patch``) the nominal training
       takes 31.21 us against 18.65 us and case ``retry`` fails by the
       deskew time-out. That patch was written for the engine of 85440e5 and
       does not apply to the pipelined engine, which has no turns, and it
       was not rewritten.
   * - R43
     - The flop budget (3,000) is below the plan's own per-lane list.
     - moderate
     - Budget from the itemised count, 4,500 flops.
     - ``make logic-size`` (7,479 flops, not met, signoff/pending).
   * - R44
     - A marker comparator shared by the engine sees each lane once a round,
       which equals the marker period.
     - moderate
     - The comparator and its state stay in each lane's gearbox.
     - Logic bench cases ``word_offsets`` and ``frame_offsets`` (every word
       offset, frames apart). No scratch copy with a shared comparator was
       run.
   * - R45
     - The README's one command needs packages that only .ci/run installs,
       and ``make lane`` stops on a fresh clone.
     - moderate
     - ``make lane`` builds the layout, the extraction and the model and
       installs the Python packages the project imports before it runs the
       lane at tt and draws its eye, and ``make check`` installs the packages
       before the tests. ``.ci/run`` calls the same targets.
     - Both commands on a fresh clone with pytest and matplotlib uninstalled
       (README, Getting started).
   * - R46
     - The model loses track of the transistors at low bias.
     - moderate
     - Not taken up yet.
     - Does not exist yet.
   * - R47
     - The plan's own ripple budget takes most of the eye at ss, and the lane
       bench cannot judge a lane under ripple.
     - serious
     - Not taken up yet.
     - Does not exist yet.

Sixth review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R48
     - The logic bench fails a case at five of ten noise seeds that the
       project never used (thresholds 12.3 to 19.4 mV against 12 mV), and
       logic_failures went back into the pending list.
     - serious
     - The linear trim DAC and the middle of the band in codes (not built
       yet). No change may raise the count of failing seeds.
     - ``make logic-seeds`` (seeds 11 to 20, counts in the design notes,
       Routed logic). The count rose from 6 to 7 of 10 with the pipelined
       engine, so the rule is not kept (signoff/pending, logic-seeds).
   * - R49
     - The flow takes 57 minutes and 15,660 CPU s of a 72.7-minute run, and
       two cores would need at least 191 minutes.
     - serious
     - The logic within its budget and timing met, so that repair
       converges.
     - The flow bench's wall and CPU in the final clean-clone run (design
       notes, Routed logic). Not met (signoff/pending, logic-size and
       ci-two-cores).
   * - R50
     - Successors are not ready when all lanes start together.
     - serious
     - A ready bit per lane: a result waits for its next codes.
     - ``engine_tb``, whose stub checker returns each result before the
       pipeline has written the next codes, fails on a scratch copy without
       the ready bit (``tests/cases/hazards/no_ready_bit.patch``: 127
       measurements instead of 64, codes repeated). The logic bench case
       ``simultaneous_start`` (SETTLE = 16) passes with and without the ready
       bit, because every step's first measurement starts at its lane's own
       write-back, one enable period apart, and the lanes never meet the
       pipeline together.
   * - R51
     - A retrain, a disable and enable, or a step time-out leaves a window in
       flight whose result commits the old search's successor.
     - serious
     - A lane that leaves its search drops its mode, ready bit, wait for a
       pass and pipeline pass.
     - Logic bench cases ``retrain_in_band``, ``lane_reenabled`` and
       ``refine_timeout``. A scratch copy that drops only lanes whose search
       has ended (``tests/cases/hazards/no_drop.patch``) fails all three.
   * - R52
     - A short clock loss or a word-clock slip inside a window gives a false
       fail that moves a band edge by about 15 codes.
     - serious
     - A slip restarts the buffer, and a restart sends the measurement back
       to its settling. A short clock loss is not yet told apart.
     - Does not exist yet (signoff/pending, review-r52).
   * - R53
     - Whole successor states for 16 lanes cost about 1,200 flops.
     - moderate
     - Each lane holds only its next codes (about 30 bits) and the state
       update runs in the pipeline.
     - ``make logic-size`` (not met, signoff/pending, logic-size).
   * - R54
     - A sweep retry adds about 9 us of training, past the 20 us stretch
       row.
     - moderate
     - None. The stretch row is judged on nominal lanes, and the retry case
       prints its own time.
     - Logic bench case ``retry`` (``retry_training_us``).
   * - R55
     - The README gives the time of ``make lane`` with no run behind it.
     - minor
     - The time of a named run.
     - README, Getting started.
   * - R56
     - The model places the sampling instant early at ss away from the
       nominal point.
     - serious
     - Not taken up yet.
     - Does not exist yet.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Clock decks start the clock at its mean level; from its low level CLK
       settles past 30 ns, and at ss cold never.
     - serious
     - Far die holds a stopped clock at its mean level.
     - Does not exist yet (datasheet, Operating conditions;
       crossed-ss-cold-clkrx).
