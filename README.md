# REEF

REEF is the receive slice of a die-to-die link in the style of UCIe, for chiplets on an organic package. A slice has 16 single-ended data lanes at 2 Gb/s and one forwarded 1 GHz clock, in SKY130 at 1.8 V +-5 % from -40 to 105 C. It is IP for a chip team to integrate.

The front end of every lane is a current-mode current-mirror preamplifier with current-current feedback and balanced NMOS/PMOS stages. It terminates the line, holds the input at VDD/2 and turns the line current into the slicer input voltage. Two StrongARM slicers on opposite edges of the deskewed forwarded clock sample each lane, and two 1:4 demultiplexers hand an 8-bit word at 250 MHz to the logic. The logic trains each lane itself: it finds the deskew code and both slicers' trim codes, aligns the words to a marker and checks PRBS7.

```
 far die (bench)           package (bench)             REEF lane (transistors)                    logic (RTL)
 PRBS7 --40R--[25 mm coupled RLGC]--pad--preamp--+--slicer even (CLK)---demux4--+
 neighbours (other seeds)  FEXT -25 dB     replica  +--slicer odd (CLKB)--demux4--+--word[7:0]--> reef_top (routed): elastic buffer,
                                                           ^                ^                    PRBS7 check, deskew and trim
                                                           |  div4 ---------+                    search, word align, registers
 1 GHz clock --40R--[same trace]--pad--preamp--MIM--clkrx--+--(16 lanes)--deskew--clkbuf (duty loop)   on a host clock
                        REEF clock slice (shared)      |    \--div4--logic_clk            ^ deskew[6:0], trim[5:0] x2
                                                       \--clock_present
```

The far die must hold the forwarded clock at its mean level before it starts and while it is stopped; from its low level the slice may give no clock ([doc/datasheet.rst](doc/datasheet.rst), Operating conditions).

## Results

This tree is not signed off (Sign-off, below). The rows and parts in signoff/pending are open, each with its reason. The figures below come from the clean-clone `.ci/run` of 81bb329 on an 8-core machine of the project's kind (`signoff run` on both configurations inside it), the routed logic's included. The preamplifier is its extracted layout in every transistor bench, every other block is schematic, and the model runs on block parameters characterised in the same bench. Every row at every corner is in the datasheet ([doc/datasheet.rst](doc/datasheet.rst), Results), with the pins, the operating conditions and their exceptions, the bring-up order, the word interface and its timing, the register map and the plots.

| Row | Limit | Figure, worst corner | Status |
|---|---|---|---|
| lane_prbs, lane_bits: PRBS7 on the transistor lane through the channel | 0 errors, at least 254 bits | 0 errors in 280 bits at tt, ss and ff | met |
| lane_eye_width: eye width at the slicer input | at least 0.6 UI at ss | 0.769 UI at ss | met |
| eye_agreement: model against transistors | at most 20 % | 4.2 % at ss | met |
| energy_per_bit: one lane and the whole clock slice | at most 25 pJ/bit at tt | 13.73 pJ/bit at tt | met |
| model_margin: horizontal margin at an estimated 1e-12 | at least 0.3 UI | 0.5779 UI at ss | met |
| training_time (stretch): all 16 lanes on the model | at most 20 us | 19.69 us at tt (19.44 at ss, 19.56 at ff) | met |
| preamp_zin: input impedance to 1 GHz | at most 80 ohm | 59.2 ohm at ss | met |
| preamp_offset_shift, with mismatch: offset shift over bias +-20 %, preamplifier with 40 fF on each output, without the slicers' DC load | at most 20 uA | 3.88 uA at ff, 12.6 uA at tt sample 1 | met |
| slicer_residual_offset: after trim, 20 mismatch samples | at most 12 mV | 6.8 mV at tt sample 1, static trim to a null on a static input | met with the static trim only; **missed** with the logic's trim (datasheet, Exceptions, Trim DAC) |
| deskew_range, deskew_step | at least 500 ps, at most 31 ps | 1178 ps at ff, 23.7 ps at ss | met |
| logic_failures, logic_lanes_trained, logic_unreachable_flagged | 0, 16, at least 1 | 1 (case retry, 19.4 mV against 12 mV), 16, 3 | **open**, met, met |
| reset_unknown_outputs: RTL reset test | 0 bits | 0 | met |
| flow_setup_slack: routed logic, slow and fast corners | at least 0 ns | -19.80 ns slow, -3.44 ns fast | **open** |
| flow_hold_slack, flow_hold_slack_fast_hot (own row) | at least 0 ns | 0.149 ns (fast), 0.171 ns (fast hot) | met |
| flow_route_violations | 0 | 0 | met |
| gate_unknown_outputs, gate_equivalent (own rows): routed netlist | 0 bits, proved | 0 bits, equivalent = 1 | met |

The project's own rows in signoff/reef.toml are met at every corner where they are held, except deskew_switching_clk_edges and deskew_switching_word_clk_edges, which are **open** at tt and ss. Of the faults, preamp_level_shift_bypass is **not caught, open**, and every other fault of both configurations is caught. The routed logic holds 58,642 logic cells and 7,842 flops in 0.595 mm2 of cells after the flow, in a 1.181 mm2 core.

## Getting started

Two commands cover the daily work. Both do their own set-up on a fresh clone. They install the Python packages that the tests, benches and plots import (pytest, NumPy and matplotlib, through `make python-packages`) and build whatever they simulate.

```
make lane          # lane bench at tt with its figures, then its eye plot
make check         # unit tests, model build, signoff run, pending list
```

`make lane` builds the link model, draws the preamplifier layout with Magic and extracts it with its parallel fingers merged. It then runs the lane bench at tt, which characterises the blocks, trains the lane on the model and simulates the transistor lane on the codes found. The bench prints its figures (bit errors, eye width, energy per bit and the rest) and the rows they meet. The eye at the slicer input is then drawn to build/plots/eye_tt.png. A fresh clone of 91f2e18 pinned to one core, beside a CI run, took 18.5 minutes and 1,028 CPU s (design review, R55); this tree's lane bench has not been timed that way. `make lane CORNER=ss` runs the same bench at ss and writes build/plots/eye_ss.png.

For the training logic, `make logic-timing` runs the flow's synthesis and OpenSTA without wires at ss and ff and prints the worst slack of each path group in about 4 minutes, and `make logic-seeds` runs the logic bench on ten fixed noise seeds of the model and prints how many each case passes, in about a minute. The flow bench stays the judge of timing.

`make check` is the test command that CI calls (`.ci/run`). It runs the unit tests, builds the model, runs `signoff run` on every configuration in signoff/ and prints the open rows of signoff/pending. Its cost is given under Sign-off cost below.

The machine must have these tools on the PATH:

- ngspice 45
- Python 3 with pip
- GNU make and a C++17 compiler
- Verilator 5 and Icarus Verilog
- Yosys with read_slang, and yosys-abc
- OpenROAD, with the OpenROAD flow scripts in FLOW_HOME (/opt/orfs/flow by default)
- Magic, netgen and KLayout, with the sky130A kit under PDK_ROOT (/opt/pdk by default)
- `signoff`, the sign-off command

## Sign-off

`signoff` is the sign-off command installed on this machine. `signoff run signoff/reef.toml` judges every row of signoff/reef.limits.toml (a locked copy of the specification's rows) and the project's own rows at the tt, ss and ff corners, and `signoff run signoff/preamp.toml` judges the drawn preamplifier (DRC, LVS, extraction and the row of signoff/preamp.limits.toml). Only SIGNOFF PASS, its last line, means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, the list of rows and parts that are not met or not built yet, with the reason for each. `signoff run --release` cannot pass on this tree, because nothing may be open at a release and signoff/pending holds the rows above that are not met and the review findings not yet taken up.

## Sign-off cost

The clean-clone `.ci/run` of 81bb329 on 8 cores, with an empty HOME and pytest and matplotlib uninstalled first, exited 0 after 72.7 minutes and 22,936 CPU s (user plus system). It passed its 244 unit tests and gave SIGNOFF PASS for signoff/preamp.toml and SIGNOFF OPEN for signoff/reef.toml, with every failure in signoff/pending. Its flow bench ran beside the transistor benches: the flow took 57.3 minutes and 15,660 CPU s (synthesis 2.4 minutes, floorplan 1.3, placement 13.8, the clock tree 3.2, global routing 5.1, detailed routing with its antenna repair 27.2 and 11,204 CPU s, the final reports 3.9), and the gate-level checks 2.7 minutes and 188 CPU s. The signoff run of signoff/reef.toml took 64 minutes of rows and 6.6 of faults. The tree before it (85440e5) had no complete clean-clone run on this machine; from its flow run alone (21,387 CPU s) and the 6,679 CPU s of the rest (999ca7e) it cost about 28,000 CPU s, so this tree costs about a fifth less, most of it in detailed routing (11,204 against 16,202 CPU s, three rounds of antenna repair against five). The flow bench's limit of 360 minutes is over six times its wall in this run. A run confined to two cores needs at least about 191 minutes against CI's 120, and none was made (signoff/pending, ci-two-cores).

The runs and cuts of the trees before this one are in the design notes (Sign-off cost and CI).
