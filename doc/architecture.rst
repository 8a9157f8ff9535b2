REEF architecture
=================

REEF is the receive slice of a die-to-die link on an organic package. A slice
has 16 single-ended data lanes and one shared clock slice for the forwarded
1 GHz clock. Each data lane carries 2 Gb/s. The circuits are SKY130 at 1.8 V
+-5 % from -40 to 105 C.

Clock slice and data lanes
--------------------------

The forwarded clock is received once per slice, not once per lane. The clock
slice (``circuits/clkslice.spice``) holds the clock pad, the clock
preamplifier with its own replica, the clock receiver (``clkrx``) and the
divider that makes ``logic_clk``. The receiver drives one distribution wire
that reaches the deskew input of every lane. A data lane
(``circuits/lane.spice``) therefore takes a CMOS clock (``clk_dist``) and
holds no clock pad, so the clock pad carries one termination and one pad
capacitance however many lanes are placed.

The lane testbench loads ``clk_dist`` with the deskew input of the lane under
test, with 15 more deskew inputs and with the estimated wire between them, and
its energy figure charges the whole clock slice to the one lane.

Signal levels
-------------

The far end drives 200 mV peak to peak about VDD/2 behind 40 ohm. The
preamplifier input is held at VDD/2 by the circuit, and the reference side of
the preamplifier takes its current through a kit resistor equal to the driver
and trace resistance (45 ohm) from a low-impedance copy of VDD/2, so that a
movement of the input level with bias moves both sides alike.

The offset of the preamplifier is measured with the source kept at VDD/2
behind its 45 ohm. The offset is the extra current that must be injected at
the pad to null the differential output. A bench that reports only the line
current at the null would miss a shift of the input level, because the line
current then equals the unchanged reference current.

The clock preamplifier output is AC-coupled through a kit MIM capacitor into
a self-biased inverter, so the clock threshold is its own mean and the
untrimmed replica offset does not become duty-cycle error.

Leaf cells
----------

=========  ===========================================  ===================================
Cell       Ports                                        Function
=========  ===========================================  ===================================
pad        pad vdd vss                                  ESD diodes and pad capacitance
preamp     in ref outp outn ibias vdd vss               current-mode current-mirror preamplifier
replica    ref vdd vss                                  VDD/2 reference and 45 ohm replica branch
clkrx      in out present vdd vss                       AC-coupled self-biased clock receiver
deskew     in out d0 .. d6 vdd vss                      7-bit delay line (4 coarse, 3 fine)
clkbuf     in clk clkb vdd vss                          CLK and CLKB for slicers and dividers
slicer     inp inn clk q qb t0 .. t5 vdd vss            StrongARM latch, SR latch, 6-bit trim
div4       clk rst div2 word_clk load vdd vss           divide by 2 and 4, load strobe
demux4     d clk load q0 q1 q2 q3 vdd vss               1:4 shift-and-load demultiplexer
=========  ===========================================  ===================================

Logic and model
---------------

The logic is described in ``doc/logic.rst`` and the model in
``doc/model.rst``, with the block characterisation that feeds it in
``doc/characterisation.rst``. The rules in this section come from the design
review and bind the logic.

=============  =============================================================
Module         Function
=============  =============================================================
reef_regs      register block: control, per-lane codes, status, error counts
reef_prbs7     PRBS7 checker on 16-bit words, with a ones-count window check
reef_gearbox   bit slip and word select, all 16 alignments
reef_elastic   four-entry elastic buffer, restarted after a word-clock slip
reef_engine    one search engine for the 16 lanes: deskew, trim, band search
reef_lane      per lane: buffer, gearbox, checker and the steps with no search
reef_train     training sequencer with a time-out on each step
reef_top       16 lanes, the engine, registers and sequencer
=============  =============================================================

- Each lane keeps only what must run per lane: its codes, a four-entry
  elastic buffer, bit slip, the marker comparator and word assembly, the
  frame delay, and the checker's bit path with its settle and window
  counters. Everything that searches lives in one engine shared by the 16
  lanes.
- The engine holds, for every lane, its next codes for both outcomes of the
  running measurement. At the result it only chooses among them and starts
  the next measurement. The search state's update and the next codes for the
  measurement after run in a pipeline of one lane an enable period, four
  stages deep, while the new measurement runs. Steps that need no measurement
  take a pass of their own. A result whose next codes are not yet written
  waits for them (a ready bit). A retrain, a disable or a time-out drops the
  lane's ready bit, its wait for a pass and its pipeline pass. The search
  state is named for each search (a packed union with one view a search).
- The budget at LANES = 16 is 20,000 sky130hd cells, 4,500 flops and
  0.25 mm2 after synthesis, no negative slack at the slow and fast corners
  with the 5 % derate, with multicycle constraints only where the logic runs
  on the 125 MHz enable, and the flow within a third of the CPU that 58,642
  routed cells took (signoff/pending, logic-size and flow_setup_slack).
- A window that met a buffer restart, a word-clock slip or an absent clock
  should give no outcome and be measured again. A restart sends the
  measurement back to its settling, and a slip restarts the buffer. A short
  clock loss inside a window is not yet told apart (signoff/pending,
  review-r52).
- The register read is registered, one ``host_clk`` of latency.
- The elastic buffer restarts after any word-clock slip, not only at release
  and recentre, and a measurement that meets the restart settles again.
- A lane that is not enabled is held in divider reset. The time-outs of the
  search steps stretch with SETTLE. ``host_reset_n`` is released through a
  synchroniser in each clock.
- Word alignment uses a marker, not PRBS7. PRBS7 looks valid at every one of
  the 16 slips, because 127 and 16 share no factor. After deskew the far end
  sends a marker word in the same word on every lane, each lane aligns to it,
  and whole-word offsets between lanes are removed too. The logic bench
  compares received words with the words sent.
- One training covers a stated drift of supply and temperature. The clock
  path (clkrx, deskew line and clkbuf) has no counterpart in the data path, so
  its delay drifts against the data eye. A retrain command exists, and the
  model has a case that trains at one extreme, drifts to the other with the
  codes held, and retrains.
- Offset trim searches each slicer on its own. It finds the two trim codes at
  which the ones density leaves one half, upwards and downwards, and uses
  their midpoint, so a slicer that sits off the data crossing because of
  duty-cycle error does not stop at the edge of a dead band. The residual
  offset is checked with this algorithm and a 20 ps clock error.
- The registers and the step time-outs run from a host clock that does not
  depend on the link. With no forwarded clock there is no ``logic_clk``, and
  training must still time out and flag every lane. The logic bench has a
  case with the forwarded clock absent, and the clock detector in clkrx
  gives the logic ``clock_present``.
