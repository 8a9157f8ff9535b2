Clock slice and one lane clock path at their DC operating point with the forwarded clock absent

.include ../circuits/clkslice.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 100u

* FORWARDED CLOCK
* The far-end driver rests at its mean level behind 40 ohm, and the trace adds 5 ohm.
vclk drive 0 {vdd/2}
rdrv drive trace 40
rtrace trace pad_clk 5

* CLOCK SLICE
vreset logic_reset 0 {vdd}
xslice pad_clk ibias clk_dist logic_clk logic_reset clock_present vdd 0 clkslice
cwire_logic logic_clk 0 20f $ estimated load, logic clock tree input
cload_present clock_present 0 5f $ estimated load, logic input

* LANE CLOCK PATH
* Deskew code 127, the longest line.
vcode code 0 {vdd}
xdeskew clk_dist skewed code code code code code code code vdd 0 deskew
cwire_skewed skewed 0 5f $ estimated wire, deskew to clkbuf
xclkbuf skewed clk clkb vdd 0 clkbuf
cwire_clk clk 0 20f $ estimated wire, clkbuf to slicer, divider and demux
cwire_clkb clkb 0 20f $ estimated wire, clkbuf to slicer and demux
cload_clk clk 0 60f $ estimated load, even slicer, div4 and even demux4 clock inputs
cload_clkb clkb 0 40f $ estimated load, odd slicer and odd demux4 clock inputs

.options noinit
.control
set num_threads=1

* The transient operating point is turned off, so the run stops unless it finds a true DC
* point. Gmin and source stepping stay on because the clock preamplifier and its replica find
* no point by Newton alone at any corner.
optran 1 1 1 0 1n 0
op
if length(v(clk_dist)) < 1
  echo "error: no operating point"
  quit 1
end

* LEVELS
* Distance from the nearer rail, in percent of the supply
let supply = v(vdd)
let receiver = v(xslice.clk_near)
let dist = v(clk_dist)
let present = v(clock_present)
let pad = v(pad_clk)
let preamp_out = v(xslice.outp)
let clk_level = v(clk)
let clkb_level = v(clkb)
let receiver_rail_pct = 100*abs(supply/2 - abs(receiver - supply/2))/supply
let dist_rail_pct = 100*abs(supply/2 - abs(dist - supply/2))/supply
let clk_rail_pct = 100*abs(supply/2 - abs(clk_level - supply/2))/supply
let clkb_rail_pct = 100*abs(supply/2 - abs(clkb_level - supply/2))/supply
let present_pct = 100*abs(present)/supply
let supply_ma = -1e3*i(vdd)

echo "pad_clk_v = $&pad"
echo "preamp_outp_v = $&preamp_out"
echo "clkrx_out_v = $&receiver"
echo "clk_dist_v = $&dist"
echo "clock_present_v = $&present"
echo "clk_v = $&clk_level"
echo "clkb_v = $&clkb_level"
echo "clkrx_out_rail_pct = $&receiver_rail_pct"
echo "clk_dist_rail_pct = $&dist_rail_pct"
echo "clk_rail_pct = $&clk_rail_pct"
echo "clkb_rail_pct = $&clkb_rail_pct"
echo "clock_present_pct = $&present_pct"
echo "supply_ma = $&supply_ma"
.endc
.end
