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

This tree is not signed off (Sign-off, below): the rows and parts in signoff/pending are open, each with its reason. The figures behind every row, each with its run and whether it comes from the model, the schematic or the extracted layout, are in the datasheet ([doc/datasheet.rst](doc/datasheet.rst), Results). The datasheet also gives the pins, the operating conditions, the bring-up order, the word interface, the register map and the plots.

Rows of the specification (signoff/reef.limits.toml) at the corners where each is held, as judged in the clean-clone run of 68c7c78 (Sign-off cost):

| Row | tt | ss | ff |
|---|---|---|---|
| lane_prbs_typical, lane_bits_typical: PRBS7 on the transistor lane, bits compared | met | | |
| lane_prbs, lane_bits: the same at every corner | met | met | met |
| lane_eye_width: eye width at the slicer input | | met | |
| eye_agreement: model against transistors, eye width | met | met | met |
| energy_per_bit: one lane and its whole clock path | met | | |
| model_margin: horizontal margin at an estimated 1e-12 | met | met | met |
| training_time (stretch): all 16 lanes on the model | met | met | met |
| preamp_zin: input impedance to 1 GHz | met | met | met |
| preamp_offset_shift: offset shift over bias +-20 % | met | met | met |
| preamp_offset_shift_mismatch: the same, 20 mismatch samples | met | | |
| slicer_residual_offset: after trim, 20 mismatch samples | met | | |
| deskew_range, deskew_step | met | met | met |
| deskew_monotonic (stretch) | met | met | met |
| logic_failures, logic_lanes_trained, logic_unreachable_flagged (no corner) | met | | |
| reset_unknown_outputs (no corner) | met | | |
| flow_setup_slack, flow_hold_slack, flow_route_violations | **not yet run, open** (signoff/pending: flow) | | |

The project's own rows in signoff/reef.toml are met at every corner where they are held, except deskew_switching_clk_edges and deskew_switching_word_clk_edges, which are **open** at tt and ss. Of the faults, preamp_level_shift_bypass is **not caught, open**, and every other fault of signoff/reef.toml and signoff/preamp.toml is caught.

## Sign-off

`signoff` is the sign-off command installed on this machine. `signoff run signoff/reef.toml` judges every row of signoff/reef.limits.toml (a locked copy of the specification's rows) and the project's own rows at the tt, ss and ff corners, and `signoff run signoff/preamp.toml` judges the drawn preamplifier (DRC, LVS, extraction and the row of signoff/preamp.limits.toml). Only SIGNOFF PASS, its last line, means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, the list of rows and parts that are not met or not built yet, with the reason for each.

The project's test command, which CI calls (`.ci/run`), runs the unit tests, builds the model, runs `signoff run` on every configuration in signoff/, then prints the open rows:

```
make check         # unit tests, model build, signoff run, pending list
```

The project needs these tools on the PATH: ngspice 45, Python 3 with NumPy and pytest, GNU make, a C++17 compiler, Verilator 5, Icarus Verilog with `-g2012`, Yosys with read_slang, Magic with the kit's sky130A setup under PDK_ROOT, netgen and KLayout, and `signoff`. The layout plot also needs KLayout's Python module, in the interpreter that PYTHON_EXE names. The other make targets are listed in the datasheet (Views and commands).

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
| model bench, ff | 731 s (e60a67a) | 540 s | margin to four decimals and training time unchanged, and at tt and ss |
| `make rtl-test` in the unit tests | 321 s (e60a67a) | 73 s | every case prints the same lines |
| slicer_trim, 20 samples at tt | 1462 s (0e16bf3) | 702 to 712 s | four samples train one code step apart, because the bench now follows the logic's search order (below) |
| preamp_offset, 20 samples at tt | 155 s (0e16bf3) | 68 to 69 s | worst shift 12.5979 uA unchanged, no shift moved by more than 0.0037 uA |

The characterisation reaches the same thresholds with one search step fewer and prints only its results. On this tree the lane bench at tt gives the figures of the run of c42f46d (datasheet, Results), and the clean-clone runs above give the figures of that run but for the deskew rows, which moved within 1 % or 1 ps as listed, and slicer_trim. slicer_trim solves with KLU, because the default solver crawled through every trial of one sample of a second draw and outran the bench's 10 minutes. That moved the worst residual offset of the default draw from 8.6 to 7.4 mV and its trim range use from -50 to 68 % to -51 to 71 %. The bench's s_low search then turned out to set each code one step below the logic's, so it now runs the logic's own order and does not rerun a trial that repeats an earlier one. Four samples trained one code step apart, and the worst residual offset and the trim range use of the clean-clone run of 3dfe3c3 are in the datasheet (Results, Blocks). The second draw (`--seed 424242`) gives a worst residual of 8.1 mV and a trim range use of -38 to 65 % in 662 CPU s, and a worst preamplifier offset shift of 13.3 uA against 20 uA, every sample inside its limit (`signoff sim signoff/reef.toml slicer_trim preamp_offset --corner tt --samples 20 --seed 424242`, run bench by bench, extracted preamplifier).

The cuts tried on the characterisation's threshold and deskew decks and on the switching bench moved a figure by more than 1 % or 1 ps, or a count, and were not kept (design notes). Three rows of cost stay above 2.5 CPU hours on this machine kind with every figure kept: the lane bench (about 74 CPU minutes over three corners), the switching bench (about 69, with 2 % more time points than its 20 ps step limit sets) and the two faults aimed at model_margin (about 50, a characterisation at each corner), 193 CPU minutes before any other bench.

