# REEF

REEF is the receive slice of a die-to-die link in the style of UCIe, for chiplets on an organic package. A slice has 16 single-ended data lanes at 2 Gb/s and one forwarded 1 GHz clock, in SKY130 at 1.8 V +-5 % from -40 to 105 C. It is IP for a chip team to integrate.

The front end of every lane is a current-mode current-mirror preamplifier with current-current feedback and balanced NMOS/PMOS stages. It terminates the line, holds the input at VDD/2 and turns the line current into the slicer input voltage. Two StrongARM slicers on opposite edges of the deskewed forwarded clock sample each lane, and two 1:4 demultiplexers hand an 8-bit word at 250 MHz to the logic. The logic trains each lane itself: it finds the deskew code and both slicers' trim codes, aligns the words to a marker and checks PRBS7.

```
 far die (bench)           package (bench)             REEF lane (transistors)                    logic (RTL)
 PRBS7 --40R--[25 mm coupled RLGC]--pad--preamp--+--slicer even (CLK)---demux4--+
 neighbours (other seeds)  FEXT -25 dB     replica  +--slicer odd (CLKB)--demux4--+--word[7:0]--> reef_top: elastic buffer,
                                                           ^                ^                    PRBS7 check, deskew and trim
                                                           |  div4 ---------+                    search, word align, registers
 1 GHz clock --40R--[same trace]--pad--preamp--MIM--clkrx--+--(16 lanes)--deskew--clkbuf (duty loop)   on a host clock
                        REEF clock slice (shared)      |    \--div4--logic_clk            ^ deskew[6:0], trim[5:0] x2
                                                       \--clock_present
```

## Results

Only SIGNOFF PASS, the last line of `signoff run`, means signed off. This tree is not signed off: the rows and parts in signoff/pending are open, each with its reason.

The preamplifier is drawn (doc/layout.rst), and every transistor figure below comes from its extracted layout, in the data lane and in the clock slice alike, with every other block as schematic. Every model figure comes from the C++ model on block parameters that the same bench characterised at that corner from those netlists. All come from the `signoff run signoff/reef.toml` inside a clean-clone `.ci/run` of commit c42f46d on an 8-core machine, unless the Run column says otherwise. That run ended SIGNOFF FAIL only because the fault preamp_level_shift_bypass was not caught (see Faults). The fault was then listed as a miss in signoff/pending, and a second clean-clone `.ci/run`, of commit 07c85d2, gave the same rows and ended SIGNOFF PASS for signoff/preamp.toml and SIGNOFF OPEN for signoff/reef.toml, with exit code 0. A third clean-clone run, of commit a46e4cd, whose extraction equals that of 07c85d2 line for line, ended the same way with exit code 0. The clean-clone runs of 0e16bf3 and 3dfe3c3 under Sign-off cost gave the same rows but for the moves listed there, and this tree differs from 68c7c78, whose clean-clone run on six cores gave the rows of 3dfe3c3, in documents only. Unmet rows are marked **open**. The cuts of this tree's sign-off cost and the rows they moved are under Sign-off cost, each with its run. The schematic figures of the earlier run (clean-clone `.ci/run` of commit 1b70a75) stand beside them where the layout moved them.

Transistor lane and model (bench `lane` runs the characterisation, lets the logic train on the model, then runs the transistor lane on the codes it found; bench `model` trains all 16 lanes on the model):

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | extracted preamplifier, lane |
| PRBS7 bits compared after lock (368 simulated) | >= 254 | 280 | 280 | 280 | extracted preamplifier, lane |
| Eye width at the slicer input, trimmed thresholds | >= 0.6 UI at ss | 0.826 UI | 0.769 UI | 0.868 UI | extracted preamplifier, lane |
| The same on the schematic (run of 1b70a75) | | 0.876 UI | 0.825 UI | 0.901 UI | schematic, lane |
| The same eye from the model, same lane, pattern and codes | | 0.836 UI | 0.801 UI | 0.863 UI | model, lane |
| Model against transistors, eye width | <= 20 % | 1.24 % | 4.13 % | 0.65 % | lane |
| Energy, one lane and the whole clock slice | <= 25 pJ/bit at tt | 13.68 pJ/bit | 12.19 pJ/bit | 15.75 pJ/bit | extracted preamplifier, lane |
| Even and odd clock edges against the eye centre | <= 20 ps | 12.6 ps | 6.1 ps | 12.7 ps | extracted preamplifier, lane |
| Front end settled against its stand-alone operating point | <= 100 % of tolerance | 34.4 % | 35.7 % | 30.8 % | extracted preamplifier, lane |
| Codes the logic found (deskew, trim even, trim odd) | | 32, 34, 33 | 29, 4, 3 | 74, 0, 0 | model, lane |
| Horizontal margin at an estimated 1e-12, 4 ps rms jitter on data and clock | >= 0.3 UI | 0.609 UI | 0.575 UI | 0.654 UI | model, model |
| Lanes trained of 16 | | 16 | 16 | 16 | model, model |
| Training time (stretch) | <= 20 us | 19.44 us | 19.32 us | 18.68 us | model, model |
| Bit errors in 10^6 bits a lane after training (estimate) | | 0 | 0 | 0 | model, model |

Logic (no corner bears on these; the logic bench runs on model/params/tt.txt, written from an earlier characterisation of the schematic, see signoff/pending):

| Row | Limit | Figure | Source |
|---|---|---|---|
| Logic bench failures | 0 | 0 | logic bench on the model |
| Lanes trained, nominal case | 16 | 16 | logic bench on the model |
| Unreachable lanes flagged | >= 1 | 3 | logic bench on the model |
| Unknown output bits after reset, Icarus | 0 | 0 | reset |

Blocks (extracted preamplifier, every other block schematic; the slicer and deskew benches hold no preamplifier):

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Preamplifier input impedance, DC to 1 GHz, with pad | <= 80 ohm | 46.1 ohm | 59.2 ohm | 35.5 ohm | preamp_zin, in both configurations |
| The same on the schematic (run of 1b70a75) | | 40.7 ohm | 51.4 ohm | 32.4 ohm | preamp_zin |
| Preamplifier offset shift over bias +-20 % | <= 20 uA | 3.0 uA | 1.1 uA | 3.9 uA | preamp_offset |
| The same, 20 mismatch samples at tt, worst | <= 20 uA | 12.6 uA | | | preamp_offset |
| Slicer residual offset after the logic's trim search, 20 samples at tt, worst | <= 12 mV | 6.8 mV | | | slicer_trim, clean-clone run of 3dfe3c3 |
| CLK high time at the slicers, clock level +-10 mV | 480 to 520 ps | 501.2 to 502.4 ps | 498.6 to 501.3 ps | 498.6 to 500.3 ps | clock_path |
| CLK settling from a DC start with the clock absent | <= 30 ns | 19.1 ns | 26.1 ns | 25.4 ns | clock_path |
| CLK/CLKB skew | <= 10 ps | 1.7 ps | 8.3 ps | 6.5 ps | clock_path |
| Clock slice supply with the clock absent, outputs parked | <= 8.5 mA | 5.74 mA | 5.27 mA | 6.53 mA | clock_absent |
| Deskew range over 128 codes | >= 500 ps | 1466 ps | 2003 ps | 1179 ps | deskew |
| Deskew largest step | <= 31 ps | 12.9 ps | 23.9 ps | 10.6 ps | deskew |
| Deskew smallest signed step (stretch) | >= 0 ps | 9.2 ps | 12.3 ps | 7.6 ps | deskew |
| Preamplifier settling after a 1 us supply ramp | <= 5 mV | 0.28 mV | 0.76 mV | 0.29 mV | preamp_powerup |
| Slicer static input decided right after an opposite decision | <= 2 mV | 0.31 mV | 1.88 mV | 0.16 mV | slicer_memory |
| Slicer q level, worse side, as a share of the rails | >= 90 % | 93.9 % | 96.2 % | 95.7 % | slicer_memory |
| Slicer decision time for 5 mV after an opposite decision (budget 250 ps) | | 241 ps | **351 ps, open** | 172 ps | slicer_memory |
| Untrimmed offset of front end and slicer against the trim range, 20 samples, mean +-3 sigma | within +-80 % | -49 to 68 % | | **87 %, open** | slicer_trim (tt: clean-clone run of 3dfe3c3); the row draws its samples at tt, and ff comes from `signoff sim --corner ff --samples 20` on the schematic |
| Coarse steps that lose a CLK edge, worst boundary | 0 | **1, open** | **1, open** | 0 | deskew_switching |
| The same for word_clk | 0 | **1, open** | **1, open** | 0 | deskew_switching |
| Code steps that move the deskew output phase, fewest at any boundary | >= 16 | 16 | 16 | 16 | deskew_switching |

The switching bench loses one CLK edge at some of the 15 coarse boundaries at tt and ss, and one word_clk edge (R5, open, design notes).

The drawn preamplifier (`signoff run signoff/preamp.toml`, kind analog, clean-clone run of c42f46d): SIGNOFF PASS, with no DRC error in Magic's or KLayout's deck, an LVS match against circuits/preamp.spice, preamp_zin on the drawn block alone at 46.1 / 59.2 / 35.5 ohm (tt / ss / ff, limit 80 ohm) and its layout fault caught. The block measures 210 by 239 um (50213 um2) and its capacitance-only extraction holds 2963 fF of wiring capacitance.

Faults planted in a copy of the tree (tests/faults, each a patch whose first lines say that it is a deliberate test bug). The preamplifier slips are made in the schematic and in the layout script alike, so LVS still matches and the row must catch them. All figures come from the faults stages of the clean-clone `.ci/run` of commit c42f46d unless the row says otherwise, and the runs of 07c85d2, 0e16bf3 and 3dfe3c3 gave the same verdicts:

| Fault | Slip | Item that must fail | Figure with the fault |
|---|---|---|---|
| preamp_feedback_to_ref | the data half's feedback copies return their current to the reference input | preamp_zin | 131.6 to 159.9 ohm against 80 ohm, caught |
| preamp_level_shift_bypass | both level-shift bypass capacitors of the data half drawn at 3 um a side instead of 22 um | model_margin | 0.159 / no value / 0.297 UI at tt / ss / ff against 0.3 UI, **not caught, open**: at ss the characterisation's clock deck does not settle, so the row has no value there |
| deskew_root_half_repeated | the root of the deskew tap multiplexer takes the lower half of the tree on both inputs, so coarse codes 8 to 15 select taps 7 down to 0 | model_margin | 0.224 / 0.219 / 0.167 UI at tt / ss / ff against 0.3 UI, caught (faults stages of the clean-clone runs of 0e16bf3 and 3dfe3c3) |
| logic_prbs_window | the PRBS7 checker no longer clears its window-fail flag when a measurement starts | logic_lanes_trained | 0 lanes against 16, caught |
| layout_feedback_finger (signoff/preamp.toml) | XNFBD drawn with 23 fingers where the schematic has 24 | lvs | XNFBD W=115 um in the layout against 120 um, caught |

Crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are run by hand outside CI with crossed/reef_crossed.toml and `signoff sim --at`, and reported in doc/crossed_corners.rst, on the schematic before the layout. Every block's short bench passes there except at ss, 1.71 V, -40 C, where the clock path settles in 38.1 ns against 30 ns with 11.8 ps of CLK/CLKB skew against 10 ps, and the clkrx bench sees no edge from a low start. Both stand in signoff/pending.

The eye plot comes from the lane bench at tt inside the clean-clone run of c42f46d (extracted preamplifier), drawn by tools/plot_eye.py, and the layout plot from build/layout/preamp.gds by tools/plot_layout.py (`make layout-plot`). The channel plot from an AC run of the channel model (tools/plot_channel.py). The bathtub and the training trace come from the model at tt on model/params/tt.txt (`make model-plots`, commit 0f883a0, model on schematic parameters).

![Channel loss and far-end coupling](doc/img/channel_loss.png)

![Eye at the slicer input at tt](doc/img/eye_tt.png)

![The preamplifier layout, data half left, reference half right, pad side at the bottom](doc/img/layout_preamp.png)

![Bathtub of every slicer, model at tt](doc/img/bathtub_tt.png)

![Training codes of four lanes, model at tt](doc/img/training_tt.png)

## Sign-off cost

A whole `.ci/run` does not fit two cores (signoff/pending, ci-two-cores and bench-cpu). Both runs below were made from a clean clone with an empty HOME, after matplotlib and pytest were uninstalled, with NumPy left only in the machine image's /opt/eda copy. Each ended with exit code 0, 204 unit tests passed, SIGNOFF PASS for signoff/preamp.toml and SIGNOFF OPEN for signoff/reef.toml, whose open items are all in signoff/pending.

| Run | Cores | Wall | CPU, user plus system |
|---|---|---|---|
| commit 0e16bf3 | two (`taskset -c 6,7`) | 166.5 min | 18,083 s (5.02 h) |
| commit 3dfe3c3 | four (`taskset -c 2-5`) | 96.3 min | 17,571 s (4.88 h) |
| commit 68c7c78, whose benches this tree runs, every row equal to the run of 3dfe3c3 | six (`taskset -c 2-7`) | 70.6 min | 14,931 s (4.15 h) |

Wall time of each bench in those runs, in minutes. Every bench ran on one core, so on two cores its CPU time is its wall time, within the spread of this machine. Each bench's limit is at least twice its wall time on two cores.

| Bench | tt | ss | ff | Limit |
|---|---|---|---|---|
| lane (characterisation, model, transistor deck) | 23.7 | 22.4 | 27.6 | 60 |
| model (characterisation, model) | 8.7 | 7.7 | 7.9 | 20 |
| deskew_switching | 20.6 | 19.1 | 29.2 | 80 |
| deskew | 10.5 | 9.3 | 8.5 | 40 |
| clock_path | 5.7 | 5.1 | 7.3 | 30 |
| slicer_memory | 1.7 | 1.7 | 1.8 | 10 |
| slicer_trim, 20 samples, two cores (0e16bf3) | 19.0 in all, 4.2 the slowest sample | | | 10 a sample |
| slicer_trim, 20 samples, four cores (3dfe3c3) | 12.7 in all, 2.4 the slowest sample | | | 10 a sample |
| preamp_offset, 20 samples and three corners | 2.1 in all on two cores, 1.1 on four | | | |
| every other bench, each corner | 0.6 or less | | | |

On two cores the unit tests took 5.6 minutes, signoff/preamp.toml about 2, the rows of signoff/reef.toml 132.6 and its faults stage 27.1, in which the two faults aimed at model_margin each ran the model bench at the three corners on one core.

Each cut and what it did to the figures, at the slowest corner (CPU in user plus system seconds on this machine kind; design notes, Sign-off cost and CI):

| Bench or step | CPU before | CPU after | Figures against the run before |
|---|---|---|---|
| deskew, ff | 1054 s (e60a67a) | 767 s | range 1178.7 to 1177.9 ps, largest step 10.6 to 10.7 ps, smallest 7.6 ps; within 1 % or 1 ps at tt and ss too |
| deskew_switching, ff | 2310 s (e60a67a) | 1594 s (run beside other jobs) | every edge and phase-move count unchanged at tt, ss and ff |
| clock_path, ff | 616 s (e60a67a) | 504 s | unchanged to the printed digit at tt, ss and ff |
| Characterisation in the lane and model benches and the two model faults, ff | 701 s (e60a67a) | 510 s (425 s at ss, 458 s at tt) | the parameter file at ff is unchanged but for its source line, which now names the extracted preamplifier |
| model bench, ff | 731 s (e60a67a) | 540 s | margin 0.6539 UI and training 18.68 us unchanged, and at tt (0.6086 UI, 19.44 us) and ss (0.5747 UI, 19.32 us) |
| `make rtl-test` in the unit tests | 321 s (e60a67a) | 73 s | every case prints the same lines |
| slicer_trim, 20 samples at tt | 1462 s (0e16bf3) | 702 to 712 s | four samples train one code step apart, because the bench now follows the logic's search order (below) |
| preamp_offset, 20 samples at tt | 155 s (0e16bf3) | 68 to 69 s | worst shift 12.5979 uA unchanged, no shift moved by more than 0.0037 uA |

The characterisation reaches the same thresholds with one search step fewer and prints only its results. On this tree the lane bench at tt gives the figures of the run of c42f46d (codes 32, 34, 33, 0 errors in 280 bits, eye 0.826 UI, centre skew 12.6 ps, agreement 1.24 %, 13.68 pJ/bit), and the clean-clone runs above give the figures of the tables above but for the deskew rows, which moved within 1 % or 1 ps as listed, and slicer_trim. slicer_trim solves with KLU, because the default solver crawled through every trial of one sample of a second draw and outran the bench's 10 minutes. That moved the worst residual offset of the default draw from 8.6 to 7.4 mV and its trim range use from -50 to 68 % to -51 to 71 %. The bench's s_low search then turned out to set each code one step below the logic's, so it now runs the logic's own order and does not rerun a trial that repeats an earlier one. Four samples trained one code step apart, and the worst residual offset is now 6.8 mV and the trim range use -49 to 68 % (clean-clone run of 3dfe3c3, extracted preamplifier, every other block schematic). The second draw (`--seed 424242`) gives a worst residual of 8.1 mV and a trim range use of -38 to 65 % in 662 CPU s, and a worst preamplifier offset shift of 13.3 uA against 20 uA, every sample inside its limit (`signoff sim signoff/reef.toml slicer_trim preamp_offset --corner tt --samples 20 --seed 424242`, run bench by bench, extracted preamplifier).

The cuts tried on the characterisation's threshold and deskew decks and on the switching bench moved a figure by more than 1 % or 1 ps, or a count, and were not kept (design notes). Three rows of cost stay above 2.5 CPU hours on this machine kind with every figure kept: the lane bench (about 74 CPU minutes over three corners), the switching bench (about 69, with 2 % more time points than its 20 ps step limit sets) and the two faults aimed at model_margin (about 50, a characterisation at each corner), 193 CPU minutes before any other bench.

## Pins

A slice is one clock slice and 16 lanes. The clock slice receives the forwarded clock once and drives `clk_dist`, a 1.5 mm wire that reaches the deskew input of every lane, and `logic_clk`, taken ahead of the wire. The lane bench loads `clk_dist` with 15 more deskew inputs and the wire, and charges the whole clock slice to the one lane in its energy figure.

Clock slice (`circuits/clkslice.spice`):

| Pin | Direction | Meaning |
|---|---|---|
| pad_clk | in | forwarded clock line, terminated by the clock preamplifier |
| ibias | in | 100 uA bias current from the chip |
| clk_dist | out | CMOS clock to the 16 deskew lines, parked low while no clock is present |
| logic_clk | out | 250 MHz from div4 at the receiver output, ahead of the wire |
| logic_reset | in | holds the logic_clk divider, high is reset |
| clock_present | out | high while the forwarded clock runs, from the clock detector in clkrx |
| vdd, vss | supply | 1.71 to 1.89 V |

Lane (`circuits/lane.spice`):

| Pin | Direction | Meaning |
|---|---|---|
| pad_data | in | data line, terminated by the data preamplifier |
| clk_dist | in | clock from the clock slice |
| ibias | in | 100 uA bias current from the chip |
| d0 .. d6 | in | deskew code, 8 * coarse + fine, a larger code is later |
| te0 .. te5, to0 .. to5 | in | even and odd slicer trim, bit 5 the sign (set lowers the threshold) |
| div_reset | in | holds div4, high is reset |
| w0 .. w7 | out | word bits in arrival order, w0 first; w0, w2, w4, w6 from the odd slicer |
| word_clk | out | 250 MHz clock the word is launched on |
| vdd, vss | supply | 1.71 to 1.89 V |

Bias and reset of each instance:

| Instance | Bias | Reset or start-up |
|---|---|---|
| pad | none | none |
| replica | its own resistor reference from vdd | none |
| preamp | ibias (100 uA), plus a resistor reference for the level shifts | servo capacitor split between the rails, so the servo node starts near its operating point |
| clkrx | its own resistor references | the clock detector parks the output low and the duty loop while no clock runs |
| deskew | none | the code register loads on the deskewed clock once it runs |
| clkbuf | its own resistor reference | the duty loop winds onto a floor while CLK is parked |
| slicer | its own trim divider | precharged every cycle |
| div4 | none | div_reset (lane) or logic_reset (clock slice) |
| demux4 | none | none; words are valid one word_clk period after div_reset is released |

The logic (rtl/, doc/logic.rst) drives the codes and div_reset of every lane, reads the words in the logic_clk domain through an elastic buffer, and keeps its registers and every step time-out on a host clock that does not depend on the link.

## Commands

Two commands serve most work. The first runs the whole lane flow at the typical corner: it characterises the blocks, trains on the model and runs the transistor lane on the logic's codes. The second is the project's test command, which CI calls: it runs the unit tests, builds the model, runs `signoff run` on every configuration in signoff/, then prints the open rows.

```
make lane          # signoff sim signoff/reef.toml lane --corner tt
make check         # unit tests, model build, signoff run, pending list
```

`make layout` draws the preamplifier (build/layout/preamp.gds) and `make extracted` extracts it and merges its parallel fingers into the netlist that the slice's benches simulate (doc/layout.rst). `make bench BENCH=deskew CORNER=ss` runs one bench at one corner. `make params` rewrites model/params/tt.txt, the block parameters of the logic bench, from the characterisation at tt. `make model` builds the model with Verilator, `make rtl-test` runs the unit benches of the logic (top_tb under Verilator, the others and the reset test under Icarus) and `make rtl-lint` lints and synthesises it. `make plots` redraws the PNG plots.

## Tools

The project needs these tools on the PATH: ngspice 45, Python 3 with NumPy and pytest, GNU make, a C++17 compiler, Verilator 5, Icarus Verilog with `-g2012`, Yosys with read_slang, Magic with the kit's sky130A setup under PDK_ROOT, netgen and KLayout, and `signoff`, the sign-off command installed on this machine. The layout plot also needs KLayout's Python module, in the interpreter that PYTHON_EXE names. `signoff run signoff/reef.toml` judges every row of signoff/reef.limits.toml (a locked copy of the specification's rows) and the project's own rows at the tt, ss and ff corners, and `signoff run signoff/preamp.toml` judges the drawn preamplifier (DRC, LVS, extraction and the row of signoff/preamp.limits.toml). Only SIGNOFF PASS, its last line, means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, the list of rows and parts that are not met or not built yet, with the reason for each.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit file for each leaf block, and the levels lane.spice and clkslice.spice |
| layout/ | the Magic script that draws the preamplifier and its placement and wiring procedures (doc/layout.rst) |
| benches/ | ngspice decks, the lane and link bench scripts and the channel model |
| rtl/ | the training logic in SystemVerilog (doc/logic.rst) |
| model/ | the C++ link model around the Verilated logic, its characterisation script and the tt parameters (doc/model.rst, doc/characterisation.rst) |
| tools/ | the channel fit and check, the finger merge of the extraction and the plot scripts |
| tests/ | unit tests of the measurements, the logic benches in tests/rtl, test inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the signoff configurations (reef.toml for the slice, preamp.toml for the drawn preamplifier), the locked limits and the pending list |
| doc/ | architecture, logic, model, layout, design review table, design notes, plots |
