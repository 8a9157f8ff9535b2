REEF training logic
===================

The logic takes each lane's 8-bit word from the transistor demultiplexers,
trains the lane's deskew and slicer trim codes, aligns the words to the far
die's 16-bit frame and hands aligned 16-bit words to the core at 125 MHz. It is
synthesisable SystemVerilog in ``rtl/``, one module a file, and is built for 16
lanes.

Modules
-------

=================  ==========================================================
Module             Function
=================  ==========================================================
``reef_top``       Registers, sequencer, clock monitor, frame alignment
                   across lanes, the search engine and 16 lanes
``reef_regs``      Register block on ``host_clk``
``reef_train``     Step sequencer on ``host_clk`` with a time-out on each step
``reef_lane``      One lane in the ``logic_clk`` domain: elastic buffer,
                   gearbox, checker and the steps that need no search
``reef_engine``    Search engine shared by the lanes: deskew sweep and edges,
                   density trim, refine, band search and nearest code, with
                   each lane's codes, results and search state
``reef_elastic``   Four-entry elastic buffer from ``lane_word_clk`` into
                   ``logic_clk``, restarted after a word-clock slip
``reef_gearbox``   Bit slip 0 to 7 and word-pair select, marker search over
                   all 16 alignments, frame delay of 0 to 3 frames, 16-bit
                   output word
``reef_prbs7``     PRBS7 checker on 16-bit words: self-synchronising seed,
                   local generator, even and odd error counts, ones-count
                   window check
``reef_sync``      Two-flop synchroniser
``reef_pkg``       PRBS7 step function, marker word, step numbers
=================  ==========================================================

Clock domains
-------------

We use three kinds of clock:

- ``host_clk`` runs the registers, the sequencer and every step time-out. It
  does not depend on the link, so the host side still answers, times out and
  reports a failed training when the forwarded clock is absent.
- ``logic_clk`` (250 MHz from the clock slice) runs the lanes, the search
  engine and the outputs to the lane circuits. What follows the gearbox runs
  on its 125 MHz enable (``phase``, high in one ``logic_clk`` cycle of two):
  the 16-bit words, the checkers and the engine load only in those cycles.
- ``lane_word_clk`` of each lane writes that lane's elastic buffer and nothing
  else.

Every crossing is explicit:

- ``host_reset_n`` is asserted asynchronously in every domain and released
  through a two-flop synchroniser in ``host_clk`` and another in
  ``logic_clk``. The write side of each elastic buffer runs only after its
  own synchronised enable.
- A step request from ``reef_train`` is a level through a two-flop
  synchroniser. The step number, the lane mask and the settle count are set one
  host cycle before the request rises and are held while it is high.
- Each lane returns a done bit and a fail bit, each through a two-flop
  synchroniser. The fail bit is set one ``logic_clk`` cycle before the done
  bit, and the sequencer reads the fail bits one host cycle after it has seen
  the done bits. The lane's codes and search results stay in the lanes and in
  the engine, and the register block reads them straight from there. They are
  static once the training has ended, so they are read only while STATUS.busy
  is 0.
- ``clock_present`` is synchronised into ``host_clk``. A heartbeat (bit 3 of a
  ``logic_clk`` counter) is synchronised as well. ``clock_lost`` is asserted
  when ``clock_present`` is low or no heartbeat edge has been seen for 63 host
  cycles.

The elastic buffer holds four words. Entry k is written two to four
``logic_clk`` periods after the hold is released, plus k periods, whatever the
phase of ``lane_word_clk`` and the outcome of the write side's synchroniser,
and it is overwritten four periods later. The read side takes it five periods
after the release, plus k, one period clear of both. The word clock moves only
later with the deskew code after a release, by at most one deskew range
(about half a word period at ss, datasheet), so half a period is left.

Each entry carries the lap bit of the write pointer, and the reader compares
it with its own. A lost or added ``word_clk`` edge moves the writer by a whole
period, so the reader meets an entry of the other lap and restarts the buffer
(eight cycles of hold, then the start above). The checker counts its settling
only while the buffer runs, so a measurement that meets a restart goes back to
its settling and counts no word of the restart. A restart after training loses
the lane's word alignment, which a retrain restores.

Timing constraints
~~~~~~~~~~~~~~~~~~

``flow/reef_top.sdc`` holds the constraints:

- ``host_clk`` is an asynchronous clock group of its own. Every path between
  it and ``logic_clk`` ends in the first flop of a synchroniser, or carries
  data held while the request is high (step, lane mask, SETTLE, DAC_TABLE), or
  lane results read once training has ended.
- ``host_reset_n`` is a false path from the port.
- Paths from ``logic_clk`` into a word clock end only in the write-enable
  synchroniser and are false paths. Paths from a word clock into
  ``logic_clk`` (entry to reader) have a maximum of 2.0 ns of data path alone
  (``set_max_delay -ignore_clock_latency``, OpenSTA's form of a datapath-only
  maximum), half a word period, and no hold check.
- The registers of the enable domain (engine, checkers, ``aligned`` and the
  frame delay words) load one edge in two, so paths among them have a setup
  multiplier of 2 and a hold multiplier of 1. Paths into them from flops that
  load every cycle keep one period. The SDC finds these registers by the names
  of the nets they drive and stops if it finds none.

Training sequence
-----------------

Training starts when CONTROL bit 0 is written with 1. Every enabled lane runs
the steps below in parallel. A step ends when every lane still in training has
reported done, or when the step's time-out expires.

======  ==========  ========================================================  ================
Step    Name        Action in each lane                                       far_pattern
======  ==========  ========================================================  ================
1       release     Deskew and trim codes to 0, divider reset pulse,          1
                    elastic buffer start
2       deskew      Sweep at trim 0, again with a slicer that never passed    1
                    at +16 or -16, pick the eye centre and the crossing
3       trim        Clock onto the crossing, binary search of both slicers,   1
                    clock back to the eye centre
4       refine      Eye edges searched again with the trained trim, new       1
                    centre, one measurement at the centre must be clean,
                    then the band search of each slicer's threshold
5       recentre    Divider reset pulse and elastic buffer restart            1
6       align       Marker search over the 16 alignments, three markers 16    2
                    frames apart at the same alignment, then the frame
                    delay that lines the lane up with the latest lane
7       check       256 ns wait, then four PRBS7 windows on the aligned       0
                    words, which must be clean
======  ==========  ========================================================  ================

A lane that times out, finds no eye or no trim code, or fails a window is
flagged in ``lane_failed`` and takes no part in the later steps, while the
other lanes go on. When the last step has ended, ``lane_trained`` is set for
every enabled lane that has not failed, ``train_done`` is asserted and
``far_pattern`` stays at 0. A lane that is not enabled keeps its divider in
reset and is neither trained nor failed.

Writing CONTROL bit 1 (retrain) stops a training in progress and runs the
whole sequence again without a reset. Bit 0 is ignored while a training runs.
If the clock is lost during training, every lane still in training is flagged
failed and the sequence ends at once.

Measurements
------------

Every measurement starts with a code change, which the lane takes from its
next codes at the result before, or which the engine writes at the end of a
pass. The lane's checker then waits SETTLE
``logic_clk`` cycles (16 at reset, 64 ns), which covers the lane's pipeline
and the 16 bits discarded after a change. The pipeline from a code register
to the checker is about 11 cycles: one output register, 8 ns into the lane
circuits, one word, four to five words of elastic buffer and two gearbox
stages.

The checker takes the gearbox's 16-bit word at each enable edge. The next
word seeds its local generator (bits 15 to 9 are the last seven received
bits), and the following 127 bits form the window: seven whole words and bits
0 to 14 of the eighth. A window therefore holds 64 odd-slicer bits (word bits
0, 2, ... 14) and 63 even-slicer bits (bits 1, 3, ... 15), the other way round
when the bit slip is odd. A measurement takes SETTLE + 18 cycles, 136 ns at
reset. With the result the checker registers where each slicer's ones count
lies against the limits below (reef_pkg::density_t), and the engine reads
these six flags rather than the counts.

A window fails its ones check when it holds fewer than 56 or more than 72
ones. A stuck or dead lane therefore never passes, even though an all-zero
stream follows the PRBS7 recursion. A code passes when the window has no even
error, no odd error and a good ones count. For the retry and the band search
below, each slicer also passes on its own when it has no error and between 3/8
and 5/8 ones (24 to 39 of its 63 even bits, 24 to 40 of its 64 odd bits).

A band-search measurement counts two windows. Because 127 is odd, the second
window shows each slicer the PRBS7 phases that the first one showed the other
slicer, so each slicer sees 126 of the 127 phases. One window shows it only
half of them and can miss the pattern that sets an edge of the eye.

Without the ones check an all-zero lane would pass at every code, and the
deskew sweep below would still reject it, because such a run has no failing
code on either side. The ones check makes the rejection direct and covers the
check step as well.

Search engine
~~~~~~~~~~~~~

One engine in ``reef_top`` runs the searches of all 16 lanes. Each lane keeps
its elastic buffer, gearbox, marker comparator, checker with its settle and
window counters, and the steps that need no search (release, recentre, align,
check). The engine keeps each lane's codes, results and search state.

The next codes of a measurement depend only on whether it passed, or on each
slicer's flag in the density search. So every lane also holds its next codes
for both outcomes of the measurement that runs (about 30 bits: two deskew or
even-trim codes, two odd-trim codes, whether a measurement follows and how
many windows it counts). At the result the lane takes the codes of its
outcome and starts its next measurement at the same enable edge, a path of a
few gates from the checker's flags.

The rest of the work runs in a pipeline while that measurement runs. A lane
that has taken a result enters it at an enable edge, in rotation from the
lane after the last one picked. Each stage takes one enable period and holds
one lane:

- read: the lane's stored state and its outcome are read into the pipeline;
- update: the outcome moves the bounds of the search. A search that ends
  records its edge or value and sets up the next target in the same pass,
  and the results are written at the end of this stage;
- bounds: the probe that runs now, and the bounds of its search after
  either outcome;
- next codes: the probes of both outcomes, written back with the state at
  the end of the stage.

A result that comes before its lane's next codes are written waits for them
(a ready bit per lane), so lanes that start together wait once and then keep
their spread. Steps that need no measurement (the choice after a sweep, the
set-up of a band edge, the nearest-code steps) take a pass of their own, and
a lane left in such a step at its write-back goes straight back to the read
stage, ahead of the lanes waiting for a pick. The even slicer's nearest-code
steps run in the passes of the odd slicer's band search.

A lane leaves its search as soon as its step ends, by completion, time-out,
retrain or a lane left out of the next step. Its mode returns to idle, and its
ready bit, its wait for a pass and its place in every pipeline stage are
dropped with it, so nothing of the old search reaches the next one. The
lanes' search levels are taken on the enable, so that every path behind them
has two periods.

The search state is a packed union with one named view a search (sweep,
edge, density, band). The edge view keeps the sweep's run end and its
neighbouring passing codes at the same bits. The mode, the fail bit, the
codes, the state and the next codes are reset flops. The results are enable
flops without a reset, cleared at the start of each deskew step.

Deskew
~~~~~~

The sweep measures every even code (0, 2, ... 126), 64 codes in all. The
codes are at most 31 ps apart at every corner, so an error run of 50 ps or
more around a crossing always contains a swept code. We sweep this densely
because a wide eye leaves a narrow error run (about 70 ps at ss), which a
sweep of every eighth code (up to 125 ps apart) can step over. No run then has
a failing code on both sides and the lane fails.

Among the runs of passing swept codes we pick the widest that has a failing
code on both sides, the lowest one on a tie. Each edge is then settled by one
measurement of the odd code between the last failing and the first passing
swept code, and the eye centre is the mean of the edges, rounded down. The
run is tracked as each result arrives (its start, its length, the last passing
code before it and the first after it), so the logic holds no search across
the whole sweep.

The crossing is the centre of the error run next to the chosen eye. We take
the run to the right of the eye when a passing swept code follows it, and
otherwise the run to the left when a passing swept code precedes it. The far
edge of that run is found to one code in the same way. When neither run is
bounded inside the range, the crossing is the centre of the longer one, taken
up to the end of the range.

When the sweep at trim 0 finds no run, an offset beyond half the eye is the
likely cause. Each slicer that never passed on its own is set to +16 (half the
trim range) if it read more ones than zeros over the sweep, and to -16
otherwise, and the sweep runs again. A slicer that still never passes goes to
the other sign for a third sweep. The lane fails when the third sweep finds no
run, or at once when both slicers passed on their own but no shared run exists.

Refine runs after trim. Each edge is searched again by binary search between
four codes beyond the old edge and the centre.

Trim
~~~~

The clock is placed on the crossing, so half of the bits are sampled at the
crossing level, and the ones density of each slicer falls from about 3/4 to
about 1/4 as its threshold passes that level. The search uses the signed code
s (-31 to +31, a larger s raises the threshold). For each slicer:

- s_low is the smallest s at which the ones density over the window is at
  most 5/8 (at most 39 of 63 even bits, at most 40 of 64 odd bits);
- s_high is the largest s at which the ones density is at least 3/8 (at least
  24 ones for either slicer);
- the trained code is (s_low + s_high) / 2, rounded toward zero.

Each bound is a six-step binary search, and both slicers search together, so
trim takes 12 measurements. A slicer whose density is still above 5/8 at +31,
or still below 3/8 at -31, has no trim code and its lane fails.

This places each threshold near the crossing level, inside the eye but not at
its centre. The band search at the end of the refine step moves it there.

Band search
~~~~~~~~~~~

After refine the clock sits at the eye centre, where every threshold inside the
open band passes. On the model, whose trim steps are those of the resistor
fixture (DAC_TABLE's reset values are their mean over both signs), the band is
about 35 codes wide at tt; behind the preamplifier it is wider than the whole
trim range (below). For each slicer we find its two edges, the lowest and the
highest passing code, and take the code whose threshold lies nearest the
middle of the two edge thresholds:

- the even slicer's edges are each a five-step binary search between the
  value from the trim step and 31 codes away from it, clipped to the range;
- the odd slicer's edges are each a three-step search within 4 codes of the
  even edge moved by the difference of the two trim-step values, because both
  slicers see the same eye;
- the middle is taken in mV through the trim DAC table (DAC_TABLE), and the
  code nearest to it is found from the table in three passes (below).

One slicer searches while the other stays at its trim-step value. A slicer
outside its band makes errors in the word that seeds the checker, and that
corrupts the other slicer's count as well. A slicer whose edge search ends at
-31 or +31 keeps its trim-step value, because that end is not an edge of the
eye, and the odd slicer then searches that edge over the whole range.

The table is needed because the trim steps that the model carries, and that
DAC_TABLE resets to, are far from linear over the band. They are the steps of
the slicer behind the resistor fixture of ``model/params/tt.txt`` (datasheet,
Register map), and the figures of this paragraph hold for that table only. At
tt the threshold steps 3.1 mV from magnitude 3 to 4 and 14 mV from 15 to 16.
With band edges at -21 and +14 (-199.6 mV and +120.7 mV) the middle in codes
is -3.5, whose threshold is about -28 mV, while the middle in mV is -39.5 mV.
The reset values of DAC_TABLE are the mean step of both signs of the slicer
characterised behind that fixture on the schematic at tt (``make params``). A
different corner scales the steps but hardly changes their shape, and a scale
does not move the middle.

Behind the preamplifier, as the lane places both slicers, a code moves the
threshold by the slicer_lsb bench's step (``signoff/pending``,
slicer-trim-lsb), about a third of the fixture's. The +-31-code trim range is
then narrower than the open band at the eye centre, so both edge searches end
at -31 or +31 and each slicer keeps its trim-step value, which sits at the
crossing level rather than at the eye centre (datasheet, Exceptions, Trim
DAC; ``signoff/pending``, review-r24).

The engine computes the nearest code from the table in three passes. With S
the sum of the signed steps of the two edges (in 0.5 mV, twice the middle in
mV), the trained code has the sign of S, and its magnitude is the count of
table middles (step m plus step m + 1) below the magnitude of S, or at the magnitude of S when S is
negative. For a table that rises with the magnitude, as the characterised
steps do, this is the code whose step lies nearest S / 2, the lower code on a
tie. The engine finds it as follows:

- the first pass reads the steps of both edges and forms S;
- the second counts, with 31 comparators on the table, the magnitudes m with
  twice their step below the magnitude of S (at the magnitude of S for a negative S), which for a rising
  table is the last such magnitude k;
- the third reads steps k and k + 1 and adds one when their middle is also
  below the magnitude of S.

Every middle below k is then below the magnitude of S and every middle above k + 1 is not,
so the count is exact for any rising table. A unit check in Python over every
pair of edges from -31 to +31 on the reset table found the same code as the
count of middles in all 3969 pairs (run by hand, not kept as a test). The
even slicer's steps run in the passes of the odd slicer's band search, and
only the odd slicer's three passes follow the last measurement.

A band probe counts two windows, and three when it lies within three codes of
the edge being searched, because there a code passes or fails by a margin
that noise can cross (design notes, Shared search engine). The band search
takes 16 probes, eight of them of three windows, about 3.9 us.

Word alignment
~~~~~~~~~~~~~~

While ``far_pattern`` is 2 the far die must send:

- the marker word 0xED14, bit 0 first, in every frame whose number in the far
  die's own frame count is a multiple of 16;
- PRBS7 in the other 15 frames;
- with one frame count for all lanes, so that frame n of every lane leaves in
  the same 8 ns slot, whatever the lane's own framing within it.

The far die changes pattern only on a frame boundary. The marker's 16 cyclic
rotations all differ, in at least 8 bits from one another. No 16-bit window of
PRBS7, and no window that spans a marker and PRBS7 at any PRBS7 phase, equals
the marker, so every match is a marker. The nearest PRBS7 window differs from
it in 3 bits.

The gearbox compares all eight bit slips of its 24-bit history with the marker
in every ``logic_clk`` cycle and notes the phase of the cycle (``rx_valid``
high or low) as the word-pair select. An alignment is taken when the marker
has come back at the same slip and pair exactly 16 frames later, twice. A lane
aligned on the low phase is delayed by one cycle, so every lane presents its
frame in the same ``rx_valid`` cycle, including lanes whose framing is a whole
8-bit word apart. A lane that finds no alignment within 160 frames (1.28 us)
gives up and fails the step.

Lanes whose framing differs by whole frames are lined up next. A 4-bit frame
count in ``reef_top`` steps with every frame, and each lane notes the count at
which its aligned marker reaches ``rx_word`` (its marker phase). When every
lane in the step has noted its phase or given up, ``reef_top`` scans the
lanes one a cycle and finds the latest phase, counted from the first aligned
lane so that the count may wrap. Each lane then delays ``rx_word`` by the
number of frames by which its phase leads the latest one, up to 3 frames
(48 bits), and a lane that leads by more fails the step. Every lane then hands
over the same far-die frame in the same ``rx_valid`` cycle. The marker period
of 16 frames tells apart differences of up to 7 frames, more than the delay
reaches.

``rx_valid`` is high in one ``logic_clk`` cycle in two. ``rx_word`` changes
with it and holds for two cycles.

Step times
----------

The estimates below count the measurements of a lane that passes at every
step, with SETTLE at 16.

========  ===================================  ============  ================
Step      Measurements                         Estimate      Time-out (reset)
========  ===================================  ============  ================
release   none                                 0.1 us        100 (1 us)
deskew    64 swept, 2 edge, 1 crossing         9.5 us        3000 (30 us)
trim      12                                   1.8 us        400 (4 us)
refine    up to 15, band search 16 of 2 or 3   5.6 us        1000 (10 us)
          windows
recentre  none                                 0.1 us        100 (1 us)
align     none, three markers and a scan       0.6 us        200 (2 us)
check     4 windows after 256 ns               0.6 us        200 (2 us)
========  ===================================  ============  ================

Time-outs are in ``host_clk`` cycles and the times in brackets assume a
100 MHz host clock. The deskew, trim and refine steps are made of
measurements of SETTLE + 18 cycles, so their time-outs, given for SETTLE = 16,
stretch in proportion to SETTLE + 17: the sequencer's timer of such a step
advances once for every SETTLE + 17 steps of 33 in a fraction accumulator.
A deskew that needs a retry takes two or three sweeps of about 9.5 us each,
so a lane with a large slicer offset takes training beyond 20 us.

Verification
------------

The benches in ``tests/rtl`` stop with an error on the first failed check.
``top_tb`` runs under Verilator with ``--timing``, where it takes seconds
instead of minutes, and the others run in Icarus. ``top_tb`` prints the same
lines under both. ``make rtl-test`` runs them all, ``make rtl-lint`` runs Verilator
lint and a Yosys synthesis of ``reef_top``, and ``tests/test_rtl.py`` calls
both.

=================  =========================================================
Bench              Cases
=================  =========================================================
``prbs7_tb``       16-bit words on the enable: clean stream (64 ones in the
                   window), one flipped even bit and one flipped odd bit
                   (exactly one error each), the last bit inside and the
                   first bit outside the window, the slicers swapped by an
                   odd slip, all-zero and all-one input (both fail the
                   window), a buffer restart in mid-measurement (its words
                   not counted) and the density flags against the window's
                   counts (and all clear or all set for all-zero and all-one
                   input)
``engine_tb``      ``reef_engine`` with two lanes and a stub checker whose
                   result comes two enable edges after each start, before
                   the pipeline has written the next codes: every window
                   passes, so each sweep measurement must come at the next
                   even code, 64 in all, and the sweep must end
``gearbox_tb``     The marker once every 16 frames at every offset from 0
                   to 15 bits, each reaching its own slip and pair, with the
                   marker on ``rx_word`` at the noted marker phase; frame
                   delays of 0 to 3 moving the marker by as many frames; a
                   stream without the marker given up
``top_tb``         ``reef_top`` with 16 behavioural lanes (PRBS7 far die,
                   250 ps transitions, 15 mV of ISI, +-30 ps jitter, a
                   9 ps deskew step, codes reaching the slicers 8 ns late,
                   word clocks that follow the deskew code, slicer offsets
                   of 0, +-30 and +-80 mV, frame offsets of 0 to 15 bits
                   plus 0, 1 or 2 whole frames). Every lane must train with
                   both thresholds within 12 mV of the eye centre and the
                   sampling phase within two steps and 10 ps of it, its
                   words must be the far die's frames in order, and every
                   lane must hand over the same frame in the same
                   ``rx_valid`` cycle. A retrain must give the same.
                   Case ``faults`` has a dead lane and lanes at +200 mV and
                   -200 mV, which must be flagged failed. Case ``fast`` has
                   a 7 ps step, skews that put the crossing at codes 0,
                   32, 64, 96 and 127, and offsets within +-30 mV. Case
                   ``table`` has the trim DAC of DAC_TABLE's reset values
                   (the slicer at tt, steps of 3 to 15.5 mV) in place of a
                   linear one, with the offsets of case ``fast``. Every case
                   first checks that a register write on the first
                   ``host_clk`` edge after the release of ``host_reset_n``
                   is not taken, and that read data appears at the first
                   ``host_clk`` edge after its address and not before
``reset_tb``       Reset with the forwarded clock running, absent, and
                   stopped while ``clock_present`` stays high, every output
                   bit sampled every 0.5 ns for X or Z, and a training
                   start that must end in every case
=================  =========================================================

In ``top_tb`` (behavioural lanes, not the model) the training takes
28.98 us of host time in the nominal case and 28.76 us in its retrain,
because the lanes at +-80 mV need a second sweep, 36.90 us in case
``faults``, where the lanes that cannot train take three sweeps, 19.63 us in
case ``fast`` and 19.61 us in case ``table``, where no lane needs a retry
(``make rtl-test`` on 6b74c3f). Only cases
``fast`` and ``table`` are held to 20 us. The nominal case must end within
30 us and case ``faults`` within 40 us. In the lanes at +-80 mV one edge of
the band lies beyond the trim range, so the other slicer searches both its
edges over the whole range, which adds about 1 us. These figures come from
the bench's own lane model and say nothing about the transistor lane
(``make rtl-test``, this tree).

The reset bench ``benches/reset.py`` runs ``reset_tb`` in the three cases and
prints ``unknown_output_bits``, which the specification holds at 0, with each
case's count and whether its training ended.

Routed logic
------------

The flow bench (``signoff sim signoff/reef.toml flow``, ``benches/flow.py``)
takes ``reef_top`` through the kit's stock OpenROAD flow (``flow/run.sh``,
``flow/config.mk``) and then checks the routed netlist at gate level. It runs
inside ``signoff run`` beside the transistor benches.

- Synthesis is hierarchical (SYNTH_HIERARCHICAL = 1) without Yosys's generic
  ``abc`` pass (SYNTH_ARGS = -noabc), and the modules are flattened after
  mapping. Adders are left to the flow's ``abc`` mapping rather than to the
  kit's half- and full-adder cells (ADDER_MAP_FILE empty), which ``abc``
  could not restructure. NUM_CORES follows ``nproc``.
- Timing is repaired and reported at three Liberty corners: ss at 1.60 V and
  100 C, ff at 1.95 V and -40 C, and ff at 1.95 V and 100 C, where some arcs
  are faster than cold. The SDC's 5 % derate holds at all three. The
  specification's setup and hold rows take the worst of the first two, and
  hold at ff hot has a row of its own (flow_hold_slack_fast_hot).
- The floorplan only drops synthesis's buffers, because before placement
  the reset nets' thousands of loads put their recovery checks tens of ns
  short and setup repair there gains nothing. The core keeps 4 um from the
  die edge (CORE_MARGIN), clear of the IO pins on met3.
- Port budgets follow the clock tree, so the repair runs after the tree is
  built (``flow/post_cts.tcl``). Only hold is repaired there, and it may add
  delay where setup already fails; setup repair after the tree gained tenths
  of a ns on paths tens of ns short and once stopped OpenROAD on an
  assertion. The router's own repair is skipped. The reasons are in the
  design notes (Routed logic).

The gate-level checks use the netlist that the flow has just routed, so they
run at the end of the same bench, because benches share no files:

- The reset test: ``reset_tb`` built with ``-DGATE_LEVEL`` on the routed
  netlist and the kit's cell models (``primitives.v`` and
  ``sky130_fd_sc_hd.v`` with FUNCTIONAL), whose flops switch 50 ps after
  their clock while every gate switches at once. It prints
  ``gate_unknown_output_bits`` over the three cases (running, absent,
  stopped) and each case's count.
- The equivalence proof: Yosys reads the synthesised netlist
  (``1_2_yosys.v``) and the routed one with the tt Liberty's cell functions,
  drops the cells without a function (tap, fill, decap and antenna cells)
  when it flattens, starts every register at zero, takes every flop as
  clocked by one clock and every asynchronous reset as synchronous, and
  builds a miter that ABC's ``dprove`` decides. ``gate_equivalent`` is 1 for
  a proof and 0 for a counterexample, and an undecided proof stops the bench.
  A register moved to another clock would not be seen, and the flow neither
  retimes nor moves a register between clocks.

The bench prints the slack of each check at each corner, the route's DRC
violations, the logic cells, flops and cell area of the routed netlist, the
synthesis's cell count, and the wall and CPU time of each flow stage and of
the gate-level checks. Their values are in the datasheet (Results).

Threshold centring on the model
-------------------------------

The logic bench (``signoff sim signoff/reef.toml logic``) judges each trained
threshold against the vertical eye centre, the mean of the lowest one and the
highest zero at the slicer's own sampling instant, within 12 mV. The figures
below come from the model on the committed typical parameters (schematic,
``model/params/tt.txt``).

==========================================  =======  =============  ===========  ===========
Figure                                      Density  Density trim,  Band search  Shared
                                            trim     64-code sweep               table scan
==========================================  =======  =============  ===========  ===========
``failures``                                2        2              0            0
``lanes_trained``                           16       16             16           16
``unreachable_lanes_flagged``               3        3              3            3
``nominal_training_us``                     8.78     14.84          18.68        18.80
``offsets_threshold_miss_mv``               18.87    25.76          6.76         9.14
``clock_error_trim_threshold_miss_mv``      18.15    24.45          8.46         7.84
``nominal_word_frame_spread``               1        1              0            0
==========================================  =======  =============  ===========  ===========

The first column is the logic before the band search with the 16-code sweep,
the second the same trim with the 64-code deskew sweep, the third the band
search with a table multiplexer in each lane, the fourth the table scan
shared by the lanes, before the shared search engine (logic bench on
e819a12, which also gives ``drift_margin_before_retraining_ui`` 0.1179 against 0.1691
for the third). With the one-stage shared engine of 85440e5 the bench gave 0
failures in 16 cases, 16 lanes trained, 3 unreachable lanes flagged, 18.65 us
of nominal training, 6.61, 6.98, 8.46 and 9.07 mV in the four threshold cases,
a word frame spread of 0 and a drift margin of 0.1262 UI
(``build/model/reef_model bench model/params/tt.txt``). With the two-stage
visit of this tree it gives 1 failure (case ``retry``, 19.45 mV against
12 mV; ``signoff/pending``, logic_failures), 16 lanes trained, 3 unreachable
lanes flagged, 18.80 us of nominal training, 8.51, 9.19, 8.37 and 19.45 mV
in the threshold cases (offsets, clock_error_trim, word_clk_slips, retry),
a word frame spread of 0 and a drift margin of 0.1262 UI (logic bench in the
clean-clone ``.ci/run`` of 81bb329). The pipelined engine's figures are in
the design notes (Routed logic). Five of
the cases are new: ``disabled_lane``, ``settle_timeout``, ``word_clk_slip``,
``word_clk_slips`` and ``retry`` (``doc/model.rst``).

The last column differs from the third only in timing. The nearest codes
were checked against the walk on the band edges of both cases, and all 64
agree, but several band edges moved by one code because every measurement
now falls at a different time in the model's noise. The third column's
logic with idle cycles added before the end of the trim step gives the
figures below, so differences of this size come from timing alone.

============  ===========  ===============  ==============  ============
Idle cycles   Training us  Offsets miss mV  Clock error mV  Drift margin
============  ===========  ===============  ==============  ============
0             18.68        6.76             8.46            0.1691
8             18.68        6.76             9.19            0.1893
20            18.68        6.76             9.19            0.1691
40            18.80        9.61             8.46            0.1382
60            18.92        7.98             8.46            0.1691
============  ===========  ===============  ==============  ============

The miss has two causes, both in the trim step:

- The density search runs with both slicers clocked at the crossing code,
  half a UI from the eye centre, and centres each threshold between the
  5/8 and 3/8 points of the crossing levels. On this channel that middle lies
  up to 11 mV either side of the vertical eye centre at the sampling instant,
  lane by lane. In case ``offsets`` the even slicer of lane 15 has
  s_low -6 (-48.0 mV) and s_high -3 (-26.2 mV), a middle of -37.1 mV against
  an eye centre of -48.2 mV.
- The middle is taken in codes, and the trim DAC's steps run from 3.1 mV to
  14 mV, so rounding adds up to 7 mV.

We tried three ways to move the threshold to the eye centre after refine:

- Band at the eye centre with the middle taken in codes. The band is about 35
  codes wide, and the DAC's nonlinearity over it put thresholds up to 31.9 mV
  off (20 misses in case ``offsets``). A band searched within 15 codes of the
  trim value hit both limits and changed nothing. With one window a
  measurement the edges came out up to a code too wide, because a window shows
  each slicer only half of the PRBS7 phases.
- Bands at two phases near the eye edges, where the band is 10 to 20 codes
  wide, with the middle taken in codes as the mean of four edges. Phases set
  from the refined edges failed on the lanes at +80 mV, whose refined eye is
  27 codes wide against 36 elsewhere, because refine looks only four codes
  beyond the sweep's edges. Phases at 3/8 UI either side of the centre, with
  half a UI taken from the crossing, gave 5 misses, at worst 16.2 mV, and the
  two bands of one slicer had middles up to 16 mV apart. At 5/16 UI the bands
  were wider and the DAC's nonlinearity gave 14 misses. At 7/16 UI the trim
  value no longer passed and the bands collapsed.
- Band at the eye centre with the middle taken in mV through the DAC table,
  as described above. No threshold misses. This is kept.

The band search costs 3.3 us of the 20 us training budget, and the nominal
training ended at 18.80 us on e819a12 (logic bench). It ended at 18.68 us with a
table multiplexer in each lane, where the walk to the odd slicer's code
took about 15 cycles after its last measurement against up to 64 for the
two turns of the table.

Size
----

``make logic-size`` prints the cells, flops and area of ``reef_top`` at
LANES = 16 from Yosys with the hierarchy kept and the tt Liberty. The figures
of this tree and of the tree before the shared engine are in the design notes
(Shared search engine), and the budget stands in ``signoff/pending``
(logic-size).

Register map
------------

The register map, with the reset values of DAC_TABLE, is in the datasheet
(``doc/datasheet.rst``, Register map). ``reg_read_data`` is registered, so a
read has one ``host_clk`` of latency.
