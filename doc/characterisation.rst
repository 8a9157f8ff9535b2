Block characterisation
======================

The C++ model takes its block figures from ``model/characterise.py``. The script runs a
handful of small ngspice decks at one corner, on the netlists that signoff hands over (the
preamplifier's extraction, every other block's schematic), and writes the parameter file
(``params.txt``, format ``reef-params 1``). It runs as the command bench ``characterise``,
which no row reads, so ``signoff run`` leaves it out:

::

    signoff sim signoff/reef.toml characterise --corner tt     # one corner
    make params                                                 # tt, copied to model/params/tt.txt

Every deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the cells are the ones
that signoff hands over and changes to a block flow through. The decks also include
``circuits/clkslice.spice`` and ``benches/channel.spice`` where they need them. Every deck
starts from a true DC operating point. ngspice's fallback to a transient operating point is
switched off by ``optran 1 1 1 0 1n 0`` in each deck's control section, because it hides a
deck without one, and the bench also stops ngspice as soon as the log shows one starting.
A run fails, naming the deck, the measure and the reason, when ngspice exits non-zero or
logs an error, when a measure is missing or not finite, or when a waveform stops short of
its run.

Decks
-----

We split the lane where a signal is a full-swing CMOS edge or a static level, so that each
deck stays small. The lane's estimated wires (15 fF on each preamplifier output, 5 fF after
the deskew line, 20 fF on CLK and CLKB) are copied into the decks.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Gives
   * - ``noise``
     - Driver resistors, channel3, pad, replica, preamplifier and both slicers (clocks low), every driver at VDD/2
     - ``idle_output_mv``, the output common mode, ``noise_rms_mv`` from ``.noise`` of ``v(outp, outn)``, 100 kHz to 5 GHz
   * - ``front``
     - Two copies of the same front end, one stepping the victim and one stepping the left neighbour, 7 ns at 1 ps
     - ``victim_step``, ``neighbour_step``, ``low_level_mv``
   * - ``loads``
     - One slicer, div4 and demux4 clocked by a bench buffer through ammeters
     - Input charge over VDD of the slicer, div4 and demux4 clock pins and the demux4 data pin
   * - ``threshold0`` to ``threshold4``
     - Eight slicers a deck, each at its own trim code, behind kit resistors of about 1.2 kohm and the 15 fF wire
     - ``slicer_threshold_mv``
   * - ``decision``
     - Ten slicers at trim code 0
     - ``decision_time``
   * - ``clock_front``
     - Clock driver, channel3 with quiet neighbours, the whole clock slice, 60 ns
     - Delay from the far-end clock edge to ``clk_dist`` and its high time, settled
   * - ``deskew``
     - A bench copy of the clkrx wire driver and the distribution wire, deskew, clkbuf and the measured loads
     - Delay from ``clk_dist`` to CLK, CLK high time and CLKB lag at the simulated codes

Notes on each figure
--------------------

- The step responses start at the midpoint of the driver edge (60 ps, full 200 mV swing).
  The channel is symmetric, so one neighbour is stepped and stands for both.
- The slicer threshold is found by ten bisection steps over +-400 mV on a static input.
  Each step starts from its own operating point with the clock low and reads q against qb
  after one rising clock edge. The bench source resistance is close to the preamplifier's own
  output resistance, because the kickback through it moves the threshold of every trim code.
- Every one of the 64 codes is measured. The sign bit swaps the two trim taps between the
  legs of the latch, but the trim is not symmetric about code 0 at every corner (at ss
  code 48 lay 13 mV inside the mirror of code 16), so no code is taken from its mirror.
- The decision time is measured at 0.5, 2, 5, 20 and 50 mV past the code-0 threshold, on
  the clock edge that follows a 150 mV decision of the opposite sign. The input moves while
  the clock is low. Each entry is the slower of the two signs. An input that is not decided
  right within 600 ps is left out of the table and reported, and the run still writes the file.
- The clock path is split at ``clk_dist``. The far-end delay comes from ``clock_front`` once
  the clkrx duty-cycle loop has settled (the last six cycles within 1 ps). The deskew deck
  adds the delay from its own ``clk_dist`` copy to CLK. CLK high time is the deck's own pulse
  width corrected by the difference between the settled ``clk_dist`` high time and the high
  time at the deck's deskew input.
- The deskew deck runs each simulated code from its own operating point, because a code
  change on a running line passes through intermediate codes for a few cycles. The code
  register loads on the line's own clock after the operating point and may drop or add an
  edge while it does, so rises are paired from the end. The run lasts 1.5 ns past the
  guessed delay of the last input rise, so the last CLK rise follows the last input rise,
  which gives the whole delay. The last eight CLK rises must be one period apart. The run
  lasts 20 clock periods so that the clkbuf duty loop settles from its DC point, the
  second-last rise is measured, and the last must repeat its delay within 1 ps. An earlier version marked the
  rise with a gap in the clock, but the gap upsets the clkbuf duty loop for several cycles
  (4.4 ps at ss). The guess is 1.3 ns at code 0 plus 16 ps a code.
- Codes 0, 4, 64, 120 and 127 are simulated. The others are built from them: the coarse
  part is linear between taps 0, 8 and 15, and the fine part is linear through fine code 4.
  Code 127 must agree with the construction within 3 ps, or the run fails, so it checks both
  the last taps and the fine slope. Every simulated code keeps its own value in the file,
  and comment lines in the file name the constructed parts.

CPU time
--------

The whole characterisation must stay within 3 CPU minutes at tt. The table gives the CPU
seconds of each deck in the run that wrote ``model/params/tt.txt`` (``make params``,
schematic) and in the ss run on the schematic, both on a machine shared with other
simulations at a load average of 6 to 9 on 8 cores. An earlier tt run of the same decks at a
load average near 10 took 188.6 s, so the margin under the limit is small on a busy machine.

.. list-table::
   :header-rows: 1

   * - Deck
     - tt
     - ss
   * - noise
     - 1.4
     - 1.2
   * - front
     - 6.6
     - 7.1
   * - loads
     - 2.2
     - 2.5
   * - threshold, five decks
     - 47.2
     - 44.3
   * - decision
     - 6.6
     - 6.5
   * - clock_front
     - 23.5
     - 21.3
   * - deskew
     - 69.3
     - 79.7
   * - total
     - 156.9
     - 162.6

Most of
the time goes to the deskew line, whose 700 devices cost 1.5 to 1.8 CPU seconds a simulated
nanosecond. A deck with more than eight slicers, or two deskew instances, is not used,
because ngspice takes far longer to expand several copies of these cells than to simulate
them (41 s to expand two deskew instances, 47 s for 32 slicers, in trial decks at tt).

Results
-------

Figures from ``signoff sim signoff/reef.toml characterise`` on the schematic, in the two runs
of the CPU table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Victim step, largest value
     - 503.7 mV
     - 541.6 mV
   * - One-UI pulse, peak
     - 427.0 mV
     - 457.5 mV
   * - Neighbour step, largest magnitude
     - 26.4 mV
     - 24.4 mV
   * - Output noise, 100 kHz to 5 GHz
     - 1.89 mV rms
     - 1.99 mV rms
   * - Idle and low output levels
     - -1.36 and -293.4 mV
     - -1.60 and -314.8 mV
   * - Trim LSB and smaller one-sided range
     - 10.4 and 322.7 mV
     - 7.1 and 218.8 mV
   * - Decision time at 5 mV after an opposite decision
     - 187.1 ps
     - 233.6 ps
   * - Far-end clock edge to ``clk_dist``
     - 658.3 ps
     - 764.3 ps
   * - Deskew range and largest step
     - 1466 and 13.2 ps
     - 2006 and 22.4 ps
   * - CLK high time over all codes
     - 493.7 to 494.5 ps
     - 453.3 to 460.0 ps
   * - Slicer, div4 and demux4 clock input
     - 23.1, 15.2 and 20.4 fF
     - 21.9, 14.5 and 19.6 fF

The ff corner gives no parameter file yet. The clock deck finds no DC operating point there:
gmin and source stepping both fail under the ngspice settings that signoff applies
(``ngbehavior=hsa``), and the bench refuses the transient operating point that ngspice starts
instead. The same deck without those settings finds its operating point by source stepping.
The clock receiver's mid-rail idle state (design review finding R12) is the likely cause.

Note that the trim LSB here is about twice the slicer bench's figure at tt, which drives the
slicer from about 400 ohm. The lane drives it from the preamplifier outputs, so the model
takes the figure from this bench.
