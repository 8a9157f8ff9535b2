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

RESULTS_TABLE

## Commands

Two commands serve most work. The first runs the transistor lane at the typical corner and prints its figures. The second is the project's test command, which CI calls: it runs the unit tests, then `signoff run` on every configuration in signoff/, then prints the open rows.

```
make lane          # signoff sim signoff/reef.toml lane --corner tt
make check         # unit tests, signoff run, pending list
```

`make bench BENCH=deskew CORNER=ss` runs one bench at one corner. `make codes` repeats the sweep that finds the deskew and trim codes of the lane bench, and `make plots` redraws the PNG plots.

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
