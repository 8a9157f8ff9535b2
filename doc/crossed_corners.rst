Crossed corners
===============

The locked corners pair slow transistors with the low supply, hot junctions and
high-value passives (ss), and fast transistors with the high supply, cold
junctions and low-value passives (ff). The specification's ranges also allow
the four crossings below, which CI does not run. We ran the short bench of
every block once at each of them, on the schematic, with ``signoff sim`` on
one core a run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
     - Command
   * - ss cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - ``signoff sim signoff/reef.toml BENCH --corner ss --at temp=-40``
   * - ff hot
     - ff
     - 1.71 V
     - 105 C
     - low
     - ``signoff sim signoff/reef.toml BENCH --corner ff --at vdd=1.71 --at temp=105``
   * - ss low RC
     - ss
     - 1.71 V
     - 105 C
     - low
     - ``signoff sim crossed/reef_crossed.toml BENCH --corner ss_low_rc``
   * - ff high RC
     - ff
     - 1.89 V
     - -40 C
     - high
     - ``signoff sim crossed/reef_crossed.toml BENCH --corner ff_high_rc``

The last two crossings come from ``crossed/reef_crossed.toml``, which includes
``signoff/reef.toml`` and adds two corners. It lies outside ``signoff/``, so
``make check`` never runs it. Each of its corners keeps the supply and
temperature of the locked corner with the same transistors, so that only the
passives change against that corner.

Results
-------

Every figure below is from the schematic of commit 1ae9e6c, whose circuits the
later commits keep, in one ``signoff sim`` run of the bench named (the deskew
bench as it stood then, before its cost cut), except the three clock path figures at ss cold. That bench stops
at 39 ns, and at ss cold its lanes were still settling then, so it printed no
figure. Those three come from two copies of the same deck, one for each of its
runs, taken to 80 ns (scratch decks, schematic). A limit marked "budget" is
a block budget of the architecture, not a locked row.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - Limit
     - ss cold
     - ff hot
     - ss low RC
     - ff high RC
     - Result
   * - pad, preamp, replica
     - preamp_zin
     - Input impedance, largest to 1 GHz
     - <= 80 ohm
     - 60.6 ohm
     - 39.0 ohm
     - 53.1 ohm
     - 31.2 ohm
     - pass
   * - pad, preamp, replica
     - preamp_offset
     - Offset shift over bias +-20 %
     - <= 20 uA
     - 10.0 uA
     - 5.3 uA
     - 6.9 uA
     - 2.7 uA
     - pass
   * - pad, preamp, replica
     - preamp_powerup
     - Error 3 us after a 1 us ramp
     - <= 5 mV
     - 0.29 mV
     - 0.70 mV
     - 0.37 mV
     - 0.28 mV
     - pass
   * - pad, preamp, replica
     - preamp_ac
     - Bandwidth with the pad
     - budget >= 1.4 GHz
     - 1.38 GHz
     - 1.95 GHz
     - 1.64 GHz
     - 1.76 GHz
     - miss at ss cold
   * - pad, preamp, replica
     - preamp_ac
     - Output amplitude at 1 GHz
     - budget >= 150 mV
     - 184 mV
     - 156 mV
     - 161 mV
     - 188 mV
     - pass
   * - pad, preamp, replica
     - preamp_ac
     - Smallest headroom
     - budget >= 50 mV
     - 76 mV
     - 56 mV
     - 84 mV
     - 227 mV
     - pass
   * - clkrx
     - clkrx
     - Worst duty-cycle error, five cases
     - budget <= 1 %
     - no edge
     - 0.20 %
     - 0.24 %
     - 0.22 %
     - miss at ss cold
   * - clkrx
     - clkrx
     - Settling within 1 % from the first edge
     - bench <= 100 ns
     - no edge
     - 39.6 ns
     - 52.9 ns
     - 51.6 ns
     - miss at ss cold
   * - clkrx
     - clock_absent
     - Receiver, wire, CLK and clock_present levels, farthest from a rail
     - <= 10 %
     - < 0.0001 %
     - 0.0093 %
     - 0.0001 %
     - < 0.0001 %
     - pass
   * - clkrx
     - clock_absent
     - Supply of clock slice and one lane path
     - <= 8.5 mA
     - 3.42 mA
     - 7.37 mA
     - 5.58 mA
     - 6.20 mA
     - pass
   * - deskew
     - deskew
     - Range over 128 codes
     - >= 500 ps
     - 1928 ps
     - 1361 ps
     - 2004 ps
     - 1179 ps
     - pass
   * - deskew
     - deskew
     - Largest step
     - <= 31 ps (budget 25 ps at ss)
     - 28.0 ps
     - 12.9 ps
     - 23.5 ps
     - 10.6 ps
     - pass, budget missed at ss cold
   * - deskew
     - deskew
     - Smallest signed step (stretch)
     - >= 0 ps
     - 12.4 ps
     - 2.1 ps
     - 12.7 ps
     - 7.9 ps
     - pass
   * - clkbuf
     - clock_path
     - CLK high time, four codes
     - 480 to 520 ps
     - 488.9 to 496.0 ps (80 ns deck)
     - 499.9 to 500.3 ps
     - 496.4 to 497.6 ps
     - 503.0 to 506.4 ps
     - pass
   * - clkbuf
     - clock_path
     - Settling from a DC start
     - <= 30 ns
     - 38.1 ns (80 ns deck)
     - 17.8 ns
     - 23.7 ns
     - 29.4 ns
     - miss at ss cold
   * - clkbuf
     - clock_path
     - CLK/CLKB skew
     - <= 10 ps
     - 11.8 ps (80 ns deck)
     - 4.6 ps
     - 8.4 ps
     - 6.8 ps
     - miss at ss cold
   * - slicer
     - slicer_memory
     - Smallest static input decided right
     - <= 2 mV
     - 1.25 mV
     - 0.63 mV
     - 0.16 mV
     - 0.31 mV
     - pass
   * - slicer
     - slicer_memory
     - q level, worse side
     - >= 90 %
     - 96.4 %
     - 93.3 %
     - 95.9 %
     - 95.6 %
     - pass
   * - slicer
     - slicer_memory
     - Decision time for 5 mV after an opposite decision
     - budget <= 250 ps
     - 319 ps
     - 220 ps
     - 348 ps
     - 165 ps
     - miss at ss cold and ss low RC
   * - slicer
     - slicer
     - Trim step, driven from a resistor
     - budget <= 3.5 mV
     - 3.59 mV
     - 3.85 mV
     - 3.22 mV
     - 5.51 mV
     - miss at ss cold, ff hot and ff high RC
   * - slicer
     - slicer
     - Trim range, smaller side
     - budget >= 100 mV
     - 111.2 mV
     - 118.5 mV
     - 99.6 mV
     - 170.6 mV
     - miss at ss low RC
   * - div4, demux4
     - demux
     - Word errors in 18 words
     - 0
     - 0
     - 0
     - 0
     - 0
     - pass

The slicer bench drives the slicer from a kit resistor, and the trim step it
gives is larger than the step behind the real front end (slicer_lsb), so its
two trim figures stand against the budget for reference only. The demux bench
was voided at every corner by a slip in its failure count, which is mended
(see the design notes). Its figures come from the runs after the mend.

Observations
------------

- The deskew line, div4 and demux4 hold no kit resistor or capacitor. The
  deskew and demux benches give the same figures with the passives crossed
  as at the locked corner with the same transistors.
- The clock path is the block that the passives move most. With high-value
  passives at ff it settles in 29.4 ns, 0.6 ns inside its row, against
  14.4 ns at the locked ff corner in the last whole sign-off run
  (schematic). The loop filters of the receiver and of clkbuf are kit
  resistors and capacitors.
- The clock slice draws 7.37 mA with the clock absent at ff hot, 1.1 mA
  inside its row and more than the 6.54 mA of the locked ff corner in the
  last whole sign-off run (schematic).

Misses
------

Every row missed is at ss cold, where the slow, cold transistors meet the low
supply. The causes and the attempts made are in the design notes, under the
clock receiver and the clock buffer.

- The clock receiver detects no clock in the clkrx bench, in any of its five
  cases, each of which starts from its low level. The gate that recentres
  ``x`` while no clock is present rectifies the clock there and holds ``x``
  above the trip point, and copies of the deck run to 200 and 400 ns never
  detect it either. The clock path bench, whose clock starts from its mean
  level through the real preamplifier, does detect it. From a clock held at
  its low level the whole clock path gives no clock there either, so the far
  die must hold a stopped clock at its mean level (datasheet, Operating
  conditions).
- The clock path settles in 34.2 to 38.1 ns against 30 ns, and CLK/CLKB skew
  is 11.1 to 11.8 ps against 10 ps (80 ns deck, schematic).
- The preamplifier bandwidth, the deskew step and the slicer decision time
  miss their budgets at ss cold, and the slicer bench's trim figures miss
  theirs at three crossings. No row reads them.

The clock_path, clkrx and clock_absent benches start from a true DC operating
point at every crossing. No circuit was changed for these misses.
