REEF receive slice
==================

REEF is the receive slice of a die-to-die link in the style of UCIe, for
chiplets on an organic package. One slice receives 16 single-ended data lanes
at 2 Gb/s each and one forwarded 1 GHz clock. It is built in SKY130 and runs
from a 1.8 V +-5 % supply at junction temperatures from -40 to 105 C. The
slice is delivered as hand-written SPICE for the circuits, a Magic script for
the drawn preamplifier and SystemVerilog for the training logic.

The front end of every lane is a current-mode current-mirror preamplifier with
current-current feedback and balanced NMOS/PMOS stages. It terminates the line,
holds the input at VDD/2 and turns the line current into the slicer input
voltage. Two StrongARM slicers on opposite edges of the deskewed forwarded
clock sample each lane, and two 1:4 demultiplexers hand an 8-bit word at
250 MHz to the logic. The logic trains each lane on its own. It finds the
deskew code and both slicers' trim codes, aligns the words to a marker, checks
PRBS7 and hands aligned 16-bit words to the core at 125 MHz.

.. code-block:: text

    far die (bench)           package (bench)             REEF lane (transistors)                    logic (RTL)
    PRBS7 --40R--[25 mm coupled RLGC]--pad--preamp--+--slicer even (CLK)---demux4--+
    neighbours (other seeds)  FEXT -25 dB     replica  +--slicer odd (CLKB)--demux4--+--word[7:0]--> reef_top: elastic buffer,
                                                              ^                ^                    PRBS7 check, deskew and trim
                                                              |  div4 ---------+                    search, word align, registers
    1 GHz clock --40R--[same trace]--pad--preamp--MIM--clkrx--+--(16 lanes)--deskew--clkbuf (duty loop)   on a host clock
                           REEF clock slice (shared)      |    \--div4--logic_clk            ^ deskew[6:0], trim[5:0] x2
                                                          \--clock_present

Clock slice and lanes
---------------------

A slice is one clock slice and 16 lanes. The clock slice receives the
forwarded clock once, so the clock pad carries one termination and one pad
capacitance however many lanes are placed. It drives ``clk_dist``, a 1.5 mm
wire that reaches the deskew input of every lane, and ``logic_clk``, which is
divided from the receiver output ahead of the wire. Each lane deskews
``clk_dist`` with its own code, so the lanes' word clocks differ by up to one
deskew range.

The lane testbench loads ``clk_dist`` with 15 more deskew inputs and the wire,
and charges the whole clock slice to the one lane in its energy figure.

The logic (``reef_top``) drives the codes and ``div_reset`` of every lane,
reads each lane's words through an elastic buffer into the ``logic_clk``
domain, and keeps its registers and every step time-out on a host clock that
does not depend on the link. With the forwarded clock absent it still times
out and flags every lane.

Pins
----

Lane
~~~~

One lane (``circuits/lane.spice``) is placed for each data line.

.. list-table::
   :header-rows: 1
   :widths: 16 8 18 22 36

   * - Pin
     - Direction
     - Domain
     - Level
     - Function
   * - pad_data
     - in
     - line
     - analog, held at VDD/2
     - data line, terminated by the data preamplifier
   * - clk_dist
     - in
     - forwarded clock
     - CMOS
     - clock from the clock slice
   * - ibias
     - in
     - static
     - 100 uA into the pin
     - preamplifier bias (see Bias current)
   * - d0 .. d6
     - in
     - ``logic_clk``, retimed in the lane
     - CMOS
     - deskew code, 8 * coarse + fine, d0 is bit 0, a larger code is later
   * - te0 .. te5, to0 .. to5
     - in
     - ``logic_clk``
     - CMOS, static during a measurement
     - even and odd slicer trim, bit 5 the sign (set lowers the threshold)
   * - div_reset
     - in
     - ``logic_clk``, retimed in the lane
     - CMOS, high is reset
     - holds div4
   * - w0 .. w7
     - out
     - ``word_clk``
     - CMOS
     - word bits in arrival order, w0 first; w0, w2, w4, w6 from the odd slicer
   * - word_clk
     - out
     - own
     - CMOS, 250 MHz
     - clock the word is launched on
   * - vdd, vss
     - supply
     -
     - 1.71 to 1.89 V
     - supply and ground

Clock slice
~~~~~~~~~~~

One clock slice (``circuits/clkslice.spice``) serves the 16 lanes.

.. list-table::
   :header-rows: 1
   :widths: 16 8 18 22 36

   * - Pin
     - Direction
     - Domain
     - Level
     - Function
   * - pad_clk
     - in
     - line
     - analog, held at VDD/2
     - forwarded clock line, terminated by the clock preamplifier
   * - ibias
     - in
     - static
     - 100 uA into the pin
     - clock preamplifier bias (see Bias current)
   * - clk_dist
     - out
     - forwarded clock
     - CMOS, 1 GHz
     - clock to the 16 deskew lines, parked low while no clock is present
   * - logic_clk
     - out
     - own
     - CMOS, 250 MHz
     - divided from the receiver output ahead of the wire, to ``reef_top``
   * - logic_reset
     - in
     - asynchronous, retimed in the divider
     - CMOS, high is reset
     - holds the ``logic_clk`` divider
   * - clock_present
     - out
     - asynchronous
     - CMOS, high while the clock runs
     - clock detector in clkrx, to ``reef_top``
   * - vdd, vss
     - supply
     -
     - 1.71 to 1.89 V
     - supply and ground

Training logic
~~~~~~~~~~~~~~

``reef_top`` (``rtl/reef_top.sv``) is built for ``LANES`` = 16. Lane l takes
bits 8l to 8l + 7 of ``lane_word`` (bit 8l is w0) and drives bits 7l to
7l + 6 of ``lane_deskew`` (d0 to d6) and bits 6l to 6l + 5 of each trim bus.

.. list-table::
   :header-rows: 1
   :widths: 22 8 16 14 40

   * - Port
     - Direction
     - Domain
     - Level
     - Function
   * - host_clk
     - in
     - own
     - CMOS
     - registers, sequencer and time-outs, independent of the link
   * - host_reset_n
     - in
     - asynchronous
     - low is reset
     - asserted asynchronously in every domain, released through a
       synchroniser in ``host_clk`` and in ``logic_clk``
   * - reg_address[7:0], reg_write, reg_write_data[31:0]
     - in
     - ``host_clk``
     - CMOS
     - register write on the ``host_clk`` edge with ``reg_write`` high
   * - reg_read_data[31:0]
     - out
     - ``host_clk``
     - CMOS
     - registered read of ``reg_address``, one ``host_clk`` later
   * - logic_clk
     - in
     - own
     - CMOS, 250 MHz
     - from the clock slice
   * - clock_present
     - in
     - asynchronous
     - CMOS
     - from the clock slice, synchronised into ``host_clk``
   * - lane_word_clk[15:0]
     - in
     - own, one a lane
     - CMOS, 250 MHz
     - ``word_clk`` of each lane
   * - lane_word[127:0]
     - in
     - ``lane_word_clk`` of its lane
     - CMOS
     - w0 to w7 of each lane
   * - lane_deskew[111:0]
     - out
     - ``logic_clk``
     - CMOS
     - deskew codes
   * - lane_trim_even[95:0], lane_trim_odd[95:0]
     - out
     - ``logic_clk``
     - CMOS
     - trim codes, sign and magnitude
   * - lane_div_reset[15:0]
     - out
     - ``logic_clk``
     - high is reset
     - ``div_reset`` of each lane, held high for a lane that is not enabled
   * - far_pattern[1:0]
     - out
     - ``host_clk``
     - CMOS
     - pattern that the far die must send (see Training)
   * - rx_word[255:0]
     - out
     - ``logic_clk``
     - CMOS
     - aligned 16-bit word of each lane, bits 16l to 16l + 15, bit 0 first
       in time
   * - rx_valid
     - out
     - ``logic_clk``
     - CMOS
     - high one cycle in two, when ``rx_word`` changes
   * - train_done
     - out
     - ``host_clk``
     - CMOS
     - set at the end of a training, cleared by a start or retrain
   * - lane_trained[15:0], lane_failed[15:0]
     - out
     - ``host_clk``
     - CMOS
     - outcome of the last training for each lane
   * - clock_lost
     - out
     - ``host_clk``
     - CMOS
     - ``clock_present`` low, or no ``logic_clk`` heartbeat (``doc/logic.rst``,
       Clock domains)

The RTL has no supply pins. The lane code inputs are CMOS levels of the
slice's vdd, so the logic must run from the same supply or drive them through
level shifters.

Bias and reset of each instance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Instance
     - Bias
     - Reset or start-up
   * - pad
     - none
     - none
   * - replica
     - its own resistor reference from vdd
     - none
   * - preamp
     - ibias (100 uA), plus a resistor reference for the level shifts
     - servo capacitor split between the rails, so the servo node starts
       near its operating point
   * - clkrx
     - its own resistor references
     - the clock detector parks the output low and holds the duty loop while
       no clock runs
   * - deskew
     - none
     - the code register loads on the deskewed clock once it runs
   * - clkbuf
     - its own resistor reference
     - the duty loop winds onto a floor while CLK is parked
   * - slicer
     - its own trim divider
     - precharged every cycle
   * - div4
     - none
     - div_reset (lane) or logic_reset (clock slice)
   * - demux4
     - none
     - none, and words are valid one word_clk period after div_reset is
       released

Operating conditions
--------------------

The figures in this datasheet hold under the conditions below. The driver, the
channel and the neighbours are the project's own bench models, and no
compliance with a standard is claimed.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameter
     - Condition
   * - Supply vdd
     - 1.71 to 1.89 V (1.8 V +-5 %)
   * - Junction temperature
     - -40 to 105 C
   * - Data rate
     - 2 Gb/s a lane, 16 lanes
   * - Forwarded clock
     - 1 GHz, same driver and trace as the data. Before it starts and while
       it is stopped, the far die must hold the line at the clock's mean
       level, for example with its driver turned off so that the line rests
       at VDD/2. From a clock held at its low level CLK settles later than
       30 ns, and at ss, 1.71 V, -40 C the clock slice gives no clock at all,
       so no lane receives (failing; Exceptions, slow and cold)
   * - Bias current
     - 100 uA into each ibias pin, 17 pins a slice
   * - host_clk
     - 100 MHz, the frequency that the time-out reset values and the model
       assume
   * - Far-end driver (bench)
     - 200 mV open-circuit swing about VDD/2 behind 40 ohm, 60 ps edges
   * - Channel (bench)
     - 25 mm coupled organic-package trace, 3 dB loss and -25 dB far-end
       coupling at 1 GHz, neighbours sending other PRBS seeds
   * - Pad and ESD
     - 200 fF at each end of the line

CI judges every row at three corners of ``signoff/reef.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - ss
     - ss
     - 1.71 V
     - 105 C
     - high
   * - ff
     - ff
     - 1.89 V
     - -40 C
     - low

The four crossings of process, supply, temperature and passives that these
corners leave out are run by hand and reported in
``doc/crossed_corners.rst`` (see Crossed corners below).

Exceptions
~~~~~~~~~~

The slice does not yet hold its figures everywhere in the range above. Each
exception is **open** and stands in ``signoff/pending`` under the key given.

- Slow and cold (ss, 1.71 V, -40 C). From a clock that starts at its mean
  level the clock path settles in 38.1 ns against 30 ns with 11.8 ps of
  CLK/CLKB skew against 10 ps. From a clock held at its low level before it
  starts no clock comes through there: the clkrx bench sees no edge, and
  neither does the whole clock path through the preamplifier, so no lane
  receives. The lane bench gives no figure there (``doc/crossed_corners.rst``;
  crossed-ss-cold-clock-path, crossed-ss-cold-clkrx).
- Supply ripple. The front end passes supply ripple to the slicer input with
  a differential gain that peaks at 6.6 V/V near 4.3 MHz (design review R23,
  AC run at tt on the schematic), so 10 mV of ripple there puts about 66 mV
  on the slicer input. The figures of this datasheet hold for a quiet supply
  only (review-r23).
- Run length. The reference input follows the data through the slicers'
  averaging resistors, and after a data step the differential at the slicer
  falls by about 22 % within 20 to 30 ns (design review R26, lane bench's step
  deck at tt run to 60 ns). PRBS7's longest run is 3.5 ns, and no longer run
  is characterised (review-r26).
- Deskew code moves. Training moves the deskew code by up to 15 coarse taps
  at once, which the deskew line's switching rule forbids, and even a
  one-tap step loses a CLK edge at some coarse boundaries at tt and ss. A
  lost edge slips ``word_clk``, and the elastic buffer restarts (design review
  R22 and R5; deskew_switching_clk_edges, review-r22).
- Trim DAC. Behind the preamplifier the +-31-code trim range is narrower than
  the open band at the eye centre, so the band search finds no edge and the
  trained code stays the density search's, which sits at the crossing level
  rather than at the eye centre. At other corners and on fresh parameters
  trained thresholds land 13.8 to 19.7 mV from the eye centre against 12 mV,
  so slicer_residual_offset is missed with the logic's trim (design review
  R24 and R25; logic-params-fresh, review-r24, review-r25).
- Clock neighbours. The forwarded clock's neighbour lines are quiet in every
  deck and in the model, so the clock edge movement that their data causes is
  not in any figure (design review R27; review-r27).
- Logic timing. The routed logic does not meet its clocks at the slow
  Liberty corner, nor at the fast one, so ``logic_clk`` at 250 MHz and
  ``host_clk`` at 100 MHz are not yet closed (Word interface, Timing;
  flow_setup_slack).

Bias current
~~~~~~~~~~~~

Each preamplifier (one a lane, one in the clock slice) takes 100 uA into its
``ibias`` pin. No other block uses the pin. In ``circuits/preamp.spice`` the
pin is the drain and gate of XNB0, a diode-connected low-threshold NMOS
(W = 5 um, L = 0.5 um, two devices) whose source is vss. The chip must
therefore source the current into the pin, and the pin sits one gate-source
voltage of XNB0 above vss. Every bench feeds it from a 100 uA source from vdd
(for example ``benches/preamp_zin.sp`` and the lane deck in
``benches/reef_bench/deck.py``). preamp_offset sweeps it over +-20 % and
preamp_powerup ramps it with the supply.

The pin voltage is printed by the preamp_zin bench from its operating point,
on the extracted preamplifier. The figures below come from the clean-clone ``.ci/run`` of 81bb329 on an 8-core machine of the project's kind,
whose ``signoff run signoff/reef.toml`` ran this deck at tt, ss and ff
(``ibias_pin_v`` and ``ibias_pin_high_v``):

========================  =======  =======  =======
Bias current              tt       ss       ff
========================  =======  =======  =======
100 uA                    0.697 V  0.706 V  0.691 V
120 uA                    0.717 V  0.729 V  0.707 V
========================  =======  =======  =======

The chip's current source must therefore stay in saturation with its output
at 0.73 V, which leaves it 0.98 V below the lowest supply of 1.71 V. The
crossed corners (slow and cold in particular, where the threshold is highest)
were not run for this figure.

Bring-up
--------

The slice is brought up in this order:

1. Ramp vdd with ``host_reset_n`` low and ``logic_reset`` high. Every lane's
   divider is held by ``lane_div_reset``, which resets high.
2. Start the 100 uA bias currents with the supply or after it. The
   preamplifier settles within 5 mV of its operating point 3 us after a 1 us
   ramp of supply and bias together (preamp_powerup, Results).
3. Start the forwarded clock. Until then the far die must hold the line at the
   clock's mean level (Operating conditions). ``clk_dist`` stays parked low
   until the clock detector raises ``clock_present``, and from that level CLK
   at the slicers settles within 30 ns of the first clock edge at the pad
   (clock_path, Results). From a clock held at its low level CLK settles later than 30 ns,
   and at ss, 1.71 V, -40 C the clock slice gives no clock at all, so no lane
   receives (failing).
4. Release ``logic_reset`` so that ``logic_clk`` runs. The divider retimes the
   release on its own clock, so it may be released asynchronously.
5. Release ``host_reset_n``. It may be released asynchronously, because the
   release passes a two-flop synchroniser in ``host_clk`` and another in
   ``logic_clk``. The register block takes writes from the third rising
   ``host_clk`` edge after the release. ``clock_lost`` falls once
   ``clock_present`` and the ``logic_clk`` heartbeat are seen in ``host_clk``.
6. Write LANE_ENABLE, and SETTLE, the time-outs or DAC_TABLE if their reset
   values do not suit. These must only be written while STATUS.busy is 0.
7. Write CONTROL bit 0 with 1 to start the training. The far die must follow
   ``far_pattern`` from then on.
8. Wait for ``train_done`` (or STATUS.train_done with STATUS.busy 0, which a
   read shows one ``host_clk`` late), then read LANE_TRAINED and LANE_FAILED.
   The per-lane result registers are valid from then until the next start or
   retrain.

``rx_word`` carries the far die's frames in order on every trained lane once
``train_done`` is high. A retrain (CONTROL bit 1) runs the whole sequence
again without a reset. The clock path delay drifts against the data eye with
supply and temperature, so a retrain is needed after such a drift (model case
drift_retrain, ``doc/model.rst``).

Word interface
--------------

Each lane launches its 8-bit word on its own ``word_clk``. Counted in CLK
periods from the CLK edge at which div4 raises ``word_clk``, the even
demultiplexer changes its outputs just after edge 2 and the odd one just after
CLKB edge 1.5, that is near the falling edge of ``word_clk``. The word is
captured on the next rising edge of ``word_clk`` (edges 0, 4, 8 and so on) by
the lane's elastic buffer in ``reef_top``. The outputs are therefore stable
from about 2 ns before to 1.3 ns after the capturing edge, as the demux bench
measures (Timing, below). The model launches the word in the same way
(``doc/model.rst``, Around the logic).

``word_clk`` and ``logic_clk`` have no fixed phase relation. The elastic buffer
holds four words, and the drift between a lane's ``word_clk`` and
``logic_clk`` that it tolerates is given in ``doc/logic.rst`` (Clock domains).
A lost or added ``word_clk`` edge is detected by the buffer, which then
restarts. The timing constraints of each crossing are in ``doc/logic.rst``
(Clock domains and Timing constraints).

The codes leave ``reef_top`` from flops on ``logic_clk``:

- The deskew line latches its code on the deskewed clock and loads it only
  when two successive samples agree, two to three cycles after it arrives.
  The line is designed to keep every CLK edge when the coarse code moves one
  tap at a time. The training logic does not yet limit its moves to that
  (design review R22), and even single steps lose an edge at some boundaries
  at tt and ss (Results, Blocks, **open**).
- The trim codes are static levels into the slicers' trim legs.
- ``div_reset`` is retimed by two flops on CLK in div4, so a release from the
  ``logic_clk`` domain gives a clean CLK-domain edge.

After a code change the logic waits SETTLE ``logic_clk`` cycles before it
measures. The reset value covers the logic's pipeline, the code's path into
the lane and the bits discarded after a change (``doc/logic.rst``,
Measurements).

Towards the core, ``rx_word`` holds each lane's aligned 16-bit word for two
``logic_clk`` cycles, and ``rx_valid`` is high in one cycle of the two. Every
trained lane presents the same far-die frame in the same ``rx_valid`` cycle.

Timing
~~~~~~

The port budgets are those of ``flow/reef_top.sdc``. Host and core ports count
from the mean register arrival of their clock, and the lane word inputs from
their ``lane_word_clk`` port. The slack of each group after routing is printed
by the flow bench (Results), and the routed logic does not yet meet its slow
corner (Exceptions).

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Item
     - Figure
     - Source
   * - Latency from a bit at the pad to its word on ``rx_word``
     - 28.7 to 36.6 ns over the 16 lanes, counted to the ``logic_clk`` edge that launches the word
     - model, logic bench, nominal case (``nominal_rx_latency_min_ns`` and
       ``_max_ns``) in the clean-clone ``.ci/run`` of 81bb329 on an 8-core machine of the project's kind. The preamplifier's delay is
       not counted (``doc/model.rst``)
   * - ``host_clk``
     - 31.25 to 100 MHz
     - 100 MHz is the SDC's period and the frequency that the time-out reset
       values assume. The heartbeat toggles every 32 ns, so ``host_clk`` must
       sample each of its levels (read from ``rtl/reef_top.sv``)
   * - ``logic_clk``
     - 250 MHz, enable at 125 MHz
     - the forwarded 1 GHz clock divided by four in div4
   * - ``reg_address``, ``reg_write``, ``reg_write_data`` in
     - valid 2.0 ns after ``host_clk``, held 0 ns
     - SDC, input delays
   * - ``reg_read_data``, ``far_pattern``, ``train_done``, ``lane_trained``,
       ``lane_failed``, ``clock_lost`` out
     - 2.0 ns before the next ``host_clk`` edge. ``reg_read_data`` leaves
       its own register, so the read from ``reg_address`` has 8 ns to reach it
     - SDC, output delays
   * - ``clock_present`` in
     - timed as a host input (2.0 ns) to bound its wire, asynchronous
     - SDC, input delay
   * - ``lane_deskew``, ``lane_trim_even``, ``lane_trim_odd``,
       ``lane_div_reset`` out
     - within 2.0 ns of the ``logic_clk`` edge of their register
     - SDC, output delays. The other 6 ns of the 8 ns that training allows
       cover the wire and the lane's code register
   * - ``rx_word``, ``rx_valid`` out
     - 1.2 ns before the next ``logic_clk`` edge at the core's registers
     - SDC, output delays
   * - ``lane_word`` in
     - valid 2.0 ns before and held 1.2 ns after the rising edge of
       ``lane_word_clk``
     - SDC, input delays, from the demux bench on the schematic: the word
       settles 2077.9 ps (ss) and 2049.1 ps (ff) before the edge and holds
       1277.5 ps (ss) and 1370.4 ps (ff) after it (``word_setup_ps``,
       ``word_hold_ps``; ``signoff sim signoff/reef.toml demux --corner ss``
       and ``--corner ff`` on the tree of a2e1796, whose sign-off runs no
       bench without a row)
   * - Elastic buffer entry to reader
     - 2.0 ns of data path alone
     - SDC, ``set_max_delay -ignore_clock_latency`` (``doc/logic.rst``,
       Timing constraints)

Training
--------

Training runs every enabled lane in parallel through seven steps, each with
its own time-out on ``host_clk``:

1. release: codes to 0, divider reset pulse, elastic buffer start;
2. deskew: sweep of every even code at trim 0, eye centre and crossing;
3. trim: clock on the crossing, density search of both slicers' trim codes;
4. refine: eye edges again with the trained trim, then the band search of
   each slicer's threshold at the eye centre;
5. recentre: divider reset pulse and elastic buffer restart;
6. align: marker search over the 16 alignments and the frame delay that lines
   the lane up with the latest lane;
7. check: four PRBS7 windows on the aligned words, which must be clean.

A lane that times out, finds no eye or no trim code, or fails a window is
flagged in ``lane_failed`` and takes no part in the later steps, while the
other lanes go on. A lane that is not enabled when a training starts is held
in divider reset with its codes at 0 from that training's release step until
a training in which it is enabled.

The far die must send the pattern that ``far_pattern`` asks for and change it
only on a frame boundary:

=============  ==============================================================
far_pattern    Far die sends
=============  ==============================================================
0              PRBS7 in the check step, also the reset value and the value
               after training
1              PRBS7 (steps 1 to 5)
2              the marker 0xED14, bit 0 first, in every frame whose number is
               a multiple of 16, and PRBS7 in the other 15, with one frame
               count for all lanes (step 6)
=============  ==============================================================

The check step reads PRBS7 while ``far_pattern`` is 0, so the far die must
keep sending PRBS7 until ``train_done``. The model's far die follows a change
after the sideband latency given in ``doc/model.rst`` (Around the logic). The
steps, the searches and the estimated time of each step are in
``doc/logic.rst``.

Register map
------------

The register block decodes ``reg_address`` as a word address. A write takes
effect on the ``host_clk`` edge with ``reg_write`` high. A read has one
``host_clk`` of latency: the edge after ``reg_address`` is presented loads
``reg_read_data``, which holds that word until the next edge. Unlisted
addresses and bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 10 18 8 11 53

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - W
     - 0
     - 0 start, 1 retrain (write 1, reads 0)
   * - 0x01
     - STATUS
     - R
     - 0
     - 0 busy, 1 train_done, 2 clock_lost, 3 clock lost during the last
       training, 6:4 current step
   * - 0x02
     - LANE_ENABLE
     - RW
     - 0xFFFF
     - 15:0 lanes to train
   * - 0x03
     - LANE_TRAINED
     - R
     - 0
     - 15:0
   * - 0x04
     - LANE_FAILED
     - R
     - 0
     - 15:0
   * - 0x05
     - TRAIN_TIME
     - R
     - 0
     - 31:0 host cycles of the last training
   * - 0x06
     - SETTLE
     - RW
     - 16
     - 7:0 ``logic_clk`` cycles after a code change
   * - 0x08
     - TIMEOUT_RELEASE
     - RW
     - 100
     - 15:0 host cycles
   * - 0x09
     - TIMEOUT_DESKEW
     - RW
     - 3000
     - 15:0 host cycles at SETTLE = 16, longer in proportion to SETTLE + 17
       for a larger SETTLE
   * - 0x0A
     - TIMEOUT_TRIM
     - RW
     - 400
     - 15:0 as TIMEOUT_DESKEW
   * - 0x0B
     - TIMEOUT_REFINE
     - RW
     - 1000
     - 15:0 as TIMEOUT_DESKEW
   * - 0x0C
     - TIMEOUT_RECENTRE
     - RW
     - 100
     - 15:0 host cycles
   * - 0x0D
     - TIMEOUT_ALIGN
     - RW
     - 200
     - 15:0 host cycles
   * - 0x0E
     - TIMEOUT_CHECK
     - RW
     - 200
     - 15:0 host cycles
   * - 0x20 + m
     - DAC_TABLE
     - RW
     - see below
     - 9:0 threshold step of trim magnitude m (1 to 31) in 0.5 mV
   * - 0x40 + 4l
     - LANE_CODES
     - R
     - 0
     - 6:0 deskew, 13:8 trim_even, 21:16 trim_odd, 26:24 bit slip,
       28 word-pair select, 30:29 frame delay
   * - 0x41 + 4l
     - LANE_ERRORS
     - R
     - 0
     - 7:0 even errors, 23:16 odd errors
   * - 0x42 + 4l
     - LANE_EYE
     - R
     - 0
     - 6:0 left edge, 14:8 right edge, 22:16 crossing, 26:24 failed step
   * - 0x43 + 4l
     - LANE_TRIM
     - R
     - 0
     - 5:0 even and 21:16 odd trim value of the density search, in two's
       complement
   * - 0x80 + l
     - LANE_BAND
     - R
     - 0
     - 6:0 lowest even, 14:8 highest even, 22:16 lowest odd,
       30:24 highest odd

Lane l (0 to 15) has four registers at 0x40 + 4l and LANE_BAND at 0x80 + l.
The lane result registers (LANE_CODES, LANE_ERRORS, LANE_EYE, LANE_TRIM and
LANE_BAND) are read straight from the lanes and the search engine in the
``logic_clk`` domain, with no copy in the register block, so a read is valid
only while STATUS.busy is 0. The failed step in LANE_EYE comes from the
sequencer. The search results in LANE_EYE, LANE_TRIM and LANE_BAND are cleared
when a lane starts its deskew step and read 0 until a lane has started one
since reset.

LANE_ERRORS holds the errors of the checker's last measurement, which for a
trained lane is the check step's four windows. Each count is 8 bits wide and
saturates at 255 (four windows hold 252 even and 256 odd bits). For a lane
that failed before the check step it holds that lane's last measurement. The band edges in
LANE_BAND are 7-bit two's complement, and a trim value of 0 in LANE_TRIM can
also mean that the density search found no bound for that slicer (the lane
then fails its trim step). SETTLE, the time-outs and
DAC_TABLE must only be written while no training runs, because the lanes read
them in the ``logic_clk`` domain.

DAC_TABLE resets to the steps below (entries 1 to 31, in 0.5 mV). They are the
mean of the positive and negative thresholds of each magnitude in
``model/params/tt.txt`` (schematic), typed in by hand, and must be written
again when the slicer's trim is characterised afresh. That file measures each
slicer behind kit resistors of about 1.2 kohm in place of the front end
(design review R25), so the reset values are the steps of the slicer behind
that resistor fixture. Behind the preamplifier, as the lane places both
slicers, a step is that of the slicer_lsb bench (``signoff/pending``,
slicer-trim-lsb), about a third of them.

.. code-block:: text

   17  34  53  59  78  97 116 128 148 169 189 198 220 241 264 291
  313 336 361 373 400 423 452 470 500 523 552 563 594 617 645

Results
-------

This tree is not signed off (README, Sign-off), and the rows and parts in
``signoff/pending`` are open, each with its reason.

Every figure in this section comes from one run unless it names another:
the clean-clone ``.ci/run`` of 81bb329 on an 8-core machine of the project's kind (``signoff run signoff/reef.toml`` and
``signoff run signoff/preamp.toml`` inside it), the flow bench's figures and
its gate-level checks included (``benches/flow.py``). In that run every transistor bench simulates the drawn
preamplifier's extraction, in the data lanes and in the clock slice alike, and
every other block from its schematic. The slicer, deskew and demux benches
hold no preamplifier. Model figures come from the C++ link model on block
parameters that the same bench characterised at that corner from the same
netlists. The logic bench runs on ``model/params/tt.txt``, written from an
earlier characterisation of the schematic, which is not renewed yet
(``signoff/pending``, logic-params-fresh). Figures of older trees are in the
design notes (Results of older trees).

The table below holds every row of both configurations at every corner where
it is judged, with the worst of its mismatch samples, and the figures that the
flow bench prints, in the last table. It is generated from that run's sign-off folders by
``tools/results_table.py``. Sign-off's own summary (``spec/table.md``) calls
each transistor figure "on the schematic", because the extraction of the
preamplifier is the project's own (``extracted`` in ``signoff/reef.toml``).

.. include:: results_table.rst

Notes on the rows:

- The transistor lane simulates 368 bits and compares 280 after lock, so a
  short run proves no low error rate. The error count and margin from the
  model are estimates with 4 ps rms random jitter on data and clock.
- The preamplifier's offset figures (preamp_offset_shift and
  preamp_offset_shift_mismatch, ``benches/preamp_offset.sp``) are for the
  preamplifier with 40 fF on each output, without the slicers' DC load. In
  the lane both slicers' averaging resistors (10 kohm from each slicer input
  to its trim taps) also load ``outp`` and ``outn`` at DC.
- slicer_residual_offset is met with the static trim only:
  ``benches/slicer_trim.sp`` trims each slicer to a static null on a static
  input. With the logic's trim, its searches on the eye, the row is missed
  (Exceptions, Trim DAC).
- clock_settle_time starts from a clock whose driver rests at its mean level
  (VDD/2, with the bench's forced clock level of +-10 mV) until the first
  edge. From a clock held at its low level see Operating conditions.
- The energy row charges the whole clock slice to one lane, so a lane of a
  16-lane slice, which shares the clock slice, spends less. The preamplifier
  alone is over its power budget (``signoff/pending``, preamp-power).
- The switching bench loses one CLK edge at some of the 15 coarse boundaries
  at tt and ss, and one ``word_clk`` edge, because the tap select changes
  after both taps have stopped being low (design review R5, design notes).
- The routed logic misses setup at both Liberty corners, by 19.80 ns at ss
  and 3.44 ns at ff, mostly in the search engine's next-state logic (design
  notes, Routed logic; ``signoff/pending``, flow_setup_slack).
- The logic bench's retry case puts one threshold 19.4 mV from the eye
  centre against 12 mV, where a slicer far off keeps the density search's
  value on a 14 mV step of the trim DAC (``signoff/pending``,
  logic_failures).

Figures without a row, from the same run's logs or from the run they name:

- Slicer decision time for 5 mV after an opposite decision
  (``decision_time_ps``, slicer_memory, schematic): 240.9 ps at tt,
  **350.8 ps at ss, open** against the 250 ps budget
  (``signoff/pending``, slicer-decision-time) and 172.1 ps at ff.
- The bias pin voltage is given under Bias current, the word latency and the
  demultiplexer's word timing under Word interface (Timing).
- The benches preamp_ac and slicer have no row, and ``signoff run`` does not
  run them. Their last figures at the locked corners are in the design notes
  (Results of older trees), and at the crossed corners in
  ``doc/crossed_corners.rst``.

Area
~~~~

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Block
     - Area
     - Source
   * - Drawn data preamplifier
     - 210 by 239 um (50,213 um2), 2,963 fF of wiring capacitance
     - ``build/layout/preamp.gds`` and its extraction
   * - Routed logic (``reef_top``, 16 lanes)
     - 1.181 mm2 of core at 40 % utilisation with a 4 um margin, 0.595 mm2 of cells, 58,642 logic cells, 7,842 flops
     - flow bench (``core_area_um2``, ``cell_area_um2``)

Only the preamplifier and the logic are laid out. The area of the other
blocks and of the whole slice is not known yet.

Drawn preamplifier
~~~~~~~~~~~~~~~~~~

``signoff run signoff/preamp.toml`` (kind analog) ended SIGNOFF PASS in the
run of this section. It found no DRC error in Magic's or KLayout's deck, an
LVS match against ``circuits/preamp.spice``, preamp_zin on the drawn block
alone as in the table of rows, and its layout fault caught. Antenna and density
rules were not run, and no resistance was extracted (``doc/layout.rst``).

Faults
~~~~~~

Faults are planted in a copy of the tree (``tests/faults``, each a patch whose
first lines say that it is a deliberate test bug). The preamplifier slips are
made in the schematic and in the layout script alike, so LVS still matches and
the row must catch them. All figures come from the faults stages of the run of
this section.

.. list-table::
   :header-rows: 1
   :widths: 20 30 14 36

   * - Fault
     - Slip
     - Row that must fail
     - Figure with the fault
   * - preamp_feedback_to_ref
     - the data half's feedback copies return their current to the reference
       input
     - preamp_zin
     - 131.6 to 159.9 ohm against 80 ohm, caught
   * - preamp_level_shift_bypass
     - both level-shift bypass capacitors of the data half drawn at 3 um a
       side instead of 22 um
     - model_margin
     - no value at ss, **not caught, open** (``signoff/pending``). At ss the
       characterisation's clock deck does not settle (clk_dist still moves
       1.56 ps over its last 6 cycles), so the row has no value there. The
       last run that printed tt and ff, the clean-clone run of c42f46d, gave
       0.159 and 0.297 UI against 0.3 UI
   * - deskew_root_half_repeated
     - the root of the deskew tap multiplexer takes the lower half of the tree
       on both inputs, so coarse codes 8 to 15 select taps 7 down to 0
     - model_margin
     - 0.118 to 0.220 UI over tt, ss and ff against 0.3 UI, worst at ss, caught
   * - logic_prbs_window
     - the PRBS7 checker no longer clears its window-fail flag when a
       measurement starts
     - logic_lanes_trained
     - 0 lanes against 16, caught
   * - layout_feedback_finger (``signoff/preamp.toml``)
     - XNFBD drawn with 23 fingers where the schematic has 24
     - lvs
     - XNFBD W = 115 um in the layout against 120 um, caught

Crossed corners
~~~~~~~~~~~~~~~

Crossed corners (slow and cold, fast and hot at low supply, passives against
transistors) are run by hand outside CI with ``crossed/reef_crossed.toml`` and
``signoff sim --at``, on the schematic before the layout. Their figures are in
``doc/crossed_corners.rst``. Every block's short bench passes there except at
ss, 1.71 V, -40 C, where the clock path settles too slowly with too much
CLK/CLKB skew, and where from a low start the clkrx bench, and the whole
clock path with it, sees no edge (Exceptions, slow and cold). Both are
**open** and stand in ``signoff/pending`` (crossed-ss-cold-clock-path,
crossed-ss-cold-clkrx).

Plots
~~~~~

.. figure:: img/channel_loss.png

   Channel loss and far-end coupling, from an AC run of the channel model
   (``tools/plot_channel.py``).

.. figure:: img/eye_tt.png

   Eye at the slicer input at tt, lane bench inside the clean-clone run of
   81bb329 (extracted layout), drawn by ``tools/plot_eye.py --run`` on that
   run's folder.

.. figure:: img/eye_ss.png

   Eye at the slicer input at ss, lane bench inside the clean-clone run of
   81bb329 (extracted layout), drawn by ``tools/plot_eye.py --run`` on that
   run's folder.

.. figure:: img/bathtub_tt.png

   Bathtub of every slicer, model at tt on ``model/params/tt.txt`` (schematic
   parameters, ``make model-plots`` on fd5d6c0, whose logic and model are
   those of 81bb329).

.. figure:: img/training_tt.png

   Training codes of four lanes, model at tt on ``model/params/tt.txt``
   (schematic parameters, ``make model-plots`` on fd5d6c0, whose logic and
   model are those of 81bb329).

.. figure:: img/layout_preamp.png
   :width: 480

   The preamplifier layout from ``build/layout/preamp.gds``
   (``tools/plot_layout.py``, ``make layout-plot``), data half left,
   reference half right, pad side at the bottom.

Views and commands
------------------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Folder
     - Contents
   * - circuits/
     - one SPICE subcircuit file for each leaf block, and the levels
       ``lane.spice`` and ``clkslice.spice``
   * - layout/
     - the Magic script that draws the preamplifier and its placement and
       wiring procedures (``doc/layout.rst``)
   * - benches/
     - ngspice decks, the lane and link bench scripts and the channel model
   * - rtl/
     - the training logic in SystemVerilog (``doc/logic.rst``)
   * - model/
     - the C++ link model around the Verilated logic, its characterisation
       script and the tt parameters (``doc/model.rst``,
       ``doc/characterisation.rst``)
   * - tools/
     - the channel fit and check, the finger merge of the extraction and the
       plot scripts
   * - tests/
     - unit tests of the measurements, the logic benches in ``tests/rtl``,
       test inputs in ``tests/cases`` and the planted faults in
       ``tests/faults``
   * - signoff/
     - the signoff configurations (``reef.toml`` for the slice,
       ``preamp.toml`` for the drawn preamplifier), the locked limits and the
       pending list
   * - doc/
     - this datasheet, architecture, logic, model, layout, design review
       table, design notes, plots

``make lane`` runs the whole lane at the typical corner (``signoff sim
signoff/reef.toml lane --corner tt``) after it has installed the Python
packages and built the model, the layout and its extraction. It characterises
the blocks, trains on the model, runs the transistor lane on the logic's codes
and draws the eye to ``build/plots/eye_tt.png``. The project's test command is
described in the README (Getting started).

``make layout`` draws the preamplifier (``build/layout/preamp.gds``) and
``make extracted`` extracts it and merges its parallel fingers into the netlist
that the slice's benches simulate (``doc/layout.rst``).
``make bench BENCH=deskew CORNER=ss`` runs one bench at one corner.
``make params`` rewrites ``model/params/tt.txt``, the block parameters of the
logic bench, from the characterisation at tt. ``make model`` builds the model
with Verilator, ``make rtl-test`` runs the unit benches of the logic (top_tb
under Verilator, the others and the reset test under Icarus) and
``make rtl-lint`` lints and synthesises it. ``make logic-size`` prints the
logic's cells, flops and area at 16 lanes (Yosys with the hierarchy kept and
the tt Liberty, about a minute). ``make flow`` runs the OpenROAD flow alone in
``build/flow`` (about 70 minutes on 8 cores), and
``signoff sim signoff/reef.toml flow`` runs it with the gate-level checks.
``make plots`` redraws the PNG plots.
