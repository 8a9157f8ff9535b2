# REEF

REEF is the receive slice of a die-to-die link in the style of UCIe, for chiplets on an organic package. A slice has 16 single-ended data lanes at 2 Gb/s and one forwarded 1 GHz clock, in SKY130 at 1.8 V +-5 % from -40 to 105 C. It is IP for a chip team to integrate.

The front end of every lane is a current-mode current-mirror preamplifier with current-current feedback and balanced NMOS/PMOS stages. It terminates the line, holds the input at VDD/2 and turns the line current into the slicer input voltage. Two StrongARM slicers on opposite edges of the deskewed forwarded clock sample each lane, and two 1:4 demultiplexers hand an 8-bit word at 250 MHz to the logic.

```
 far die (bench)           package (bench)             REEF lane (transistors)
 PRBS7 --40R--[25 mm coupled RLGC]--pad--preamp--+--slicer even (CLK)---demux4--+
 neighbours (other seeds)  FEXT -25 dB     replica  +--slicer odd (CLKB)--demux4--+--word[7:0], word_clk
                                                           ^                ^
                                                           |  div4 ---------+
 1 GHz clock --40R--[same trace]--pad--preamp--MIM--clkrx--+--(16 lanes)--deskew--clkbuf
                        REEF clock slice (shared)           \--div4--logic_clk
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) and from the run named with it. `signoff run` is the whole sign-off run of this tree (`make check`), with the lane codes of benches/lane_codes.toml. `make codes` is the sweep that wrote those codes.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane through the channel | 0 | 0 | 0 | 0 | signoff run, lane |
| PRBS7 bits compared after lock | >= 254 | 312 | 312 | 233 (open) | signoff run, lane |
| Eye width at the slicer input, trimmed threshold | >= 0.6 UI at ss | 0.842 UI | 0.815 UI | 0.658 UI | signoff run, lane |
| Energy, one lane and the whole clock slice | <= 25 pJ/bit at tt | 14.98 pJ/bit | 13.24 pJ/bit | 17.29 pJ/bit | signoff run, lane |
| Even and odd clock edges against the eye centre (R1) | <= 20 ps | 2.7 ps | 37.5 ps | 20.0 ps | signoff run, lane |
| Preamplifier input impedance, DC to 1 GHz, with pad | <= 80 ohm | 45.5 ohm | 56.3 ohm | 39.0 ohm | signoff run, preamp_zin |
| Preamplifier offset shift over bias +-20 % | <= 20 uA | 0.07 uA | 0.70 uA | 0.43 uA | signoff run, preamp_offset |
| The same, 20 mismatch samples at tt, worst | <= 20 uA | 10.54 uA | | | signoff run, preamp_offset |
| Deskew range over 128 codes | >= 500 ps | 1466 ps | 2007 ps | 1154 ps | signoff run, deskew |
| Deskew largest step | <= 31 ps | 12.6 ps | 23.5 ps | 9.9 ps | signoff run, deskew |
| Deskew smallest signed step (stretch) | >= 0 ps | 9.1 ps | 12.6 ps | 6.6 ps | signoff run, deskew |
| CLK high time at the slicers, clock level +-10 mV (R1) | 480 to 520 ps | 487 to 491 ps | 455 to 499 ps | 493 to 500 ps | signoff run, clock_path |
| CLK and word_clk edges lost in coarse steps (R5) | 0 | 1 and 1 | 1 and 1 | 0 and 0 | signoff run, deskew_switching |

The lane run takes 576 CPU seconds at tt for 400 simulated bits (60 of them settling), on one thread of an idle machine, and 715 to 818 s when the whole sign-off runs beside it.

At ff (-40 C) the whole lane finds no operating point by Newton iteration or stepping, although each half does. The bench falls back to a 300 ns transient operating point, from which the ff lane locks late: it makes no error but compares 233 bits against the 254 of the row. The ff bit count stays open in signoff/pending until this is mended.

Block figures from the `make codes` sweep (signoff sim at tt and ss):

| Figure | tt | ss |
|---|---|---|
| Preamplifier -3 dB bandwidth with pad | 1.98 GHz | 1.61 GHz |
| Preamplifier transimpedance at DC | 260 ohm | 302 ohm |
| Preamplifier output at 1 GHz, 0.75 mA in the line | 184 mV | 204 mV |
| Preamplifier power, both halves | 10.2 mW | 9.1 mW |
| Preamplifier smallest Vds - Vdsat | 153 mV | 85 mV |
| Slicer trim LSB | 4.98 mV | 3.29 mV |
| Slicer trim range | +-154 mV | +-102 mV |
| Slicer decision time, 5 mV input | 180 ps | 220 ps |

Rows and parts that are not met or not built yet stand in signoff/pending with their reasons, and `make check` prints that list. The largest open items are the lane at ff, the slow-corner duty-cycle loss in the deskew line, the model, the logic and the preamplifier layout.

The channel plot comes from an AC run of the channel model (tools/plot_channel.py). The eye comes from the lane bench at tt with the committed codes (`make lane`, schematic), drawn by tools/plot_eye.py.

![Channel loss and far-end coupling](doc/img/channel_loss.png)

![Eye at the slicer input at tt](doc/img/eye_tt.png)

## Commands

Two commands serve most work. The first runs the transistor lane at the typical corner and prints its figures. The second is the project's test command, which CI calls: it runs the unit tests, then `signoff run` on every configuration in signoff/, then prints the open rows.

```
make lane          # signoff sim signoff/reef.toml lane --corner tt
make check         # unit tests, signoff run, pending list
```

`make bench BENCH=deskew CORNER=ss` runs one bench at one corner. `make codes` repeats the sweep that finds the deskew and trim codes of the lane bench, `make cells` rewrites the generated netlists (deskew, div4, demux4 and the demux bench) from their generators in tools/, and `make plots` redraws the PNG plots.

## Tools

The project needs these tools on the PATH: ngspice 45, Python 3 with NumPy and pytest, GNU make, and `signoff`, the sign-off command installed on this machine. `signoff run` judges every row of signoff/reef.limits.toml (a locked copy of the specification's rows) at the tt, ss and ff corners. Only SIGNOFF PASS, its last line, means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, the list of rows and parts that are not met or not built yet, with the reason for each.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit for each leaf cell, and the levels lane.spice and clkslice.spice |
| benches/ | ngspice decks, the lane bench and the channel model |
| tools/ | the channel fit and check, the code sweep and the plot scripts |
| tests/ | unit tests of the measurements and the channel |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | architecture, design review table, design notes, plots |
