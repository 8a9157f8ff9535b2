Design notes
============

Each design failure met while building the lane, with its cause and the fix.
Every figure here comes from the schematic. The figures of the lane and of the
rows come from ``signoff sim`` or ``signoff run`` of the bench named with
them, and the others from runs of the block decks under ``benches/`` at the
corner given, made while designing.

Channel model
-------------

- Ladder too short for the skin effect. With the ladder carrying 60 ps of
  delay and the T line the rest, the skin fit needed about 4.2 nH of internal
  inductance at 1 GHz, more than the whole 3 nH of the ladder. The ladder now
  carries 140 ps at 1 GHz and the fitted T line 32.5 ps, for a group delay of
  160 ps.
- Coupling grew with frequency. With only the external inductors coupled, the
  coupling ratio climbed as the internal inductance faded, and the far-end
  coupling reached -14 dB at 5 GHz, above the magnitude of S21. The skin branches are now
  coupled too from 1.25 GHz up, which gives -19 dB at 5 GHz. Coupling every
  branch would have added -40 dB of coupling at 10 MHz.
- Poor skin fit at low frequency. A fit of the series resistance as Rdc plus
  k sqrt(f) was 32 % off at 10 MHz. The fit sqrt(Rdc^2 + k^2 f) is within 5 %.
- Slow alignment in the pulse check. ``np.correlate`` took 70 CPU seconds to
  align the two pulse responses. An FFT correlation takes about 1 ms.
- A port named ``gnd``. ngspice ties every node called ``gnd`` to ground, even
  a subcircuit port, so the reference port of ``channel3`` is named
  ``reference``.

Preamplifier, replica and pad
-----------------------------

- Plain PMOS diode on the NMOS input drain. At ss and -40 C its Vsg of about
  0.8 V left less than 0.1 V for the input device. The mirror inputs now have
  a resistor level shift bypassed by a MIM capacitor.
- Folded-cascode input. The class-A fold current and the feedback current
  cost 13 mW and still gave 45 to 65 ohm. The feedback is now class AB, taken
  from the level-shifted mirror inputs.
- Low-threshold PMOS signal mirrors at L = 0.35 um. Vdsat was about 0.35 V
  and the mirror poles sat near 1 GHz. The signal mirrors are now standard
  PMOS at L = 0.15 to 0.25 um.
- NMOS mirrors at L = 0.15 um. Channel-length modulation made the feedback
  copies 20 to 45 % too large, so the input idled about 10 mV low with about
  250 uA of idle line current. The mirrors are now L = 0.25 um, and a servo
  holds the input level.
- Fast servo. A servo with tens of uA of tail current peaked Zin to 104 ohm
  at 19 MHz. The servo now has a 4 uA tail and a 4 pF dominant pole.
- Servo on the stack node. The input level still moved 1.3 to 2.5 mV over
  bias +-20 %, and the ss shift reached 9.9 uA through the spread of the
  replica resistor. The servo now senses the ``ref`` input against VDD/2.
- Two mismatched VDD/2 dividers. Small high-value poly dividers came out
  about 8 mV apart in mismatch runs and drove hundreds of uA between replica
  and preamplifier. Both dividers are now large ``res_high_po`` resistors
  (w = 1 um, l = 150 um).
- Spurious DC solutions with ``res_xhigh_po``. ngspice sometimes converged to
  a state with ``ref`` at 2.7 V and one node at -110 V. Every resistor of the
  block is now ``res_high_po``.
- Level-shift current sinks. Single small devices dominated the
  bias-dependent offset, and a resistor-ratio shift failed headroom at ss and
  -40 C. The shifts now use long copies (W = 4 um, L = 2 um) of an 18 uA
  reference.
- Kit well-diode models broke the ss transient with "timestep too small".
  The well junctions of the isolated input devices are estimated capacitors
  (80 and 65 fF for each input).
- Offset bench with three copies of the circuit. In a mismatch run each copy
  draws its own mismatch, which makes the shift meaningless. The bench has
  one circuit, changes the bias with ``alter`` and finds the null from the
  slope and a short sweep.
- Offset bench sweep one point short. In 5 of 20 mismatch samples the short
  sweep around the null ended one point early by rounding, and the bench
  read past its end. The last point is now taken by count.
- Slow servo start, taken for a second state. We found no second DC
  solution of pad, replica and preamplifier with the line at VDD/2 behind
  45 ohm and both slicers as loads. Supply sweeps up and down, a bias sweep,
  line levels of 0.4 to 0.6 VDD, ``.nodeset`` at the reported state (pad
  0.62 V, ``outp`` 0.09 V) and a sweep of the XNSV gate with the servo loop
  opened all gave one solution at tt, ss and ff, and a transient from 0 V
  with the supplies on ended at the operating point at tt, ss, ff, ss -40 C
  and ff 105 C, also with the channel and with KLU. What a supply ramp does
  show is a long excursion. The servo capacitor holds ``vsv`` at 0 V, XNSV
  stays off, XPS lifts the stack, ``ref`` rises to 1.3 V and pulls the
  replica output to 1.27 V because its sink carries only 450 uA, and
  ``outp`` sits at 0.2 to 0.5 V while the 4 uA tail slews 4 pF. In
  ``preamp_powerup`` every node came within 5 mV of the operating point
  2.1 us (tt), 2.5 us (ss) and 1.9 us (ff) after the start of a 1 us ramp,
  and at ss -40 C it was still 34 mV off after 4 us. A 300 ns transient start
  ends inside this excursion. The servo capacitor is now split, 1.8 pF to
  vdd and 2.2 pF to vss, so ``vsv`` rises with the supply to about 0.45 VDD,
  next to its operating point. Settling now takes 1.6 us (tt, ff), 1.7 us
  (ss) and 2.1 us (ss -40 C), and the end state is within 0.7 mV at every
  corner and at both crossed conditions. The lane's 3 us state at ff was not
  reproduced with the front end alone, so the lane must still be checked
  once it starts from a DC operating point.
- Reference half scaled as a quarter copy. With every device of the
  reference half at a quarter of the width the power fell to 6.7 mW at tt,
  but the offset sigma rose to 251 uA (``preamp_offset``, tt, 20 samples) and
  the shift to 10.3 uA. The servo balances the reference half, so any
  difference of its input stage moves the stack and with it the data input
  level. The input stage, the first mirrors and the feedback of the
  reference half are now an exact copy of the data half, and only its second
  stage (half current) and output (a quarter, into four times the load) are
  scaled.
- Long devices fed from a short mirror input. A second stage of L = 0.8 um
  from the L = 0.2 um diode gave 28 uA against 106 uA at tt, and the ratio
  moved from 4.8 to 8.5 % across the corners. Only the output mirrors of the
  reference half are long, with both of their devices at L = 1 um.
- Bandwidth lost with the quiet reference output. In the equal halves the
  reference output carried what the data input couples onto ``vgn`` and
  ``vgp``, with the opposite sign, and the difference gained bandwidth from
  it. With the scaled reference half the bandwidth fell from 1.98 to
  1.70 GHz at tt. The gate capacitors are now 3 pF each, which gives
  1.72 GHz at tt and 1.42 GHz at ss.
- Output amplitude at ff. With the scaled reference half it came to 149 mV
  at 0.75 mA. The data output devices now copy 5.25/6 of the second stage,
  which gives 155 mV.
- Reference half without feedback. Removing XPFBR and XNFBR would save
  1.2 mW, but it raised the offset sigma at tt to 155 uA and the input-level
  sigma to 3.3 mV, so the feedback stays.
- Larger servo mirror. XNO3 and XNO4 at W = 4 um, L = 8 um and a servo
  pair of twice the width, together with the larger divider, brought the
  input-level sigma from about 2 mV to 1.2 mV at tt but moved a pole of the
  servo loop down. At ff, 1.71 V, 105 C
  the input impedance then peaked at 88 ohm and the power-up run was still
  52 mV off after 4 us. The servo devices are back at their former size.
- Offset still above the target. The untrimmed offset sigma is 108 uA at
  tt, 98 uA at ss and 124 uA at ff (``preamp_offset``, 20 samples), about
  30 mV at the slicer input at each corner. We removed the
  mismatch of one group of devices at a time (``mult`` raised to 10000) in
  a copy of ``preamp_offset`` reduced to 100 uA of bias, with 60 samples at
  tt (schematic), on the design with the reference second stage at a
  quarter of the current. The sigma of 124 uA fell to 108 uA without the
  data output mirrors (XNDD, XNOD, XPED, XPOD) and to 102 uA without the
  reference second stage, which is why that stage now runs at half current.
  No other group took more than 8 uA off, and the servo, bias and replica
  took nothing. Output mirrors of twice the area dropped
  the ss bandwidth to 1.18 GHz. Source degeneration of about 0.15 V on the
  output mirrors, bypassed by 29 pF of MIM capacitance, brought the sigma
  to 86 uA but the ss bandwidth to 1.29 GHz. Neither is taken, and the
  offset stays open.

- Bandwidth at ss and -40 C, still open. preamp_ac gives 1.38 GHz at ss
  with 1.71 V and -40 C against the 1.4 GHz budget, and 1.64 to 1.95 GHz at
  the other crossed corners (signoff sim, schematic). No row reads it, and
  the lane has not been run at that corner. The circuit is left as it is,
  because a change to the preamplifier must go through the mismatch runs of
  the offset and trim rows again.

Slicer, divider and demultiplexer
---------------------------------

- Trim with little effect. With the trim gates switched through transmission
  gates the LSB was 1.2 mV instead of 3.4 mV and not linear, because kickback
  from the tail moved the high-impedance gates. The trim gates now sit on
  decoupled divider taps, and the bits switch cascode devices in the drains.
- Trim step following the taps, not the input. With fixed taps the LSB was
  1.6 mV at ss and 6.5 mV at ff, because the trim pair and the input pair sat
  at different common modes. The divider centre is now tied to the input
  common mode through 2 x 10 kohm.
- Trim step still varies 2.4 times from ss to ff. Part of the cause is that
  the input gates take kickback through the preamplifier resistance while the
  trim gates are held by the tap capacitors. The tap difference is set for
  100 mV of range at ss, so the LSB is 5.0 mV at tt and 7.7 mV at ff, above
  the 3.5 mV budget. The notes below on narrow legs and tap difference give
  the fix.
- Slow decision. An input pair at L = 0.3 um gave 268 ps at tt. The pair is
  now low-threshold, 16 um wide at L = 0.2 um, with a larger tail.
- Slow reset through a NAND SR latch. The reset path crossed one more NAND
  with contention (315 ps against 225 ps for set at ss). Each output is now
  pulled up from its own latch node and pulled down through an inverter from
  the other, with a weak keeper.
- q stuck at a 1.1 V common mode at ss. The precharge of the latch nodes was
  incomplete, because it also charged the internal nodes and the tail through
  the latch NMOS, and the hysteresis exceeded 5 mV. The precharge devices are
  now 1.75 um wide.
- word_clk duty cycle of 51.7 to 52.5 %. The falling output of the flop is
  slower than its rising output. A skewed first buffer brings it to 50.4 to
  50.8 %.
- Slicer memory (R16). The integrating-node reset devices were 0.5 um wide,
  so at the next edge xp and xn stood near 1.4 V and up to 180 mV apart. The
  latch node that had been low also charged its own integrating node through
  the latch NMOS, which made the reset uneven. The two slicers share their
  inputs, and the uneven rise of one slicer's integrating nodes kicked the
  other's input by 5 to 13 mV towards its own last decision, so the pair held
  each other's decisions. The first slicer_memory run needed 8 mV at tt. The
  integrating nodes now have 4 um reset devices and a 4 um equaliser, and the
  latch nodes a 0.6 um reset and a 1 um equaliser. A 3 um reset and
  equaliser still failed 1.5 mV at ss.
- Trim step twice as large at ff as at ss. The unit legs were 0.42 um wide
  beside 2 um input fingers. The narrow legs have a higher threshold, so
  their share of the tail current moves with the overdrive, and with a
  126 mV tap difference the step was 2.9 mV at ss and 5.9 mV at ff. The input
  pair is now 38 fingers of 0.42 um, the leg width, which brings the ratio
  to 1.36. The supply accounts for 1.10 of it, because the tap difference is
  a fixed share of VDD.
- Trim step not linear. The old taps put 300 mV across the legs, far beyond
  small signal, and the step fell from 7 mV near code 0 to 2.7 mV near
  code 31 at tt. The tap difference is now 136 mV. The switches of bits 2
  to 4 were also a quarter of their legs' width, and bit 4 gave 19 % less per
  leg than bits 0 to 3 at ff. Every switch now has one finger per leg, which
  halves that gap. The step still grows towards the ends of the range, as
  the legs add tail current.
- Trim step lower behind the front end. The slicer bench drove the slicer
  from 400 ohm at 0.95 V. The preamplifier output resistance with its loads
  is 0.96 kohm at tt (0.80 kohm at ff, 1.14 kohm at ss), and the kickback
  through it sets how much the input pair loses against the trim legs. Behind
  the real front end the step was only 0.6 of that seen from a 1.23 kohm
  source (1.56 mV at ss and 2.01 mV at ff with an 83 mV tap difference), and
  20 mismatch samples at tt then spread the untrimmed offset over -101 to
  +111 % of the range (mean +-3 sigma). The tap difference is now 136 mV,
  and the new slicer_lsb bench measures the step behind the front end (even
  slicer 2.85, 2.47 and 3.30 mV at tt, ss and ff). The slicer bench now
  drives the slicer from 0.96 kohm at 0.93 V, and still reads 4.92 mV at ff,
  because a resistor alone does not hold the input against kickback as the
  preamplifier output does. Its thresholds serve the code sweep only.
- Odd slicer step larger, still open. In slicer_lsb the odd slicer decides
  while the even one starts its reset, and its step reads 3.57, 3.00 and
  4.58 mV at tt, ss and ff. At codes of +-31 the even slicer's reset kick
  moves the odd slicer's threshold through the shared inputs. After trim the
  worst residual offset is still 5.4 mV at tt, 4.5 mV at ss and 4.4 mV at ff
  (slicer_trim, 20 mismatch samples each).
- Slower decision, still open. The reset devices, the 38 input fingers and
  the one-to-one trim switches nearly double the integrating-node
  capacitance. A 5 mV input after an opposite decision now takes 239 ps at tt
  and 347 ps at ss in slicer_memory, against 250 ps. A tail 1.5 times wider
  gave 333 ps at ss. Smaller junctions from shared diffusions, or a smaller
  input pair at the cost of offset, are the next things to try. At the
  crossed corners it takes 319 ps at ss and -40 C and 348 ps at ss with
  low-value passives (signoff sim, schematic).
- Trim step of the slicer bench at the crossed corners. It reads 3.59,
  3.85, 3.22 and 5.51 mV at ss with -40 C, ff with 1.71 V and 105 C, and ss
  and ff with the passives crossed, against the 3.5 mV budget, and the
  smaller side of the range is 99.6 mV at ss with low-value passives against
  100 mV (signoff sim, schematic). The bench drives the slicer from a kit
  resistor, so its step is not the one behind the front end, and slicer_lsb
  was not run at the crossed corners. No change was made.
- Memory at crossed conditions. An earlier version of slicer_memory gave
  1.41 mV at ss and -40 C, but 2.66 mV at ff with 1.71 V and 105 C, above
  the 2 mV of the row. That version clocked the slicers through clkbuf and
  ran without the 10 ps step cap. With the present bench and the same
  slicer the figures are 1.25 mV and 0.63 mV, and 0.16 mV and 0.31 mV with
  the passives crossed against the transistors (signoff sim, schematic,
  see the crossed corners note). The row is met at all four crossings, and
  the earlier figure was not traced further.
- Threshold read from the line current. In slicer_trim one trial holds one
  line current for the even slicer and another for the odd one, 1 ns apart,
  and the front end has not settled by the odd decision. Scaled by the DC
  transimpedance, the current gave odd residuals of up to 5.3 mV at tt. The
  bench now reads the slicer input at each clock edge and takes the threshold
  from those readings.
- Demultiplexer bench voided at every corner. The failure count was set
  before ``linearize``, which makes a new current plot, so the final check
  could not find it. ngspice warned that the vector was missing, and the
  warning voided the run although every word was right. The count now
  starts after ``linearize``, and the bench passes with no word error in
  18 words at tt, ss, ff and the four crossed corners (signoff sim,
  schematic).
- Slow memory bench. With a demux4 behind each slicer one transient of 20 ns
  took 20 s. The odd slicer's demux4 is now its input capacitance, and the
  bisection stops at 0.16 mV.
- Time step of the slicer benches. Without a cap of its own ngspice limits
  the step to the print step, so the slicer benches ran at 5 ps from start to
  end. A coarser cap is not safe here, because the step is then chosen for
  the error on the common mode and a millivolt of difference input is lost.
  In slicer_trim (schematic, tt, sample 1) a 40 ps cap moved the even
  residual from 2.7 to -1.2 mV, and 20 ps moved the odd code-0 threshold by
  8 mV. With 10 ps every figure of that sample stayed within its bisection
  step, and slicer_trim and slicer_lsb now cap the step there. In
  slicer_memory 10 ps leaves the smallest passing level as it was at tt, ss
  and ff, but the slow first decision after an opposite one reads 1.613 V on
  q at ss against 1.585 V at 5 ps. The search therefore runs at 10 ps and
  the q levels come from a last run of the passing level at 5 ps.
- Odd slicer's first edge in the trim search. To shorten the trim search we
  let the odd slicer decide on its first CLKB edge at 1.3 ns. CLKB is high
  at t = 0, so the DC operating point holds the odd slicer in its evaluation
  phase, and at ss that first decision still leaned on it. Sample 7 trained
  the odd slicer to code 10 instead of 6 and left 14.4 mV of residual offset
  (slicer_trim, schematic, ss). The odd slicer again decides on its second
  edge at 2.3 ns in every trial.
- Trim search order. The bench's s_low search ran from -32 to +31 with the
  lower midpoint, so it set code -1 first where the logic sets 0, and each
  later code one lower. Its s_high search followed the logic. The decision
  at a code next to the threshold depends on the other slicer's code through
  the shared inputs, so in 6 of the 20 samples of the default draw s_low and
  s_high of a slicer were not one code apart (sample 2, even slicer: -17 and
  -17). The bench now runs the logic's s_low search, which sets the same
  codes as its s_high search, and the trained code moved by one step in
  samples 2, 4, 12 and 14. The worst residual offset went from 7.44 mV
  (sample 4) to 6.81 mV (sample 1) and the trim range use from -51 to 71 %
  to -49 to 68 %. In sample 2 the odd residual moved from 4.37 to 3.02 mV
  although only the even code changed (signoff sim, tt, 20 samples,
  extracted preamplifier, every other block schematic).

- Memory bench behind the clkbuf duty loop. Once clkbuf carried its duty
  loop, the slicer_memory bench at ss read 2.03 mV and a q swing of 57 %
  (whole sign-off run, ss, schematic), because the loop needs up to 28 ns
  from a DC start and the bench is shorter, so the distorted first cycles
  were judged as the slicer's. The bench now clocks the slicers through kit
  inverters sized like the clkbuf stages, and gives 0.31, 1.88 and 0.16 mV
  and 93.9, 96.2 and 95.7 % at tt, ss and ff (signoff sim, schematic).

Deskew line and clock buffer
----------------------------

- Tap driving the multiplexer directly. The duty cycle fell to 31 to 34 %,
  because the selected chain inverter rose slowly into the multiplexer load.
  Every tap now has its own buffer.
- Uneven loads within a tap. With buffers on the tap nodes alone, each tap
  lost 5 ps of pulse width. The middle node of every tap carries a matching
  dummy buffer.
- Power-up deadlock. With thermometer or one-hot selects, opposing taps could
  be on together, the multiplexer output sat at mid-level and the retiming
  clock never ran. The multiplexer is a pass-gate tree indexed by the Gray
  code of the coarse select, so any register state selects exactly one tap.
- Four pass gates in series. The multiplexer output reached only 1.35 V.
  Buffers now sit halfway down the tree.
- Fine loads moving the duty cycle. They moved the rising edge about 10 ps
  more than the falling one, because the multiplexer output edge was slow.
  Two equally loaded buffer stages now precede the fine-load stage.
- Late select. The select moved 400 ps after the multiplexer output fell,
  with minimum-size flops and a slow retiming clock. The flops are larger and
  the clock is taken from the first buffer after the multiplexer. At ss the
  select still changes 330 to 380 ps after the fall, against a window that
  closes at about 373 ps for a down step, and the switching bench loses one
  CLK edge in 4 of 240 steps there. This stays open.
- Flat one-hot multiplexer, tried for the late select. Sixteen pass gates on
  one node delayed the passed tap by 190 ps at ss, and the select changed
  840 ps after the tap fell (deck of deskew and clkbuf at ss, taps 3 and 4,
  schematic). A select path through the retiming clock, a flop and a decoder
  must land within half a period less two taps after the tap falls at ss,
  and still more than one tap after it at ff. Gate delays double from ff to
  ss, so no sizing meets both. Not kept.
- Two multiplexer banks, tried for the late select. The taps were split into
  an even and an odd pass-gate tree, a coarse step always moved to the other
  bank, and the handover was make-before-break with each enable clocked by
  its own bank's output. The switching bench still lost 1 CLK edge at tt and
  3 CLK edges and 1 word_clk edge at ss, and the deskew bench cost 912 CPU
  seconds at tt against 754 (plain ngspice runs of both benches, schematic).
  The cause was not found. The loads of the passed bank's register are the
  first suspect. Not kept, so the line keeps the Gray-indexed tree and R5
  stays open after this attempt and the one above.
- Mixed code sample. The code comes from another clock domain, and sampling
  it while it changed gave a mixed code, which lost 2 CLK edges in 480 steps
  at ss. The registers now load only when two successive samples agree.
- Switching bench passing by mistake. At ss the code compare was slow, the
  code never took effect and the bench passed without testing anything. The
  compare gates are larger, the toggle interval longer, and the bench checks
  that every step moved the phase.
- CLK/CLKB skew of 20 ps, because CLKB has one inversion fewer. The inverters
  now have p/n = 2.8 and stronger cross-coupling.
- Start-up artefact in the delay bench. Code 0 gave a false delay. The bench
  has a 4 ns lead-in.
- No duty-cycle correction after the receiver. The pulse width lost along the
  deskew line and in clkbuf turned into even/odd skew one for one. clkbuf now
  has its own loop: the mean of CLK, taken through a 1.1 ns RC filter, is
  compared with a VDD/2 divider, and the difference is integrated on
  ``control``, which sets the balance of a starved inverter in parallel with
  a weak fixed one. It needs no training and keeps the ports of clkbuf.
- CLK/CLKB skew from slow edges. With the starved stage driving both branches
  directly, CLK and CLKB were 16 to 19 ps apart at ss (scratch deck of clkbuf
  behind an inverter, schematic). A plain inverter now sharpens its output
  before the split, which gives 8 ps at ss in the same deck.
- Ripple in the duty detector. With the 1.1 ns filter the pair switches fully
  every half cycle, so it acts as a charge pump whose current is the tail
  current times the duty error, and a large error winds back slowly. A second
  filter section with a narrow strong-inversion pair kept the pair linear but
  moved ``control`` at 40 mV/ns against 60 mV/ns (scratch deck at tt), and was
  dropped.
- Wind-up while the receiver is parked. With CLK held low the integrator ran
  ``control`` to a rail, and the first 0.4 to 0.5 V of the way back no longer
  moved the duty cycle. Two clamps were tried and dropped: a follower from the
  bias node clamped only at 1.67 V, and a resistor under the mirror left the
  output devices near triode with 28 ps of static error. The loop polarity is
  now such that parking winds ``control`` down, onto a follower.
- Switching coverage lost behind the duty loop. With the loop in clkbuf,
  the switching bench saw the CLK phase move in only 7 of the 16 code steps
  at its worst boundary at tt and at ss, against 16 before (clean-clone
  sign-off run, schematic). The steps did move the line, and the measure
  was wrong. In a deck of one switching block at tt (codes 23 and 24,
  schematic) the deskew output sat 12 ps later at code 24 than at code 23,
  but the first output rise after every step already carried the new fine
  code with the old coarse tap, 73 ps early after an up step and 100 ps late
  after a down step. The duty loop answered that one odd pulse and moved
  the CLK rise by up to 30 ps over the next three or four periods. The bench
  took CLK at a fixed time after each toggle, which at some boundaries was
  the first rise after the odd pulse, where both codes gave the same phase
  within 2 ps. The bench now finds each code load from bit 0 of the fine
  register and takes the phase at the deskew output, at its last rise
  before the next load, which is the second rise of the code or a later one.
  It sees all 16 steps at every boundary at tt, ss and ff (switching bench,
  schematic). The CLK phase at the same rise moved in 15 or 16 steps at tt,
  and it is still printed for each block.
- Odd pulse after a coarse step. The odd first pulse above shows that the
  tap select lands at the tap edge even at tt. With the new measure the
  switching bench loses one CLK edge at 3 of the 15 boundaries at tt and at
  5 at ss, and one word_clk edge at 1 and at 2 of them, and none at ff.
  This is the late select of R5 and stays open with it.
- Early code load. In the delay bench at tt codes 42, 46, 122, 124 and 126
  loaded 0.7 to 0.8 ns after their edge, while the two-sample check needs
  1.5 periods at least. The sample point lies on the code edge there. The
  cause is not checked. A latch sample that resolves late could reach the
  registers while ``load`` is still high from the last compare, and would
  load a mixed code for one period.
- Slow delay and switching benches. In the whole sign-off run the delay
  bench took 17 to 19 minutes a corner and the switching bench 32 to 40.
  Both benches now use KLU and device bypass, save only the nets they
  measure and find each code's periods from the fine register. The delay
  bench holds a code for 4 ns against 5, because a code loads 0.7 to 2.9 ns
  after its edge at tt, ss and ff and two whole periods of it are then left.
  Its duty cycle comes from the low time before the measured rise, since the
  edges after it meet the next register change. The switching blocks are
  72 ns long against 80. The results at tt are in the table below (ngspice
  runs on a loaded machine, schematic).

  ============================  ===========  ===========
  Bench at tt                   Before       After
  ============================  ===========  ===========
  Delay bench, CPU seconds      1306         538
  Switching bench, CPU seconds  2876         1084
  Range                         1465.7 ps    1466.0 ps
  Largest step                  12.7 ps      12.9 ps
  Smallest signed step          9.1 ps       9.2 ps
  Switching coverage            7            16
  ============================  ===========  ===========

  Every delay lies within 1.1 ps of the old deck and every step within
  0.8 ps, and the output duty cycle within 0.3 %. The CLK duty cycle, which
  the loop moves after every code change, reads 43.9 to 51.6 % against 44.0
  to 52.3 %, and the deskew power reads 1.5 % higher because codes change
  every 4 ns. At ss and ff the range and steps lie within 1 ps of the
  clean-clone run. In a deck of the first 24 codes at tt, device bypass
  moved no delay by more than 0.05 ps, and a 25 ps step limit moved them by
  up to 16 ps against a 5 ps limit, where 10 ps moves them by under 2 ps.
  The step limits therefore stay at 10 ps and 20 ps. The two benches still
  cost about 40 % of what they did, not the quarter that was the aim.
- Fixed floor under ``control``. A follower from a 0.6 VDD tap held
  ``control`` at 0.40 V at tt but at 0.35 V at ss, where ``Xdown_control`` is
  still off. At ss the code 42 lane then took 31.7 ns to settle (clock path
  bench, ss, schematic). The follower gate now comes from two stacked
  thresholds, so the floor follows the threshold of ``Xdown_control``. With
  it the code 42 lane at ss settles in 28.7 ns (clock path bench, ss,
  schematic). The floor is highest at ff, where it leaves the least range for
  adding high time.
- Little margin in mismatch. Five mismatch samples of the clock path bench at
  tt give CLK high times of 481.7 to 506.3 ps, settling within 28.1 ns and
  CLK/CLKB skew of at most 4.0 ps (the decks of ``signoff sim --samples 5``
  run one after another, schematic). One lane of sample 3 (code 85, -10 mV)
  sits 1.7 ps above the 480 ps limit. The cause is not checked yet. The floor
  under ``control`` limits how much high time the loop can add, and it is the
  first suspect. This stays open.
- Parking the receiver high instead would let the clkbuf loop start at the
  fast end without a follower, but see the deskew line operating point in the
  next section.

- Deskew step at ss and -40 C. The largest step there is 28.0 ps, inside
  the 31 ps row but above the 25 ps budget at ss (deskew bench, signoff sim,
  schematic). No change was made.
- Slow start and skew at ss and -40 C, still open. The clock path bench at
  ss with 1.71 V and -40 C ended its 39 ns runs with every lane still
  settling, so it printed no figure (signoff sim, schematic). Copies of the
  deck run to 80 ns (scratch decks, schematic) settle in 34.2, 38.1, 35.8 and
  37.5 ns at codes 0, 127, 42 and 85 against 30 ns, with CLK high times of
  488.9 to 496.0 ps, and CLK/CLKB skew of 11.8, 11.8, 11.6 and 11.1 ps
  against 10 ps. ``clk_dist`` itself settles in 26.8 ns. The detector
  releases the receiver's duty loop about 7 ns after the first edge. The
  receiver's mean filter then starts from 0 V, because the parked output was
  low, and needs about 10 ns to come within 20 mV of its final 0.82 V.
  Meanwhile the loop drives ``x`` up, the high time of ``clk_dist``
  overshoots to 549 ps and comes back within 10 ps only about 27 ns after
  the first edge, and each clkbuf loop follows with a swing of its own
  (``control`` from 0.62 to 0.95 V, CLK high time up to 566 ps). Delaying
  the release of the receiver loop by 2.5 and 4.6 ns through an RC and two
  inverters cut the overshoot to 529 and 518 ps, but the lanes then settled
  later (35.2 and 39.1 ns, and 36.2 and 41.1 ns, at codes 0 and 127),
  because the slow recovery of the loops sets the time and not the peak. Not kept. The skew grows as the
  edges slow, since CLKB has one inversion fewer than CLK.

Clock receiver and clock slice
------------------------------

- Bias from the first inverter's own output. That output clips unevenly
  between the rails, and its mean pulled the input off the trip point (duty
  cycle 48.9 to 51.5 %). The input is biased through 51 kohm from a copy of
  the inverter with its input tied to its output.
- Mismatch between the first inverter and its copy, about 9 mV one sigma, or
  2.4 % of duty cycle at a 150 mV input. A duty-cycle loop compares the mean
  of the output with a VDD/2 divider and corrects the input bias.
- A small inverter as the loop reference sliced at its own trip point,
  0.51 VDD at ss, which left +0.5 %. The reference is a matched
  ``res_high_po`` divider.
- Loop oscillation at ss with a 75 mV input (0.52 pF coupling, 5 uA tail).
  The coupling capacitor is 2 pF, the filter 2.6 ns and the tail 6 uA, and
  the loop settles within 100 ns.
- ``res_xhigh_po`` in DC paths. Its voltage coefficient let the operating
  point settle on nonsense (one node at 37 V in a mismatch sample). Every
  DC-path resistor is ``res_high_po``.
- A mirror node at 0.47 V pushed an input device of the loop out of
  saturation. The mirror is W = 4 um, L = 1 um with low-threshold inputs.
- CLK high time at ss. The clock path bench gives 451 to 460 ps at ss against
  500 +-20 ps. The receiver accounts for about 6 ps of it, and the rest is
  lost in the deskew line and clkbuf from the slow edges of the distribution
  wire, growing with the code. The duty loop in clkbuf now corrects it, and
  the bench gives 501.5 to 503.8 ps at ss.
- Receiver idling at mid-rail with the clock absent. The duty-cycle loop holds
  the mean of the output at VDD/2, which without a clock is the output itself,
  so the wire, every deskew line and clkbuf sat at mid-rail. A clock detector
  now parks the output low. A switched-capacitor pump fed from ``second``
  charges ``detect`` only when ``second`` swings past both about 0.4 VDD and
  0.55 VDD in turn. A static sweep of ``second`` over the whole supply raised
  ``detect`` by at most 0.6 mV at any corner (scratch deck of the detector,
  schematic), so a static level pumps nothing. ``present`` then opens a
  NAND in the third stage and releases the duty loop. The ``clock_absent``
  bench gives the output within 1e-4 % of ground and 7.54 mA for the whole
  slice and one lane path at ff, of which the parked receiver takes 0.43 mA
  (the same deck at ff with the receiver on its own supply, schematic).
- Detector too slow at 1 GHz. The first threshold inverters used 0.42 um
  devices at L = 0.5 and 1 um, which could not swing their outputs within a
  half period, so the pump moved almost no charge. At ss the clock path bench
  saw no CLK edge at all. The inverters now use minimum length, with p/n of 10
  and 0.2 for the two thresholds.
- Detection held off by an input step. The clkrx bench starts each clock at
  its low level, so the mean at ``x`` steps up by the amplitude. ``x`` then
  swung between the trip point and twice the amplitude above it, ``second``
  never crossed the low threshold, and with the loop parked ``x`` could
  recover only through 51 kohm and 2 pF. None of the five cases gave an edge
  within 130 ns. A transmission gate now shorts the bias resistor while no
  clock is present, and the bench gives a duty cycle of 50.08 % and a worst
  error of 0.16 % at tt, with the last case settled 46.8 ns after the first
  edge (clkrx bench, tt, schematic).
- Loop switched off by its tail. With the tail cut, the tail and mirror nodes
  floated, and in a Newton-only deck at ff Newton ran ``x`` to 2.9 V. The
  mirror is now pulled to VDD while the clock is absent and the tail keeps
  running.
- Floating pump node. With ``second`` static both pump switches are off and
  ``bucket`` had no DC path. A long bleed device from the loop bias defines it
  and loses about 1 % of the charge a half cycle.
- Parking high. A clk held high would wind the clkbuf loop to the end of its
  range where it recovers fastest, but the deskew line at code 127 with its
  input high found no DC point at ff, even with gmin and source stepping. The
  output parks low.
- Silent transient operating point. ngspice 45 falls back to a transient
  operating point after the stepping methods fail, even with ``gminsteps=0``
  and ``srcsteps=0``, and reports it only as a note. The clock benches run
  ``optran 1 1 1 0 1n 0``, which turns the fallback off, so a run without a
  DC point stops.
- Slow clock path bench. One lane stepping through the codes at a 5 ps step
  limit took more than 13 CPU minutes at tt. The bench now hangs two lanes on
  ``clk_dist`` in each of two 39 ns runs from a DC start, with KLU and a 20 ps
  step limit, and takes 4.8 CPU minutes at tt, 3.7 at ss and 5.0 at ff. A
  40 ps limit moved the settling figure of one lane by 5 ns, so the limit
  stays at 20 ps.
- Clock path settling read from solver jitter. After the lanes settle, the
  phase of each CLK rise still scatters by up to 6 ps from cycle to cycle
  at ff, as wide as the 5 ps settling window, so the last cycle outside the
  window falls late by chance. Three of the four lanes read 19.7 to 25.4 ns
  at ff, and 14.1 to 15.4 ns with a 10 ps step limit, with Gear integration
  or with ``trtol=14`` (clock_path deck at ff, schematic, e60a67a), and a
  40 ps limit leaves one lane unsettled at the end of the run. Each change
  to the integration moves the settling figure by 5 to 11 ns, so the bench
  keeps its settings. It reloads the circuit only before the second
  run and saves only the measured nodes, which leaves every figure
  unchanged to the printed digit. The deck then took 493 CPU seconds at ff
  against 529 for the old one, both run side by side on a loaded machine.
- Newton alone. The whole clock slice finds no DC point by Newton without
  stepping at tt, ss or ff, because the clock preamplifier and its replica
  diverge (replica ``o1`` at 74 V in the last iteration at ss). With the
  preamplifier replaced by a source at VDD/2, clkrx, the deskew line and
  clkbuf converge by Newton alone at tt and ss, and at ff the deskew line
  does not (227 of its nodes unsettled). The benches keep gmin and source
  stepping, which converge at every corner.

- No clock detected at ss and -40 C, still open. At ss with 1.71 V and
  -40 C the clkrx bench saw no edge at the wire end within its 130 ns in any
  of its five cases, each of which starts at its low level (signoff sim,
  schematic). A copy of the deck run to 400 ns with a 20 ps step cap gave no
  edge either. In a copy run to 200 ns with a 5 ps cap, ``x`` and ``trip``
  settle into a state in which the mean of ``x`` sits 60 mV (150 mV case)
  and 115 mV (250 mV case) above the mean of ``trip``, ``first`` swings only
  from 0 to 0.61 V, and the detector never fires. Both ends of the
  recentring gate sit near 0.78 V, where its NMOS has more drive while ``x``
  is below ``trip`` than its PMOS has while ``x`` is above, so the gate
  rectifies the clock and holds ``x`` high. Low-threshold gate devices of 2,
  4 and 8 times the width brought ``x`` back to the trip point, but the
  stronger gate loaded the swing at ``x`` and ``second`` still had not swung
  past both thresholds after 27 to 40 ns. The 4 times wider gate with 2.5 or
  5 kohm of kit poly in series let the 150 mV and 250 mV cases start, but
  the 75 mV cases still gave no edge within 130 ns, because the first
  inverter has little gain at 1 GHz in that corner (scratch copies of the
  clkrx deck, schematic). None is kept. The clock path bench, whose driver
  rests at its mean level before the clock starts and whose preamplifier
  gives about 180 mV, sees ``clock_present`` rise about 7 ns after the first
  edge at the same corner.

- Clock held at its low level before it starts, still open. Every clock deck
  starts the far-end driver at its mean level, so none showed what a far die
  whose stopped output holds its low level (VDD/2 - 100 mV behind 40 ohm)
  does to the clock slice. When that clock starts, the line's mean steps by
  100 mV, which the receiver's input coupling and self-bias absorb only over
  about its 100 ns time constant. CLK then settles later than 30 ns, and at
  ss, 1.71 V, -40 C the whole clock path through the preamplifier gives no
  clock, as the clkrx bench does there. No circuit is changed: the datasheet
  requires the far die to hold a stopped clock at its mean level (Operating
  conditions, Bring-up step 3; signoff/pending, crossed-ss-cold-clkrx).

Lane bench
----------

- Clock receiver settling. The bench clock started at its low level, so the
  coupling capacitor of clkrx charged to the wrong mean and its 100 ns
  self-bias dragged the clock phase for about 60 ns. The eye measured from
  30 ns came out 0.31 UI. The bench clock now starts at its mean level.
- Resistor overflow at ff. Newton and gmin stepping from zero overflowed the
  voltage-coefficient term of a ``res_xhigh_po`` body in the slicer trim
  divider, and ngspice voided the run. The divider and the input averaging
  resistors of the slicer are now ``res_high_po`` of the same values.
- ngspice exits 0 after "no such vector" and after an aborted transient. The
  bench scans the log for error lines and checks that the waveform reaches
  the stop time.
- Whole lane at ff with no DC operating point. Newton and stepping failed on
  the whole lane at ff, -40 C, and the bench fell back to a 300 ns transient
  operating point, after which the ff lane locked late (233 compared bits
  against 254). The receiver idling at mid-rail without a clock was one
  cause, and the clock detector in clkrx removed it. The deck now starts
  from a DC operating point found by Newton, gmin and source stepping, and
  the log line with which ngspice announces its fallback to a transient
  operating point fails the run. The ff lane then compares 280 bits with no
  error (whole sign-off run, ff, schematic).
- Transient start hiding the cost. The old deck spent a 300 ns transient
  operating point and 400 bits at a 5 ps step, 1379 CPU seconds at tt on a
  loaded machine. From a DC start, 368 bits at a 20 ps largest step took
  583 CPU seconds on the same machine, with the eye at 0.866 UI against
  0.842 UI (lane bench at tt, schematic, the old codes).
- Lane deck cost. The transient takes over 90 % of the deck's CPU time at
  about seven Newton iterations a time point, and a third of its steps sit
  at the 20 ps limit (lane deck alone at ff, extracted preamplifier,
  e60a67a). Device bypass found another operating point, with the slicer
  and demultiplexer latches in other states. A 40 ps limit took 14 % more
  Newton iterations, because twice as many steps were rejected.
  ``trtol=14`` and ``reltol=2e-3`` kept 5 to 6 % fewer time points but took
  5 % more iterations or as many, and moved the centre skew by 0.8 and
  0.5 ps. A shorter run moves the settling error, from 30.8 % at 368 bits
  to 31.9 % at 360. The deck keeps its settings, saves only the probes and
  prints no initial solution. Its waveform is unchanged to the last digit,
  and the run took 1331 CPU seconds and 1.4 GB of memory against 1361
  seconds and 2.0 GB, both run side by side on a loaded machine.
- Reference ripple read as settling. ``ref`` moves by about 8 mV with the
  data and its mean sits 5 to 6 mV above the stand-alone operating point
  while data runs, so a sample-by-sample check of ``ref`` never settled.
  The check now takes the servo node sample by sample (within 5 mV) and the
  means of pad and ref over the compared bits (within 10 mV).
- A lane that never settled passed. With no bit counted, the bench reported
  0 errors in 0 bits and lane_prbs read as met. Every bit after the settling
  floor now counts as an error when the lane does not lock.
- Codes from a sweep. The lane ran on codes that a separate sweep wrote into
  a file, and a failed sweep could leave stale codes behind. The lane bench
  now characterises the blocks at its corner, lets the logic train on the
  model and runs the transistors on the codes that the logic found, in one
  command, so no code file remains.

Characterisation and model
--------------------------

- Mirrored trim codes. The first characterisation measured trim codes 0 to
  31 and mirrored the negative codes about code 0. With the reworked slicer
  code 48 lay 13 mV inside the mirror of code 16 at ss, and the run stopped
  on its own check. Every code is now measured, which costs about 35 CPU
  seconds more.
- Clock gap against the duty loop. The deskew delay was marked by leaving
  one input pulse out. The clkbuf duty loop sees the missing pulse, and the
  delay of the two rises after the gap differed by 1.3 ps at ff and 4.4 ps
  at ss (characterise bench, schematic). The clock now runs without a gap
  for 20 periods, and rises are paired from the end of the run.
- Code loading from the DC point. The code register loads on the line's own
  clock after the operating point, and at ss code 64 one CLK edge was lost
  while it did, so pairing rises from the start failed. Pairing from the end
  of a run that lasts 1.5 ns past the guessed delay does not depend on it.
- Clock slice without a DC point at ff. Under signoff's ngspice settings the
  clock-slice deck found no operating point at ff and ngspice fell back to
  a transient one, which the script refuses. The clock detector in clkrx
  removed the mid-rail state, and the deck now converges at every corner.
- Sweep that steps over the crossing. The logic's first deskew sweep visits
  the 16 coarse codes only. At ss they lie 125 ps apart, and the error run
  of a wide eye is about 70 ps, so three of 16 lanes in the model bench at
  ss saw no failing code, found no run with errors on both sides, and were
  flagged failed (model bench, ss, schematic parameters). A first sweep of
  every second code (64 codes, at most 31 ps apart at ss) trained 16 of 16
  lanes at ss with a 0.619 UI margin and 0.637 UI at tt (model bench,
  schematic parameters), but its combinational search for the widest run
  over 64 results in 16 lanes kept Yosys's technology mapping busy for more
  than 12 minutes without an end. The sweep of every second code is now kept
  with the run tracked as each result arrives (start, length, the passing
  code before it and the first after it), so no search spans the sweep and
  Yosys synthesises the logic in about 80 s (``make rtl-lint``). The model
  bench trains 16 of 16 lanes at tt, ss and ff, with margins of 0.637, 0.619
  and 0.672 UI and training in 14.8, 14.7 and 14.8 us (model bench at each
  corner, schematic parameters). A lane that needs a retry sweep takes
  training beyond 20 us (``top_tb`` nominal case, 24.1 us).
- Model fault that stopped the characterisation. With the sweep of every
  second code, the level-shift fault of one bypass capacitor (10 fF for 1 pF,
  upper mirror only) left 0.395 UI of margin at ss and was not caught. With
  both capacitors at 10 fF the margin fell to -0.147 UI at tt, but at ss the
  clock slice's preamplifier, the same cell, no longer settled within the
  characterisation's clock deck, so the row had no value and signoff did not
  count the fault as caught (clean-clone run of 1b70a75). Both at 100 fF left
  0.640 / 0.569 / 0.659 UI, and the lower one alone at 10 fF 0.564 UI at ss.
  Both at about 20 fF (3 um a side) give 0.197 / 0.228 / 0.402 UI at tt / ss /
  ff with every corner measured, so that is the planted slip (model bench on a
  patched copy at each corner, schematic). A slicer input pair at 2 um length
  and a lower output resistor ten times long stopped the characterisation at
  every corner and were not used.

- Stale parameter file of the logic bench. ``model/params/tt.txt`` and the
  trim DAC table that the registers reset to were written before every trim
  code was measured, and their trim steps are about twice those of the slicer
  as it stands. A fresh characterisation at tt on the schematic makes the
  logic bench's clock_error_trim case put one slicer threshold 17.5 mV from
  the eye centre (limit 12 mV), and with the extracted preamplifier the
  offsets and clock_error_trim cases reach 13.8 and 19.7 mV (logic bench on
  scratch copies with those files). A DAC table rebuilt from the fresh file
  gave the same figures, because the band search takes its centre through
  the table and a uniform scale cancels. The file is not renewed yet, and the
  item stands in signoff/pending.

Preamplifier layout
-------------------

- MIM arrays from the generator. A 2 x 2 array of 19 um units extracted as
  12 capacitors where the schematic had 9, because the upper units' plates
  did not reach the straps of the lower ones (``signoff extract``, first
  layout). Every MIM capacitor is now single units of at most 30 um, each
  with its own straps.
- Mixed thresholds in one row. The first centre row held XNB0 and XNB1, which
  are low-threshold devices, with XNSV, which is not, all drawn as
  ``nfet_01v8``, and LVS counted two devices too many of one type. XNSV has
  its own row beside them.
- Tracks of one band at different heights. Two centre rows with different
  numbers of lower tracks put the vss track of one at the height of the vbp
  track of the other, and the vss track crossed its neighbour on its way to
  the centre spine. The rows of a band now share the height of their lower
  tracks, and the script refuses two metal2 or metal3 shapes of different
  nets closer than the spacing rule.
- N-well spacing in the centre. The servo pair's n-well came within 1.2 um of
  the reference half's second-stage n-well (rule 1.27 um, both decks). The
  centre column is now 50 um wide.
- Latch-up distance. The middle of the servo pair's 16 um fingers lay
  16.8 um from the nearest tap (Magic LU.3, 15 um). A tap now sits between
  the two halves of the pair.
- Capacitor stubs on spines. A bottom-plate stub of XCSVT fell on the spine
  of gr. Stubs are now placed clear of every other net's spine.
- Magic goes on after a script error. A failed check left the previous GDS in
  place, and ``make layout`` passed on it. The target now deletes the GDS
  first, and the script writes it only at the end.
- Small MIM units. The 3 um units of the level-shift fault put a bottom-plate
  stub 1.3 um from the MIM layer (Magic capm.11, 1.34 um). A stub that falls
  outside a unit now keeps 2.1 um from its edge and turns into the plate
  halfway up.
- One transistor a finger. Magic extracts the 471 fingers as separate
  devices, against 55 in the schematic, and ngspice solves each. The
  extraction with its parallel fingers merged gives the same input impedance
  to 0.1 mohm at tt (46.0584 ohm, preamp_zin in both configurations), and
  the slice's benches simulate it.

- Level-shift fault with the drawn preamplifier. Both data-half bypass
  capacitors at 3 um leave 0.159 UI of model margin at tt and 0.297 UI at ff
  (row 0.3 UI), but at ss the characterisation's clock deck stops with the
  clk_dist delay moving 1.56 ps over its last 6 cycles, because the clock
  slice's preamplifier is the same cell. The row then has no value at ss and
  signoff does not count the fault as caught (clean-clone run of c42f46d).
  Other slips were tried on patched copies with the model bench at each
  corner: both capacitors at 4 um (0.362 UI at tt, 0.441 UI at ff, no value
  at ss) and at 5 um (0.435 and 0.372 UI at tt and ss), the upper one alone
  at 3 um (0.429 / 0.408 / 0.482 UI at tt / ss / ff), the lower one alone
  (0.544 / 0.446 / 0.595 UI), XCGN on vgp instead of vgn (0.523 / 0.536 /
  0.611 UI), and the output pull-up or pull-down resistor four times too high
  (no characterisation at any corner). None is caught. The fault stays
  listed, as a miss, in signoff/pending.

Sign-off cost and CI
--------------------

- Package missing on a new machine. ``.ci/run`` installed pytest and NumPy,
  but tests/test_model.py imports the bathtub plot script, which imports
  matplotlib, so a clean-clone run on a new machine stopped at test
  collection and no bench ran. ``.ci/run`` now installs every package that a
  test, bench, tool or plot of the run imports and stops when one cannot be
  imported.
- NumPy shared with signoff. This machine's python3 also reads the
  site-packages of /opt/eda, where the sign-off command keeps its own NumPy,
  so ``python3 -m pip uninstall numpy`` removed signoff's copy and the next
  ``signoff extract`` stopped on the import. The check of a clean install
  therefore removes NumPy only from python3's own site-packages. That is the
  state of a new machine, where pip finds the image's copy when ``.ci/run``
  asks for NumPy.
- Transient operating point left on. The characterisation wrote optran after
  ``.options``, where ngspice does not read it as the command, so the
  transient operating point stayed on as a fallback (the log check refused it
  anyway). Every characterisation deck now gives optran in its control
  section, as the block benches do.
- Logs of hundreds of kB. In batch mode ngspice prints the whole initial
  transient solution before every ``tran``, about 290 kB a slicer_trim sample
  and 177 kB a threshold deck. Every deck now sets ``noinit``, which also cut
  a threshold deck's CPU time by about 13 %.
- A mismatch sample that crawls. Sample 10 of the slicer_trim draw with seed
  424242 did not finish within the bench's 10 minutes inside a busy run. Run
  alone under signoff's ngspice settings it took about 20 CPU s a trial with
  the default sparse solver, against 2 s for an ordinary sample, and with KLU
  or Gear integration the whole sample took 55 s. slicer_trim now solves with
  KLU. The solver moves the bench's figures by about a millivolt a sample
  (sample 1 of that draw: residual 3.88 mV sparse, 4.46 mV KLU), so the row
  figures moved: the worst residual of the default draw from 8.6 to 7.4 mV,
  and its 3 sigma trim range use from -50 to 68 % to -51 to 71 %.
- Characterisation cost. At ff it took 701 CPU s, of which 430 s went to the
  deskew deck (five codes, each from its own operating point and 20 clock
  periods long) and 171 s to the 64 trim thresholds. The threshold search now
  starts from +-0.4 V, where every threshold lies, and reaches the same
  0.78 mV grid in 10 halvings instead of 11, so every threshold is unchanged,
  and with ``noinit`` each deck prints only its results.
- Deskew runs cut short. The clkbuf duty loop settles to within 0.05 ps of
  its last value by the 14th rise of a deskew run at ff, so runs of 14 rises
  were tried, with KLU and device bypass on the deskew and clock-receiver
  decks. At ff that cut the characterisation to 392 CPU s and moved the model
  margin from 0.6539 to 0.6512 UI, but at ss the CLK delay of code 0 still
  moved from 1352.6 to 1354.9 ps between the last two rises, past the 1 ps
  check, and the lane and model benches stopped there (clean-clone run on
  six cores). With 20 rises and KLU the ss margin moved from 0.5747 to
  0.5811 UI, against 0.5747 UI with 20 rises and the default solver (model
  bench at ss). The runs keep 20 rises and the default solver, and the
  characterisation takes 510 CPU s at ff, 458 s at tt and 425 s at ss, with
  the parameter file at ff unchanged but for its source line (model bench at
  each corner).
- Breakpoints of the bench clock. The pulse source of the deskew and
  switching benches set four breakpoints a period, and ngspice cuts the time
  step to a tenth after each one. A behavioural source draws the same 1 GHz
  clock with 60 ps edges and sets none, and Newton now stops at 0.2 % or
  1 mV. On the first part of each deck at ff, run side by side, the deskew
  bench took 24 % and the switching bench 28 % less CPU. Every deskew figure
  moved by less than 1 % or 1 ps at tt, ss and ff (largest step 10.6 to
  10.7 ps at ff, 12.9 to 13.2 at tt, 23.9 to 23.7 at ss), and every edge
  count and phase-move count of the switching bench stayed the same at each
  corner (signoff sim against e60a67a). A 20 ps step moved the deskew steps
  by 3.2 ps and a 30 ps step changed a phase-move count, so the step limits
  stay.
- Logic benches in Icarus. ``top_tb`` cost 178, 109 and 64 CPU s for its
  nominal, faults and fast cases, about 90 % of it in the bench's bit-level
  stand-in for the lanes. The far die's bits and the slicer samples are now
  computed a word at a time, and the bench runs under Verilator with
  ``--timing``, so ``make rtl-test`` costs 73 CPU s instead of 321, of which
  about 60 s is the Verilator build. Verilator 5 at first gave other results,
  because it reads the right-hand side of a delayed nonblocking assignment
  when the delay ends and took ``always @(far_pattern)`` for combinational
  logic. The codes now pass a two-stage pipeline on ``logic_clk`` (still
  8 ns), each word clock edge is its own delayed assignment, and an
  ``initial forever`` process watches the pattern, after which every case
  prints the same lines under Icarus and Verilator. ``make rtl-lint`` still
  costs about 180 CPU s, most of it Yosys on the 92,728 cells that
  read_slang flattens the 16 lanes into.
- Smaller threshold batches. Two slicers a deck instead of eight cost 10 %
  less CPU, but moved the large-code thresholds by up to 3.1 mV, because the
  time step follows every device in the deck. The batch stays at eight.
- slicer_trim cost. The default draw took 1462 CPU s, 447 s of it in
  sample 1, where the trials at the idle input needed 600 to 700 time points
  and about 20 Newton iterations a point, against 320 points and 3
  iterations in other trials. With a static input the logic's s_high search
  sets the codes of its s_low search, and the first untrimmed trial repeats
  the first trim trial, so the bench takes those results from the earlier
  trial and runs 17 trials a sample instead of 24. It also saves only the
  vectors it reads. The draw now takes 712 CPU s (sample 1: 95 s), and the
  16 samples whose codes stayed give every figure unchanged to the printed
  digit. The second draw (seed 424242) takes 662 CPU s, with a worst
  residual of 8.09 mV and a trim range use of -38 to 65 %. Skipping
  ngspice's first Newton iteration at each operating point changed sample
  16, whose operating points converge without gmin stepping, so the first
  iteration stays.
- preamp_offset cost. Every operating point of this bench needs gmin
  stepping from zero, also each point of its two DC sweeps, so no point
  gains from its neighbour, and the line fit read only the two ends of the
  second sweep. The bench now solves only the points it uses at each bias
  (the operating point, +-20 uA, and two points 50 uA apart around the
  estimated null), and the nominal run and 20 samples at tt take 68 to
  69 CPU s instead of 155 s. In 18 of the 63 second sweeps the last point
  had been lost to rounding, so that line ran through a point 45 uA from the
  first. The line now always spans 50 uA, which moved 20 of the 63 offsets
  by at most 0.004 uA and 10 of the 21 shifts by at most 0.0037 uA (0.23 %),
  and left the largest shift at 12.5979 uA (signoff sim, tt, 20 samples,
  extracted preamplifier).
- Threshold search in two passes, not kept. Eight anchor codes were
  searched over the whole +-0.4 V and every other code over 32 cells of the
  same grid about the line through its anchors, in 5 halvings. That cut the
  threshold decks by about a fifth, but six thresholds moved by one grid
  step of 0.78 mV, codes 0 and 32 among them, whose threshold lies at 0 V
  where the first halving decides by solver noise, and the model margin at
  tt went from 0.6086 to 0.6254 UI (characterisation at tt with the
  extracted preamplifier and schematic slicers, then the model). A grid
  search only ends in the same cell while every deck keeps its slicers and
  levels, because the time step follows all of them. ngspice's ``compose``
  also read the list of bracket ends ``-0.4 -0.0125`` as one difference,
  so each value needs its own parentheses.
- Deskew runs joined, not kept. One run that settles code 0 and then steps
  through 4, 64, 120 and 127 took a third fewer time points, but a coarse
  step puts a runt or a long low phase into CLK, the clkbuf control voltage
  falls from 0.78 V to 0.71 V at the step to code 64 and to 0.65 V at the
  step to 120, and the CLK high time is still 1.3 to 2.5 ps off 16 rises
  later. Three runs (codes 4 then 0, 64, 127 then 120)
  saved 17 % and still moved code 120 by 1.0 ps in delay and 1.6 ps in high
  time at tt, and pairing codes 4 and 0 moved code 0's high time by 2.5 ps
  at ss. The last rises of a separate run also see the input stop, which
  shifts codes 120 and 127 by 0.5 to 1.7 ps, so no code measured in the
  middle of a run can stand in for them (the characterisation's deskew
  deck alone at tt, ss and ff, schematic).
- Switching bench at its step limit. The run takes 56,210 time points for
  1102 ns at tt against 55,100 at the 20 ps limit, so only a shorter run or
  a longer step saves time. A 3.0625 ns toggle interval cut the bench by
  about 40 %, but a code loads up to 3.37 ns after its step when a CLK edge
  is lost (block 3 at tt, 3.12 ns in block 5 at ss), so that load fell after
  the next step, the load check stopped the bench at tt and ss, and one step
  of those blocks no longer moved the phase. A 1 nA current tolerance left
  every count unchanged at tt, ss and ff and saved 4 % at ss, which is
  within the spread of repeated runs on this machine, so it is not set
  (deskew_switching, signoff sim at each corner, schematic).
- No shared characterisation. The lane and model benches characterise the
  same netlists at each corner, and each model fault does it again at every
  corner, 12 characterisations a run. Benches share no results and keep no
  cache, so each of them simulates every deck.

Runs of 0e16bf3, 3dfe3c3 and 68c7c78
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs were made on the trees before the shared search engine, and the
README gave them until this tree.

A whole ``.ci/run`` did not fit two cores (signoff/pending, ci-two-cores and
bench-cpu). The runs below were made from a clean clone with an empty HOME,
after matplotlib and pytest were uninstalled, with NumPy left only in the
machine image's /opt/eda copy. Each ended with exit code 0, 204 unit tests
passed, SIGNOFF PASS for signoff/preamp.toml and SIGNOFF OPEN for
signoff/reef.toml, whose open items are all in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall
     - CPU, user plus system
   * - commit 0e16bf3
     - two (``taskset -c 6,7``)
     - 166.5 min
     - 18,083 s (5.02 h)
   * - commit 3dfe3c3
     - four (``taskset -c 2-5``)
     - 96.3 min
     - 17,571 s (4.88 h)
   * - commit 68c7c78, every row equal to the run of 3dfe3c3
     - six (``taskset -c 2-7``)
     - 70.6 min
     - 14,931 s (4.15 h)

Wall time of each bench in those runs, in minutes. Every bench ran on one
core, so on two cores its CPU time is its wall time, within the spread of this
machine. Each bench's limit is at least twice its wall time on two cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Limit
   * - lane (characterisation, model, transistor deck)
     - 23.7
     - 22.4
     - 27.6
     - 60
   * - model (characterisation, model)
     - 8.7
     - 7.7
     - 7.9
     - 20
   * - deskew_switching
     - 20.6
     - 19.1
     - 29.2
     - 80
   * - deskew
     - 10.5
     - 9.3
     - 8.5
     - 40
   * - clock_path
     - 5.7
     - 5.1
     - 7.3
     - 30
   * - slicer_memory
     - 1.7
     - 1.7
     - 1.8
     - 10
   * - slicer_trim, 20 samples, two cores (0e16bf3)
     - 19.0 in all, 4.2 the slowest sample
     -
     -
     - 10 a sample
   * - slicer_trim, 20 samples, four cores (3dfe3c3)
     - 12.7 in all, 2.4 the slowest sample
     -
     -
     - 10 a sample
   * - preamp_offset, 20 samples and three corners
     - 2.1 in all on two cores, 1.1 on four
     -
     -
     -
   * - every other bench, each corner
     - 0.6 or less
     -
     -
     -

On two cores the unit tests took 5.6 minutes, signoff/preamp.toml about 2,
the rows of signoff/reef.toml 132.6 and its faults stage 27.1, in which the
two faults aimed at model_margin each ran the model bench at the three corners
on one core.

Each cut and what it did to the figures, at the slowest corner (CPU in user
plus system seconds on this machine kind; design notes, Sign-off cost and CI):

.. list-table::
   :header-rows: 1

   * - Bench or step
     - CPU before
     - CPU after
     - Figures against the run before
   * - deskew, ff
     - 1054 s (e60a67a)
     - 767 s
     - range 1178.7 to 1177.9 ps, largest step 10.6 to 10.7 ps, smallest 7.6 ps; within 1 % or 1 ps at tt and ss too
   * - deskew_switching, ff
     - 2310 s (e60a67a)
     - 1594 s (run beside other jobs)
     - every edge and phase-move count unchanged at tt, ss and ff
   * - clock_path, ff
     - 616 s (e60a67a)
     - 504 s
     - unchanged to the printed digit at tt, ss and ff
   * - Characterisation in the lane and model benches and the two model faults, ff
     - 701 s (e60a67a)
     - 510 s (425 s at ss, 458 s at tt)
     - the parameter file at ff is unchanged but for its source line, which now names the extracted preamplifier
   * - model bench, ff
     - 731 s (e60a67a)
     - 540 s
     - margin to four decimals and training time unchanged, and at tt and ss
   * - ``make rtl-test`` in the unit tests
     - 321 s (e60a67a)
     - 73 s
     - every case prints the same lines
   * - slicer_trim, 20 samples at tt
     - 1462 s (0e16bf3)
     - 702 to 712 s
     - four samples train one code step apart, because the bench now follows the logic's search order (below)
   * - preamp_offset, 20 samples at tt
     - 155 s (0e16bf3)
     - 68 to 69 s
     - worst shift 12.5979 uA unchanged, no shift moved by more than 0.0037 uA

The characterisation reaches the same thresholds with one search step fewer
and prints only its results. On the tree of 68c7c78 the lane bench at tt gave
the figures of the run of c42f46d, and the clean-clone runs above gave the figures of that run but for the deskew rows, which moved within
1 % or 1 ps as listed, and slicer_trim. slicer_trim solves with KLU, because
the default solver crawled through every trial of one sample of a second draw
and outran the bench's 10 minutes. That moved the worst residual offset of the
default draw from 8.6 to 7.4 mV and its trim range use from -50 to 68 % to -51
to 71 %. The bench's s_low search then turned out to set each code one step
below the logic's, so it now runs the logic's own order and does not rerun a
trial that repeats an earlier one. Four samples trained one code step apart,
and the worst residual offset and the trim range use of the clean-clone run of
3dfe3c3 are in the datasheet (Results, Blocks). The second draw (``--seed
424242``) gives a worst residual of 8.1 mV and a trim range use of -38 to 65 %
in 662 CPU s, and a worst preamplifier offset shift of 13.3 uA against 20 uA,
every sample inside its limit (``signoff sim signoff/reef.toml slicer_trim
preamp_offset --corner tt --samples 20 --seed 424242``, run bench by bench,
extracted preamplifier).

The cuts tried on the characterisation's threshold and deskew decks and on the
switching bench moved a figure by more than 1 % or 1 ps, or a count, and were
not kept (design notes). Three rows of cost stay above 2.5 CPU hours on this
machine kind with every figure kept: the lane bench (about 74 CPU minutes over
three corners), the switching bench (about 69, with 2 % more time points than
its 20 ps step limit sets) and the two faults aimed at model_margin (about 50,
a characterisation at each corner), 193 CPU minutes before any other bench.

Logic size
----------

- Generic nearest-code scan. The first shared-table version kept in each lane
  the distance of the best code so far (12 bits), its absolute value and a
  comparator with a tie rule on the code, which cost ``reef_trim`` 1306
  cells. Counting the table middles below the edge sum gives the same code
  for a rising table and took it to 1243 cells, so the count is kept.
- One adder for the whole search. With the adder's sum tied to zero, Yosys
  drops 430 cells from ``reef_trim``, most of them the adder's operand
  multiplexers and the writes of its result into ten registers. That is why
  the cut stops near 1264 cells (62 % of 2038) and not below half. Equivalent
  rewrites of the same multiplexers move the count by 20 to 60 cells after
  ``abc``, so counts closer than that do not rank two versions.
- Training time. The density search now measures back to back, 12 cycles
  sooner, but the odd slicer's two turns of the table (up to 64 cycles) follow
  its last measurement where the walk took about 15, and the odd slicer's
  bounds take six adder cycles instead of one. The nominal training on the
  model ends at 18.80 us against 18.68 us (logic bench,
  ``build/model/reef_model bench model/params/tt.txt`` on e819a12).
- Figures that moved with timing. After the change several band edges on the
  model moved by one code, and with them the offset miss (6.76 to 9.14 mV)
  and the drift margin (0.1691 to 0.1179 UI). The nearest codes agree with
  the walk on the same edges in all 64 thresholds of cases ``offsets`` and
  ``clock_error_trim``. The old logic with 8 to 60 idle cycles added before
  the end of the trim step moves the same figures as far (``logic.rst``).
- Register copies. The register block kept a copy of every lane result
  (five 32-bit words a lane, 2560 flops), loaded at the end of each step. The
  lanes hold those results once training has ended, so the register block now
  reads them straight from the lanes, valid while STATUS.busy is 0. With one
  8-bit error count a slicer (the lane's second pair of 16-bit counts is gone),
  the ones counts kept in their accumulators, the settle count read from the
  register block instead of a copy in each lane, and a four-word elastic
  buffer, ``reef_regs`` went from 8687 to 3547 cells and ``reef_lane`` from
  4727 to 4251 (Yosys, tt Liberty).
- Elastic buffer depth. The four-word buffer reads each word one period clear
  of its write and of its overwrite, where the eight-word one read it four to
  five words behind. The logic bench's figures moved with the shorter
  pipeline alone: offset miss 6.76 to 8.57 mV, clock-error miss 8.46 to
  9.07 mV, drift margin 0.1691 to 0.4088 UI (logic bench on two intermediate
  trees of that cut, with the old buffer and with the new one and the rest
  of the cut in both, whose commits were not recorded).
- Whole cut. With the trim search on one adder as well, ``reef_top`` maps to
  59,642 cells, 0.567 mm2 and 10,170 flops against 82,415 cells, 0.810 mm2
  and 14,648 flops before (Yosys ``synth -flatten``, ``abc`` with the tt
  Liberty). The budget of 25,000 cells and 0.25 mm2 is not met
  (signoff/pending, logic-size). The logic bench on the model gives 0
  failures, 16 lanes trained, 3 unreachable lanes flagged, 18.80 us of
  nominal training, offset miss 7.03 mV, clock-error miss 11.53 mV and drift
  margin 0.4088 UI (``build/model/reef_model bench model/params/tt.txt`` on
  e819a12, run again for the notes on the shared engine).
- Timing at 250 MHz. A flow of two lanes on the logic before the cut
  (``flow/run.sh`` with LANES = 2 on the logic of e819a12, 12,692 cells) routed with no DRC violation and hold met, but
  setup missed by 12.67 ns at the slow corner and 1.30 ns at the fast one.
  The worst paths after clock tree synthesis run through the trim search's
  walk and table (-11.3 ns), the checker's error counts (-6.5 ns, a 16-bit
  ripple of half adders) and the deskew search's bounds (-5.9 ns). A repair
  of single blocks with ideal wires (OpenROAD ``repair_timing`` on a Yosys
  netlist) still left -2.5 ns in ``reef_deskew``, -2.0 ns in ``reef_prbs7``
  and -1.5 ns in ``reef_gearbox`` at 4 ns on ss 1.60 V 100 C with a 5 %
  derate, so each needs a pipeline stage or a narrower step a cycle, and each
  stage added to a measurement costs about 0.5 us of training.
- Flow run time. That two-lane flow took 99 minutes of wall time and
  10,188 CPU s on two cores, 59 minutes of it in detailed routing, so the
  flow of 16 lanes does not fit CI's 120 minutes yet and is not a bench in
  ``signoff/reef.toml`` (signoff/pending, flow rows).
- Icarus. An enum assigned from a conditional expression needs an explicit
  cast, so those writes are if and else. Bit selects of vectors inside
  ``always_comb`` gave about 1200 warnings in ``make rtl-test``, so the
  adder's controls read named one-bit nets.

Shared search engine
--------------------

Sizes below come from ``make logic-size`` (Yosys ``read_slang
--keep-hierarchy``, ``synth``, ``dfflibmap`` and ``abc`` on the tt Liberty,
counted after flattening the mapped netlist), at LANES = 16.

========================================  ===========  ======  ===========
Tree                                      Cells        Flops   Area mm2
========================================  ===========  ======  ===========
e819a12, a search in every lane           61,039       10,186  0.583
shared engine, this tree                  36,500       7,479   0.399
========================================  ===========  ======  ===========

- Where the cells are. The engine is 9,940 cells, of which about 2,500 are
  the lanes' stored state (enable flops for the scratch and results, reset
  flops for the mode and codes), about 1,500 the read of the visited lane,
  and the rest the next-state logic and the 31 table comparators. The
  register block is 3,167 cells and the sequencer 977. Each lane keeps 1,369
  to 1,389 cells: gearbox 517 to 535, checker 497 to 501, elastic buffer 164
  and its step control 187. The 16 lanes alone are therefore about 22,000
  cells, over the whole budget, and the budget needs a smaller gearbox
  (its 48-bit frame delay and the eight slip comparators) and checker
  (four 8-bit ones and error counts a word) as well. It stays in
  signoff/pending (logic-size).
- First cut of the engine. With every result and the scratch in reset
  flops, the engine took 15,707 cells and the whole 48,517. Moving the
  scratch and the results to enable flops without a reset, and clearing the
  results in a lane's first visit of each training instead, took the engine
  to about 10,000. The register block gates the result words with a valid
  bit, so the reset test still reads no unknown bit.
- A checker on 16-bit words. The first version counted a word's bits with a
  loop of one-bit additions, 633 cells a lane. Splitting the word into its
  even and odd bits and counting each with an adder tree took it to 499.
- Visits and training time. In the first version each edge end, target
  change and band start took a visit of its own, and the nearest code a
  five-step binary search over the table after the last measurement. The
  behavioural bench's case ``fast`` then took 20.18 us against 18.91 us
  before. Picking a lane at the edge where its result is latched, letting a
  lane whose next step needs no measurement be visited again at once, ending
  targets and edges in the visit of their last measurement and finding the
  nearest code from 31 comparators in three visits took it to 18.38 us.
- Band probes. With two windows a probe, the logic bench's clock_error_trim
  case put the odd threshold of lane 5 12.28 mV from the eye centre, against
  12 mV. Both of its band edges (-18 and +12) lie on the trim DAC's 11 to
  12.5 mV steps, and the middle in mV (-34.5 mV) falls half a millivolt from
  the rounding point between codes -4 and -5. Three windows for every probe
  gave 8.46 and 8.51 mV in the two threshold cases but 20.45 us of training
  at tt and 20.2 us at ss on the model, over the 20 us stretch row. Three
  windows only for probes within three codes of the edge, where a code passes
  or fails by a margin that noise can cross, gave 6.98 and 6.61 mV and
  18.65 us of nominal training on the logic bench, which is kept. With six
  other noise seeds of the model (an edited copy of the bench, not kept), the
  kept design gave at worst 9.30 mV in five and 12.28 mV in one, the same
  configuration of edges, so the check stays near its limit until the trim
  DAC is linear (signoff/pending, logic-params-fresh).
- Model rows. The model bench on commit 5f7ed28 (``signoff sim
  signoff/reef.toml model --corner tt``, and ss and ff, extracted
  preamplifier) gives model_margin 0.6081, 0.5575 and 0.6335 UI and a
  training time of 19.44 us at tt, ss and ff, against 0.628, 0.545 and
  0.634 UI and 19.56, 19.30 and 19.44 us in the clean-clone run of e819a12
  (0.6282, 0.5447 and 0.6335 UI in its run on this machine, below).
  The shared engine costs no training time. With two windows a band probe
  it gave 19.05, 18.8 and 18.92 us, so the third window near an edge costs
  0.4 to 0.6 us.
- Sign-off cost. A clean-clone ``.ci/run`` of 999ca7e on this 8-core machine
  (empty HOME, shared/ beside the clone) exited 0 in 23.3 minutes with
  6,679 CPU s (user plus system), 222 unit tests passed, SIGNOFF PASS for
  ``signoff/preamp.toml`` and SIGNOFF OPEN for ``signoff/reef.toml`` with
  every failure in signoff/pending. pytest and matplotlib were left from the
  run before it, which had been made with both uninstalled first and
  installed them itself (b1f1fcd, 23.2 minutes, 6,486 CPU s, the same rows).
  The tree of e819a12, run the same way on the same machine, took 25.6
  minutes and 7,206 CPU s, so the change costs 7 % less CPU. The model rows
  of the run of 999ca7e are those of the model bench above (0.6081, 0.5575
  and 0.6335 UI, 19.44 us), and the lane rows are unchanged from e819a12: 0
  errors in 280 bits at each corner, eye 0.789 UI at ss, agreement 3.6, 0.3
  and 0.6 %, 13.73 pJ/bit at tt. Wall time of each bench in that run, in
  minutes, from its command file to the last file of its run folder: lane
  10.2, 9.4 and 12.0 at tt, ss and ff (limit 60), deskew_switching 5.9, 5.7
  and 8.4 (limit 80), deskew 3.8, 3.5 and 4.0 (limit 40), model 3.2, 3.3 and
  3.8 (limit 20), clock_path 3.1, 3.0 and 3.4 (limit 30), slicer_trim at
  most 1.1 a sample (limit 10), slicer_memory 0.6 (limit 10), logic 0.2
  (limit 10) and every other bench 0.2 or less. Each is at most a fifth of
  its limit. The rows stage took 929 s and the faults stage 358 s.
- Hazard cases on scratch copies. With the elastic buffer cut to two entries
  (``tests/cases/hazards/two_entries.patch``) every lane of every logic-bench
  case but clock_absent failed to train. With the lanes served in fixed
  two-cycle turns (``tests/cases/hazards/fixed_turns.patch``) the nominal
  training took 31.21 us against 18.65 us, and case ``retry`` failed: its
  five lanes that need a second sweep were flagged by the deskew time-out in
  the middle of that sweep (logic bench on scratch copies of the tree of
  this note, patch applied with ``patch -p1``).
- Word-clock slips. One lost ``word_clk`` cycle leaves each reader on its
  own lap in the model, because during training each writer leads its
  reader by 1.5 to 2.7 ``logic_clk`` periods (read from the Verilated
  buffer pointers in a scratch program, 81 slip times over step 4, every
  lane). Two lost cycles put some readers one lap behind, where the model
  reads a steady stream four words late and never a torn word, since a
  cycle-based model has no read that meets a write. So case
  ``word_clk_slip`` (one loss on three lanes) and case ``word_clk_slips``
  (a loss at the code changes across coarse boundaries 16 and 32 on every
  lane, at every word-clock phase) pass on the logic of e819a12 as well as
  on this one, and no case of the model fails before the lap check. The lap
  check stands for the torn reads that the hardware can make. A case with
  one loss inside a band probe, where the code does not move, was built and
  run on scratch copies: it failed on 6 lanes with the old logic and on 2
  with this one (lane 14 failed refine, lane 13 ended 14.6 mV from the eye
  centre), because a word lost inside a window corrupts that window whatever
  the buffer does. The deskew line loses an edge only when its code moves,
  which in training happens inside a measurement's settling, so that case
  tests no event of the lane and is not kept.
- Case ``retry``. Offsets of +190 mV and -280 mV on one or both slicers of
  five lanes, near the middle of the span in which the first sweep at trim 0
  finds no code for that slicer and the sweep at +-16 trains it (+126 to
  +143 mV up to about +250 mV, and -211 to -223 mV down to about -335 mV on
  this draw). The case counts two sweeps on each of those lanes and checks
  their thresholds: worst miss 8.46 mV, training 27.88 us. Offsets next to
  these missed 12 mV by up to 1.7 mV in the runs that chose them, and a lane
  just short of the retry missed by 43 mV, so the retry lanes' thresholds
  share the limit of the others until the trim DAC is linear. No offset gave
  a lane that trains on its third sweep, so none is in the case.
  A marker comparator shared by the engine and a shared settle timer were
  not built, so no scratch copy of either was run.
- Timing. No flow has run on the engine. A static timing run of OpenSTA on a
  Yosys netlist with no buffering or placement found 3,602 registers in the
  enable domain by their net names, so the SDC's multicycle exception takes
  hold, but its slacks (up to -221 ns on unbuffered high-fanout nets) say
  nothing about the routed logic (signoff/pending, logic-timing).
- Counts closer than about 60 cells do not rank two versions. Removing a
  dead term from the engine's step condition moved the total from 36,449 to
  36,500 cells and the area from 0.401 to 0.399 mm2, as ``abc`` maps the
  same logic differently (the logic bench's output was the same to the
  printed digit).
- Tools. ``checker`` is a SystemVerilog keyword and cannot name an instance.
  Icarus does not take ``automatic`` declarations inside blocks, assignment
  patterns with ``default``, or member selects of an unpacked array of
  structs, so the engine declares its temporaries at module level and keeps
  each lane's state in a packed array. Verilator reported a table index
  assigned and read in one ``always_comb`` as circular, so the entries a
  visit reads are chosen in a block of their own.

Results of older trees
----------------------

The datasheet gave these figures until the shared search engine. They come
from runs of older trees and are kept for comparison.

Every figure names its run and its source:

- extracted layout: the drawn preamplifier's extraction in the data lane and in
  the clock slice alike, every other block schematic;
- schematic: every block schematic, before the layout was drawn;
- model: the C++ link model on block parameters that the same bench
  characterised at that corner from the netlists of the same run.

Runs named below:

- c42f46d: ``signoff run signoff/reef.toml`` inside a clean-clone ``.ci/run``
  of commit c42f46d on an 8-core machine. It ended SIGNOFF FAIL only because
  the fault preamp_level_shift_bypass was not caught (see Faults). The fault
  was then listed as a miss in ``signoff/pending``, and a second clean-clone
  ``.ci/run``, of commit 07c85d2, gave the same rows and ended SIGNOFF PASS
  for ``signoff/preamp.toml`` and SIGNOFF OPEN for ``signoff/reef.toml``, with
  exit code 0. A third clean-clone run, of commit a46e4cd, whose extraction
  equals that of 07c85d2 line for line, ended the same way.
- 0e16bf3 and 3dfe3c3: clean-clone runs on two and four cores. They gave the
  rows of c42f46d but for the deskew rows, which moved within 1 % or 1 ps,
  and slicer_trim (README, Sign-off cost).
- 68c7c78: clean-clone run on six cores, every row equal to the run of
  3dfe3c3.
- 1b70a75: clean-clone ``.ci/run`` of commit 1b70a75, on the schematic before
  the layout.

Lane and model
~~~~~~~~~~~~~~

Bench ``lane`` runs the characterisation, lets the logic train on the model,
then runs the transistor lane on the codes it found. Bench ``model`` trains all
16 lanes on the model. 368 bits are simulated in the transistor lane, and a
short run proves no low error rate. The error count from the model is an
estimate with 4 ps rms random jitter on data and clock.

.. list-table::
   :header-rows: 1
   :widths: 28 12 18 9 9 9 15

   * - Row
     - Limit
     - Source
     - tt
     - ss
     - ff
     - Run
   * - PRBS7 bit errors
     - 0
     - extracted layout
     - 0
     - 0
     - 0
     - c42f46d
   * - PRBS7 bit errors
     - 0
     - schematic
     - 0
     - 0
     - 0
     - 1b70a75
   * - PRBS7 bits compared after lock
     - >= 254
     - extracted layout
     - 280
     - 280
     - 280
     - c42f46d
   * - Eye width at the slicer input, trimmed thresholds
     - >= 0.6 UI at ss
     - extracted layout
     - 0.826 UI
     - 0.769 UI
     - 0.868 UI
     - c42f46d
   * - Eye width at the slicer input, trimmed thresholds
     -
     - schematic
     - 0.876 UI
     - 0.825 UI
     - 0.901 UI
     - 1b70a75
   * - Eye width, same lane, pattern and codes
     -
     - model (extracted layout)
     - 0.836 UI
     - 0.801 UI
     - 0.863 UI
     - c42f46d
   * - Model against transistors, eye width
     - <= 20 %
     - model and extracted layout
     - 1.24 %
     - 4.13 %
     - 0.65 %
     - c42f46d
   * - Model against transistors, eye width
     - <= 20 %
     - model and schematic
     - 0.28 %
     - 4.65 %
     - 1.13 %
     - 1b70a75
   * - Energy, one lane and the whole clock slice
     - <= 25 pJ/bit at tt
     - extracted layout
     - 13.68 pJ/bit
     - 12.19 pJ/bit
     - 15.75 pJ/bit
     - c42f46d
   * - Energy, one lane and the whole clock slice
     - <= 25 pJ/bit at tt
     - schematic
     - 13.69 pJ/bit
     - 12.22 pJ/bit
     - 15.73 pJ/bit
     - 1b70a75
   * - Even and odd clock edges against the eye centre
     - <= 20 ps
     - extracted layout
     - 12.6 ps
     - 6.1 ps
     - 12.7 ps
     - c42f46d
   * - Front end settled against its stand-alone operating point
     - <= 100 % of tolerance
     - extracted layout
     - 34.4 %
     - 35.7 %
     - 30.8 %
     - c42f46d
   * - Codes the logic found (deskew, trim even, trim odd)
     -
     - model (extracted layout)
     - 32, 34, 33
     - 29, 4, 3
     - 74, 0, 0
     - c42f46d
   * - Horizontal margin at an estimated 1e-12, 4 ps rms jitter on data and
       clock
     - >= 0.3 UI
     - model (extracted layout)
     - 0.609 UI
     - 0.575 UI
     - 0.654 UI
     - c42f46d
   * - The same margin on schematic parameters
     - >= 0.3 UI
     - model (schematic)
     - ``doc/model.rst``, Results
     -
     -
     - 0f883a0, equal in 1b70a75
   * - Lanes trained of 16
     -
     - model (extracted layout)
     - 16
     - 16
     - 16
     - c42f46d
   * - Training time (stretch)
     - <= 20 us
     - model (extracted layout)
     - 19.44 us
     - 19.32 us
     - 18.68 us
     - c42f46d
   * - Bit errors in 10^6 bits a lane after training (estimate)
     -
     - model (extracted layout)
     - 0
     - 0
     - 0
     - c42f46d

The energy row is the whole clock slice charged to one lane, so a lane of a
16-lane slice, which shares the clock slice, spends less. The preamplifier
alone is over its power budget (``signoff/pending``, preamp-power). What the
wiring capacitance of the drawn preamplifier costs in eye and margin is
discussed in ``doc/layout.rst`` (Results).

Logic
~~~~~

No corner bears on these. The logic bench runs on ``model/params/tt.txt``,
written from an earlier characterisation of the schematic, and the file is
not renewed yet (``signoff/pending``, logic-params-fresh).

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Row
     - Limit
     - Figure
     - Run
   * - Logic bench failures
     - 0
     - 0 (model)
     - c42f46d
   * - Lanes trained, nominal case
     - 16
     - 16 (model)
     - c42f46d
   * - Unreachable lanes flagged
     - >= 1
     - 3 (model)
     - c42f46d
   * - Unknown output bits after reset, Icarus (RTL)
     - 0
     - 0
     - c42f46d
   * - Worst setup slack after routing, slow and fast corners, 5 % derate
     - >= 0 ns
     - not yet run, signoff/pending: flow
     -
   * - Worst hold slack after routing, slow and fast corners, 5 % derate
     - >= 0 ns
     - not yet run, signoff/pending: flow
     -
   * - Detailed-route DRC violations of the routed logic
     - 0
     - not yet run, signoff/pending: flow
     -

Area
~~~~

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Block
     - Area
     - Source
   * - Drawn data preamplifier
     - 210 by 239 um (50213 um2), 2963 fF of wiring capacitance
     - ``build/layout/preamp.gds`` and its extraction, run c42f46d
   * - Routed logic (``reef_top``, 16 lanes)
     - not yet run, signoff/pending: flow
     -

Only the preamplifier is drawn. The area of the other blocks and of the whole
slice is not known yet.

Blocks
~~~~~~

The slicer and deskew benches hold no preamplifier, so their figures are
schematic in every run. The other benches simulate the extracted
preamplifier, every other block schematic.

.. list-table::
   :header-rows: 1
   :widths: 27 12 15 10 10 10 16

   * - Row
     - Limit
     - Source
     - tt
     - ss
     - ff
     - Run
   * - Preamplifier input impedance, DC to 1 GHz, with pad
     - <= 80 ohm
     - extracted layout
     - 46.1 ohm
     - 59.2 ohm
     - 35.5 ohm
     - c42f46d, preamp_zin in both configurations
   * - Preamplifier input impedance, DC to 1 GHz, with pad
     - <= 80 ohm
     - schematic
     - 40.7 ohm
     - 51.4 ohm
     - 32.4 ohm
     - 1b70a75, preamp_zin
   * - Preamplifier offset shift over bias +-20 %
     - <= 20 uA
     - extracted layout
     - 3.0 uA
     - 1.1 uA
     - 3.9 uA
     - c42f46d, preamp_offset
   * - Preamplifier offset shift over bias +-20 %
     - <= 20 uA
     - schematic
     - 5.7 uA
     - 3.5 uA
     - 6.9 uA
     - 1b70a75, preamp_offset
   * - The same, 20 mismatch samples at tt, worst
     - <= 20 uA
     - extracted layout
     - 12.6 uA
     -
     -
     - c42f46d, preamp_offset
   * - Slicer residual offset after the logic's trim search, 20 samples at
       tt, worst
     - <= 12 mV
     - extracted layout
     - 6.8 mV
     -
     -
     - 3dfe3c3, slicer_trim
   * - Untrimmed offset of front end and slicer against the trim range, 20
       samples, mean +-3 sigma
     - within +-80 %
     - extracted layout (tt), schematic (ff)
     - -49 to 68 %
     -
     - **87 %, open**
     - tt: 3dfe3c3, slicer_trim. The row draws its samples at tt only, and
       ff comes from ``signoff sim --corner ff --samples 20``
       (``signoff/pending``, slicer-trim-range-ff)
   * - CLK high time at the slicers, clock level +-10 mV
     - 480 to 520 ps
     - extracted layout
     - 501.2 to 502.4 ps
     - 498.6 to 501.3 ps
     - 498.6 to 500.3 ps
     - c42f46d, clock_path
   * - CLK settling from a DC start with the clock absent
     - <= 30 ns
     - extracted layout
     - 19.1 ns
     - 26.1 ns
     - 25.4 ns
     - c42f46d, clock_path
   * - CLK settling from a DC start with the clock absent
     - <= 30 ns
     - schematic
     - 18.1 ns
     - 27.7 ns
     - 14.4 ns
     - 1b70a75, clock_path
   * - CLK/CLKB skew
     - <= 10 ps
     - extracted layout
     - 1.7 ps
     - 8.3 ps
     - 6.5 ps
     - c42f46d, clock_path
   * - Clock slice supply with the clock absent, outputs parked
     - <= 8.5 mA
     - extracted layout
     - 5.74 mA
     - 5.27 mA
     - 6.53 mA
     - c42f46d, clock_absent
   * - Deskew range over 128 codes
     - >= 500 ps
     - schematic
     - 1466 ps
     - 2003 ps
     - 1179 ps
     - c42f46d, deskew
   * - Deskew largest step
     - <= 31 ps
     - schematic
     - 12.9 ps
     - 23.9 ps
     - 10.6 ps
     - c42f46d, deskew
   * - Deskew smallest signed step (stretch)
     - >= 0 ps
     - schematic
     - 9.2 ps
     - 12.3 ps
     - 7.6 ps
     - c42f46d, deskew
   * - Preamplifier settling after a 1 us supply ramp
     - <= 5 mV
     - extracted layout
     - 0.28 mV
     - 0.76 mV
     - 0.29 mV
     - c42f46d, preamp_powerup
   * - Preamplifier settling after a 1 us supply ramp
     - <= 5 mV
     - schematic
     - 0.35 mV
     - 0.50 mV
     - 0.21 mV
     - 1b70a75, preamp_powerup
   * - Slicer static input decided right after an opposite decision
     - <= 2 mV
     - schematic
     - 0.31 mV
     - 1.88 mV
     - 0.16 mV
     - c42f46d, slicer_memory
   * - Slicer q level, worse side, as a share of the rails
     - >= 90 %
     - schematic
     - 93.9 %
     - 96.2 %
     - 95.7 %
     - c42f46d, slicer_memory
   * - Slicer decision time for 5 mV after an opposite decision
     - budget 250 ps
     - schematic
     - 241 ps
     - **351 ps, open**
     - 172 ps
     - c42f46d, slicer_memory (``signoff/pending``, slicer-decision-time)
   * - Coarse steps that lose a CLK edge, worst boundary
     - 0
     - schematic
     - **1, open**
     - **1, open**
     - 0
     - c42f46d, deskew_switching (``signoff/pending``,
       deskew_switching_clk_edges)
   * - The same for word_clk
     - 0
     - schematic
     - **1, open**
     - **1, open**
     - 0
     - c42f46d, deskew_switching (``signoff/pending``,
       deskew_switching_word_clk_edges)
   * - Code steps that move the deskew output phase, fewest at any boundary
     - >= 16
     - schematic
     - 16
     - 16
     - 16
     - c42f46d, deskew_switching

The deskew rows moved within 1 % or 1 ps in the later runs (README, Sign-off
cost). The switching bench loses one CLK edge at some of the 15 coarse
boundaries at tt and ss, and one word_clk edge, because the tap select changes
after both taps have stopped being low (design review R5, design notes).

The benches preamp_ac, slicer and demux have no row of their own. Their
figures at the locked corners are not recorded here yet, but for the
preamplifier power in ``signoff/pending`` (preamp-power), and their figures
at the crossed corners are in ``doc/crossed_corners.rst``.

Routed logic
------------

The flow bench runs the logic through the kit's stock OpenROAD flow and then
at gate level (``doc/logic.rst``, Routed logic). These notes give what the
runs showed and why the settings are as they are.

- Unknown bits at gate level. The first gate-level reset test, on the
  synthesised netlist of the tree before this change (``1_2_yosys.v`` of a
  hierarchical run, Icarus with the kit's cell models), found 17 unknown
  output bits in case ``running``: bit 5 of every lane's ``trim_odd`` and
  bit 21 of LANE_TRIM on ``reg_read_data``. They turn X at the first retry,
  about 10 us into the training, where the engine takes the odd slicer's
  retry direction from scratch word 4. DESKEW_INIT had written the word with
  zero, yet the cell models left its top bit X, because the next-state logic
  mixes it with scratch fields that no search had set yet. The RTL hides
  this, since an ``if`` on X takes its else branch. A flat Yosys synthesis of
  the same RTL gave 0 unknown bits, so the result depends on the mapping.
  The scratch now takes a reset. That adds 2,633 cells to the engine in the
  flow's synthesis (11,971 to 14,604) and 6,984 um2 of cell area (461,614 to
  468,598 um2, 1.5 %), and ``make logic-size`` now gives 38,986 cells, 7,479
  flops and 0.405 mm2 against 36,500, 7,479 and 0.399 mm2. After it both
  netlists give 0 unknown bits in all three cases.
- Repair at the floorplan. Before placement no net is buffered, and the reset
  nets' thousands of loads put their recovery checks 68 ns short. The stock
  floorplan's setup repair iterated there for over ten minutes with the worst
  slack unchanged, so the floorplan now only removes synthesis's buffers
  (REMOVE_ABC_BUFFERS).
- Setup far from met. After the clock tree the worst setup slack at the slow
  corner is -39.4 ns, with 6,753 endpoints failing, nearly all in the search
  engine. Its worst path runs from the visited-lane register through the
  16-way multiplexer of the lanes' scratch and about 40 levels of next-state
  logic, about 15 of them half adders in series, into the scratch again:
  about 35 ns at ss, 1.60 V, 100 C and about 12 ns at the fast corner against
  8 ns (two periods). Repairing every violating endpoint ran 25 minutes on 8
  cores and moved the worst slack only from -39.4 to -37.6 ns before it was
  stopped, so the repair is now bounded by counts and takes the worst
  endpoint only (``flow/post_cts.tcl``). The router's own repair is skipped
  for the same reason.
- Other paths that miss at the slow corner after the tree: an elastic
  buffer's entry to its reader, 2.7 to 2.9 ns against the 2.0 ns data-path
  bound (one mux4 alone takes 1.47 ns there); the register read from
  ``reg_address`` to ``reg_read_data``, about 8.4 ns against 6 ns; and the
  step sequencer on ``host_clk``, whose shortest period is about 12.3 ns
  against 10 ns. After the flow's repair the sequencer's register paths met
  by 0.03 ns, while the register read still missed by 2.43 ns and the buffer
  read by 1.05 ns (OpenSTA on that run's routed netlist with its SPEF, ss).
- What closing would take, as seen after that run. The engine's visit must
  be pipelined, so that it still starts one visit an enable cycle but
  spreads its arithmetic over three or more, with the lane not picked again
  until its write-back. The buffer read needs a one-hot AND-OR select, the
  register read a registered output (one ``host_clk`` of read latency), and
  the sequencer's step logic a shorter path (which the routed netlist
  showed it did not need).
- Second attempt: adders through abc. The path above runs through about 30
  of the kit's half-adder cells, which the stock flow maps before abc
  (ADDER_MAP_FILE) so that abc cannot restructure them; 15 of them come from
  the count of table steps, written as 31 increments one after another. The
  engine alone, synthesised with the flow's abc script at ss and timed
  without wires (a scratch script, not kept, on the RTL of 85440e5), gave a
  worst slack of
  -38.8 ns with the adder cells and -14.9 ns without them. The flow now
  leaves ADDER_MAP_FILE empty, and the count is a tree of adders five
  levels deep.
- Third attempt: a visit in two stages. The read of the visited lane (a
  16-way choice of about 170 bits, whose select drives about 2,700 inputs)
  now has a stage of its own, and the next state is made from the copy in
  the second. To keep the time from a result to the next measurement, the
  checker says that its result is due two enable edges early
  (``result_soon``, without the new start that only the visit gives, so no
  path runs from a visit to the next pick), and it registers six density
  flags with its counts, so that the engine reads flags rather than 14
  count bits and compares nothing after the choice. Both stages choose
  their lane one-hot through AND-OR trees, and the rotation takes the lowest
  candidate above the last pick by a mask rather than 16 sums. The engine
  alone, placed by OpenROAD without timing repair (scratch script, RTL of
  540428a), then
  meets its read stage and misses by 14.5 ns in the second: the next-state
  logic is about 22 ns deep at ss. The trim codes, the mode and the
  measurement request are its worst ends, then the scratch words, then the
  results. The lane is picked again only at the edge after its write, so a
  visit that needs no measurement costs one more enable period than before:
  nominal training on the logic bench took 18.80 us against 18.65 us
  (``build/model/reef_model bench model/params/tt.txt`` on 85440e5 and on
  0012077, model on schematic parameters), and the model bench at tt
  19.69 us against 19.44 us (``signoff sim signoff/reef.toml model --corner
  tt`` on 0012077, against the clean-clone run of 999ca7e; model on
  parameters characterised with the extracted preamplifier). The times of the
  measurements moved and with them the model's noise, and the logic bench's
  retry case now fails at its seed (signoff/pending, logic_failures); the
  engine of 85440e5 failed it or clock_error_trim at five of six other noise
  seeds. With the same times, the one-hot selects, the flags and the tree
  left the logic bench's output the same to the digit. ``make logic-size``:
  39,324 cells, 7,735 flops, 0.410 mm2.
- Repair after the tree stopped the flow. On the two-stage engine OpenROAD's
  bounded setup repair ended its 50 iterations with the worst slack moved
  from -19.29 to -19.16 ns and then stopped on an assertion in its journal
  (``dbDatabase::commitEco`` from ``Resizer::journalEnd``, signal 6). Setup
  repair after the tree is left out: it moved the worst slack by tenths of
  a ns at paths that miss by tens. Hold repair stays.
- Router violations at the die edge. The first complete run on the two-stage
  engine (the flow of this tree with a 1 um core margin) was stopped in
  detailed routing after 28 iterations with 44 to 80 violations left, all
  met3 spacing between IO pins on the right edge (``lane_word``,
  ``rx_word``) and VDD: the die had come out 1088.6 um wide, which put a
  met4 strap at the core's right edge, and its via pads on every met1 rail
  lay 0.3 um inside the pins (core edge at 1087.44 um, pins from
  1087.78 um). The core margin is now 4 um (CORE_MARGIN). Its figures
  after the tree: worst setup slack -20.66 ns (against -39.4 ns for the
  tree of a2e1796), where the engine alone had given -14.5 ns without
  wires, derate or the checkers behind the measurement request.
- The run of this tree. The flow bench inside the clean-clone ``.ci/run`` of
  81bb329 (8 cores) gave setup -19.80 ns at ss, -3.44 ns at ff and
  -3.30 ns at ff 100 C, against -38.62, -7.06 and -6.96 ns for a2e1796;
  hold 0.351, 0.149 and 0.171 ns; 0 route violations; 58,642 logic cells
  and 7,842 flops in 0.595 mm2 of cells and a 1.181 mm2 core (47,083 cells
  after synthesis, 15,127 of them the engine); 0 unknown output bits at gate
  level and the proof of equivalence. At ss the worst groups are logic_clk
  (-19.80 ns), the register read on host_clk (-2.40 ns) and the buffer
  read (-0.32 ns); at ff only logic_clk misses. The flow took 57.3 minutes
  and 15,660 CPU s inside the run, against 68.2 minutes and 21,387 CPU s
  alone for a2e1796, most of the difference in detailed routing (three
  rounds of antenna repair against five), and the gate-level checks 2.7
  minutes and 188 CPU s. The whole run took 72.7 minutes and 22,936 CPU s
  (README, Sign-off cost).
- Package order in the model build. The model's Verilator build listed
  ``rtl/*.sv`` in the shell's order, which puts ``reef_pkg.sv`` after the
  modules, and the first RTL that used a type of the package in a port
  (``density_t``) failed to build there while the lint, which lists the
  package first, passed; a model bench then ran the binary of the previous
  build. The model build now takes the Makefile's RTL list, package first.
- Assignment patterns in Icarus. Icarus 13 reads no named assignment pattern
  (``'{name: value}``), which the reset and unit benches would meet, so the
  density flags are built positionally in ``density_of`` and the bench sets
  its expected flags one field at a time.
- The elastic buffer's read. An AND-OR over the four entries decoded from
  the pointer was mapped back to the four-way multiplexer and the hold
  multiplexer (-0.69 ns at ss on the buffer alone, without wires). With a
  one-hot copy of the pointer in four flops of its own it maps to an AND-OR
  and the hold multiplexer, -0.09 ns. The hold was kept then, because the
  gearbox took the buffer's word at every cycle and a word of zeros would
  have reached rx_word during a restart. It has since moved into the
  gearbox (below).
- What closing needs now. Cutting the 22 ns of next-state logic threefold
  without adding to the time from a result to the next measurement, which
  training cannot afford (each enable period more on each measurement adds
  about 1.1 us), means making the next state for both outcomes of the mode's
  decision ahead of the result, over stages of their own that start when the
  lane is picked several edges before its result, and choosing between them
  once the result is in. A first version of this is kept on the branch
  ``wip/speculative-engine``, not in this tree: the next-state block split
  into three stages (the mode's step; a new target and its probe; the band
  edges and the nearest code), made twice, with the lane picked five enable
  edges before its result, the table count spread over two stages and the
  band bounds made a stage early. On fd34b6b the logic bench's
  16 cases passed at tt (nominal training 18.92 us) and the model bench at
  tt gave 19.69 us and 0.5796 UI. Yosys's SAT solver proved the split block
  equal, three enable periods later, to the one-stage block of this tree
  (``sat -seq 4 -prove-skip 3``), and the choice between the two outcomes
  equal to the one-stage block with the result; a changed line in either
  gave a counterexample. The engine alone, placed without timing repair,
  still missed by 5.9 ns at ss, in the first and third stages and by 2.6 ns
  in the write stage, against 14.5 ns for this tree's engine, and the flow
  of this tree lands about 6 ns below that probe (below). A second commit
  on the branch writes the results and the scratch an edge after the codes
  and the mode, with the lane out of the rotation until then, and registers
  the measurement request in the lane with its settling two cycles shorter,
  so that the seed word comes at the same edge: the logic bench's cases
  still passed (nominal training 19.05 us, b206bd6), and the engine alone missed by
  6.3 ns in its first stage and by 2.7 to 3.0 ns in the writes. Closing at
  ss needs about twice as many stages again, and each stage more costs a
  visit without a measurement one enable period. The register read and the
  buffer read are still open.
- Equivalence proof. ABC's ``dprove`` proved the synthesised netlist equal to
  the placed netlist of the first run (buffers, resized cells, tie and tap
  cells) in 6.8 s. Between two different syntheses of the same RTL (flow
  hierarchical and flat Yosys) it reached its conflict limits undecided
  after 11 minutes, so the bench proves only the flow's own steps, which
  keep the registers. Property-directed reachability is left out because its
  only bound is in seconds. With one NAND gate of the placed netlist turned
  into an AND gate, the proof had no answer after 11 minutes and was
  stopped, so a bench that meets such a netlist fails on its time limit. The
  unit tests use small netlists whose answers are known.
- One thread inside the sign-off. signoff sets OMP_NUM_THREADS to 1 for its
  benches, and nproc honours it, so in the clean-clone run of a2e1796 the
  flow bench ran with NUM_CORES = 1. Its global routing had run 18 minutes,
  against 5.7 minutes on 8 threads in the run alone, when it was stopped,
  because detailed routing (16,202 CPU s in the run alone) would have taken
  hours. flow/run.sh now asks nproc without that variable (36e3af4).
- Flow cost. The first complete run (``flow/run.sh`` on the logic of
  a2e1796, 8 cores, with short jobs beside it) took 68.2 minutes and 21,387 CPU s:
  synthesis 2.1 minutes, placement 12.3 (2,392 CPU s, most of it the
  timing-driven global placement), the clock tree and its repair 3.8,
  global routing 5.7 (1,587 CPU s), detailed routing 39.5 (16,202 CPU s) and
  the final reports 3.3. Detailed routing reached 0 violations in about 15
  minutes, and the rest was the stock flow's antenna repair after routing,
  which went from 71 violations to 0 in five rounds of incremental routing.
  Antenna repair after global routing (MAX_REPAIR_ANTENNAS_ITER_GRT) was not
  tried. The gate-level checks took 2.2 minutes and 155 CPU s more. The run
  gave the figures of the bench at its end: setup -38.62 ns slow and
  -7.06 ns fast, hold 0.402, 0.170 and 0.185 ns at slow, fast and fast hot,
  0 route violations, 55,523 logic cells with 7,479 flops, 0.586 mm2 of cell
  area in a 1.168 mm2 core, 0 unknown output bits and the proof of
  equivalence.

- Pipelined engine (fourth attempt on flow_setup_slack). Each lane holds its
  next codes for both outcomes of its measurement, and a four-stage pipeline
  (read, update, bounds, next codes), one lane an enable period, prepares
  them while the measurement runs (``doc/logic.rst``, Search engine). The
  update stage holds one step of one search, so its logic is a few adders
  deep instead of the whole chain of target, edge and table steps. Before
  placement (``make logic-timing``, the flow's synthesis and OpenSTA without
  wires) logic_clk went from -18.72 to -6.82 ns at ss and from -2.80 to
  +0.05 ns at ff, the host read from -0.89 to +0.42 ns and the buffer read
  from -0.06 to +0.61 ns (91f2e18 with the target added, against 68e3bba).
  The -6.82 ns at ss is the enable flop ``phase`` driving 115 enable pins
  without buffers, which the flow buffers. The worst path from any other flop
  is -5.36 ns, in the update stage, followed by the checker's start from the
  error counts through the engine's choice (-5.32 ns) and the checker's ones
  check (-5.28 ns). The routed figures are in the datasheet (Results).
- Routed pipelined engine. In the clean-clone ``.ci/run`` of 4603431 on 8
  cores the flow bench gave setup -9.29 ns at ss, +0.90 ns at ff and
  +0.93 ns at ff 100 C, hold +0.626, +0.184 and +0.197 ns, 0 route
  violations, 66,691 logic cells with 8,476 flops in 0.665 mm2 of cells and
  a 1.309 mm2 core (53,901 cells after synthesis), 0 unknown output bits at
  gate level and the proof of equivalence. At ss the worst groups are
  logic_clk (-9.29 ns, the engine's update stage), the registered host read
  (-1.53 ns) and the buffer read (-0.05 ns). At ff every group is met. The
  flow took 90.4 minutes and 26,227 CPU s (detailed routing 49.0 minutes and
  20,236 CPU s, antenna repair included), and the gate-level checks 4.0
  minutes and 272 CPU s, against 57.3 minutes and 15,660 CPU s on 81bb329:
  the flow costs more, not a third (signoff/pending, flow-cpu). Closing ss
  needs the update stage split once more and the checker's start and ones
  check shortened, and the host read's multiplexer split ahead of its
  register.
- The whole clean-clone ``.ci/run`` of 4603431 (8 cores, empty HOME, pytest
  and matplotlib uninstalled first) exited 0 after 111.0 minutes and
  36,481 CPU s (user plus system), against 72.7 minutes and 22,936 CPU s
  for 81bb329. It gave SIGNOFF PASS for the preamplifier and SIGNOFF OPEN for
  the slice, with every failure in signoff/pending. Inside it the flow bench
  took about 94 of its 360 minutes and the lane bench 15 to 20 of its 60,
  both past a quarter of their limits beside the longer flow, so their
  limits were raised to 380 and 80 minutes after the run. The model
  bench's training time, a stretch row, was 20.32 us at tt and 20.2 us at
  ss and ff against 20 us (19.44 to 19.69 us on 81bb329), while the logic
  bench's nominal lanes train in 19.56 us: the lanes of the model bench's
  draw end their steps later in the pipeline's passes, which was not
  traced further.
- Training time of the pipelined engine. The first version gave 20.96 us of
  nominal training against 18.80 us (logic bench), and 20.85 us in
  ``top_tb``'s fast case, whose limit is 20 us. Every end of a search cost two
  passes through the pipeline, and when all lanes end a step together the
  pipeline's one pass an enable period is the limit. The edge and density
  searches now end in the pass of their last result, a lane left in a step
  without measurement goes straight back to the read stage, and the even
  slicer's nearest-code steps run in the passes of the odd band search:
  19.56 us in the logic bench and 19.61 to 19.63 us in ``top_tb``'s fast and
  table cases (7981688).
- A signed edge. The deskew edge found by a search was held in a signed
  variable shared with the band search, so a code above 63 was sign-extended
  in the centre sum, and the refine step verified at code 14 instead of 78.
  The logic bench failed 15 of 16 cases. The deskew edge is unsigned again.
- Recirculation that starved the read stage. A lane left in a step without
  measurement first went back to the update stage and pushed the lane being
  read back to the wait for a pick. At a step's end, when many lanes
  recirculate, lanes were pushed back again and again, and lane 0's last
  density pass waited 66 cycles. Recirculation now goes to the read stage,
  ahead of picks.
- Variable selects in Icarus. Icarus 13 cannot elaborate a select of a packed
  struct member by a variable (``next.first[decide]``) or such a member as a
  target in a loop, which the reset bench would meet. The selects are
  multiplexers, and the next codes are built in unpacked arrays.
- Order of declaration. Verilator accepted a signal used before its
  declaration, and slang, which Yosys and the flow use, did not. The lint
  target runs both.
- The enable in the engine's decisions. With ``enable`` in the take, pick and
  write-back logic, the one-period path from ``phase`` ran through the engine
  into every checker's start (-8.33 ns before placement). These signals are
  acted on at enable edges only, so the enable left their logic. The lanes'
  search levels come from flops that load every cycle and gave a one-period
  path into the pick (-7.45 ns), so the engine takes them again on the
  enable.
- Results written at the end of the update stage put the update logic onto
  the results of all 16 lanes and made that stage 2 ns slower (-7.31 ns
  before placement). They are written back with the rest of the pass.
- Guards that no case could fail. A scratch copy that takes results without
  the ready bit, and one that keeps passes of lanes that left their search in
  the pipeline, passed every logic bench case. Every step's first
  measurement starts at its lane's own write-back, one enable period apart,
  so at SETTLE = 16 no result comes before its next codes, and the mode's
  return to idle alone keeps an old search out of the next step. The engine
  bench now returns each result before the pipeline has written the next
  codes, and the drop's scratch copy keeps the mode of a lane that was cut
  short (``tests/cases/hazards``). At SETTLE = 0, 4 and 8 the case of lanes
  starting together fails on this engine and on the engine before alike,
  because the codes need that time to reach the lane, so it runs at 16.
- Lane path (third attempt on logic-size). The gearbox takes its older word
  from a fourth history byte and works slip, pair and found out from its
  candidate, the buffer's start and restart counts are one counter, the
  give-up after 160 frames runs on the lane's own count, and three one-cycle
  flags of the lane became states: 275 to 244 flops a lane, 1,424 to 1,391
  cells. Sharing the lane's count with the checker's settle count passed
  every test but put a register that counts every cycle inside the checker,
  whose registers the SDC gives two periods, so it was taken back. Clearing
  the checker's ones counts at every window end broke its unit bench, which
  reads them after the result. The buffer's read register now takes its
  entry at every edge through a NAND per bit kept in a module of its own
  (``reef_elastic_term``), and the hold moved into the gearbox, which repeats
  its last word when no new one came: 1.075 ns against the 2.0 ns bound at
  ss on the buffer alone, against 1.519 ns. A plain AND-OR was mapped back to
  the same complex gate as before.
- Size. ``make logic-size`` gives 38,717 cells, 7,842 flops and 0.410 mm2
  on 91f2e18, 38,494, 7,346 and 0.398 mm2 with the smaller lane path alone,
  and 45,095, 8,476 and 0.454 mm2 with the pipelined engine (6b74c3f). The
  engine grew from about 11,500 to about 17,600 cells with each lane's next
  codes and outcome and the pipeline's stage registers.
- Noise seeds. ``make logic-seeds`` (seeds 11 to 20 of the model's noise) on
  91f2e18 passed every case at 4 seeds: offsets passed at 7,
  clock_error_trim at 9, word_clk_slips at 8 and retry at 8. On 6b74c3f (the
  pipelined engine with the smaller lane path) every case passed at 2 seeds:
  retry passed at 2, clock_error_trim at 8 and refine_timeout at 9, and the
  other cases, the four new ones among them, at all 10. Every miss is a
  trimmed threshold 12.1 to 15.4 mV from the eye centre. The most common is
  lane 14's odd slicer in retry at exactly -13.1 mV, at 5 seeds against 2
  before, and the engine before missed it at its own seed as well, so one
  code choice there lies on a step of the uneven trim DAC and the model's
  noise picks its side (review-r24). The count of seeds with a miss rose
  from 6 to 8 against the rule that it must not (signoff/pending,
  logic-seeds).

Kit facts met
-------------

- The kit scales threshold mismatch by the subcircuit parameter ``mult``,
  not by ``m``. A device written with ``m`` alone is treated as one finger
  in a mismatch run, which overstates its mismatch. Every device of every
  cell now passes ``mult`` equal to ``m``. The MIM capacitor model has no
  ``mult`` and takes ``mf``.
