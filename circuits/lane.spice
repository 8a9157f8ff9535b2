.subckt lane pad_data clk_dist ibias d0 d1 d2 d3 d4 d5 d6
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 div_reset
+ w0 w1 w2 w3 w4 w5 w6 w7 word_clk vdd vss

* FRONT END
xpad pad_data vdd vss pad
xreplica ref vdd vss replica
xpreamp pad_data ref outp outn ibias vdd vss preamp
cwire_outp outp vss 15f   $ estimated wire, preamp to both slicers
cwire_outn outn vss 15f   $ estimated wire, preamp to both slicers

* CLOCK
xdeskew clk_dist clk_skewed d0 d1 d2 d3 d4 d5 d6 vdd vss deskew
cwire_skewed clk_skewed vss 5f   $ estimated wire, deskew to clkbuf
xclkbuf clk_skewed clk clkb vdd vss clkbuf
cwire_clk clk vss 20f     $ estimated wire, clkbuf to slicer, divider and demux
cwire_clkb clkb vss 20f   $ estimated wire, clkbuf to slicer and demux

* SLICERS
xslicer_even outp outn clk q_even qb_even te0 te1 te2 te3 te4 te5 vdd vss slicer
xslicer_odd outp outn clkb q_odd qb_odd to0 to1 to2 to3 to4 to5 vdd vss slicer

* DEMULTIPLEXERS
xdiv clk div_reset div2 word_clk load vdd vss div4
* The CLKB demultiplexer loads half a period ahead, so its bits are the earlier of each pair.
xdemux_odd q_odd clkb load w0 w2 w4 w6 vdd vss demux4
xdemux_even q_even clk load w1 w3 w5 w7 vdd vss demux4
.ends lane
