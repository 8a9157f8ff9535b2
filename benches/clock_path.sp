Clock path from the far-end driver through the channel to the slicer clocks, start-up and CLK high time

.include ../circuits/clkslice.spice
.include channel.spice

.param offset=0.01
.param start=2n
.param tstop=42n
.csparam start={start}
.csparam tstop={tstop}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ibias vdd ibias 100u

* FORWARDED CLOCK
* The driver rests at its mean level, VDD/2 plus the offset, through the operating point. At
* start it makes a half edge to its high level and then runs at 1 GHz, 200 mV, 60 ps edges.
vmean drive_mean 0 {vdd/2+offset}
vfirst drive_first drive_mean pwl(0 0 {start} 0 {start+30p} 0.1)
vclock drive drive_first pulse(0 -0.2 {start+500p} 60p 60p 440p 1n)
rdrive drive clock_near 40

* CHANNEL
* The neighbours are quiet, driven at VDD/2 through 40 ohm and terminated at the far end.
rquiet_left mid quiet_left_near 40
rquiet_right mid quiet_right_near 40
xchannel quiet_left_near clock_near quiet_right_near quiet_left_far pad_clk quiet_right_far 0 channel3
rterm_left quiet_left_far mid 45
cterm_left quiet_left_far 0 200f
rterm_right quiet_right_far mid 45
cterm_right quiet_right_far 0 200f

* CLOCK SLICE
vreset logic_reset 0 pwl(0 {vdd} 5n {vdd} 5.06n 0)
xslice pad_clk ibias clk_dist logic_clk logic_reset clock_present vdd 0 clkslice
cwire_logic logic_clk 0 20f $ estimated load, logic clock tree input
cload_present clock_present 0 5f $ estimated load, logic input

* LANE CLOCK PATHS
* Four lanes at deskew codes 0, 42, 85 and 127 hang on clk_dist, so every code starts from the
* same DC point. The wire then carries three deskew inputs more than in the slice, which slows
* its far end slightly.
vhigh high 0 {vdd}
vlow low 0 0

xdeskew0 clk_dist skewed0 low low low low low low low vdd 0 deskew
xdeskew42 clk_dist skewed42 low high low high low high low vdd 0 deskew
xdeskew85 clk_dist skewed85 high low high low high low high vdd 0 deskew
xdeskew127 clk_dist skewed127 high high high high high high high vdd 0 deskew

cwire_skewed0 skewed0 0 5f $ estimated wire, deskew to clkbuf
cwire_skewed42 skewed42 0 5f $ estimated wire, deskew to clkbuf
cwire_skewed85 skewed85 0 5f $ estimated wire, deskew to clkbuf
cwire_skewed127 skewed127 0 5f $ estimated wire, deskew to clkbuf

xclkbuf0 skewed0 clk0 clkb0 vdd 0 clkbuf
xclkbuf42 skewed42 clk42 clkb42 vdd 0 clkbuf
xclkbuf85 skewed85 clk85 clkb85 vdd 0 clkbuf
xclkbuf127 skewed127 clk127 clkb127 vdd 0 clkbuf

* Estimated wire and load: even slicer, div4 and even demux4 on CLK, odd slicer and odd demux4 on CLKB
cclk0 clk0 0 80f
cclk42 clk42 0 80f
cclk85 clk85 0 80f
cclk127 clk127 0 80f
cclkb0 clkb0 0 60f
cclkb42 clkb42 0 60f
cclkb85 clkb85 0 60f
cclkb127 clkb127 0 60f

.control
set num_threads=1

* The transient operating point is turned off, so each run starts from a true DC point.
optran 1 1 1 0 1n 0

let offsets = vector(2)
let offsets[0] = 0.01
let offsets[1] = -0.01
let codes = vector(4)
let codes[0] = 0
let codes[1] = 42
let codes[2] = 85
let codes[3] = 127
let ncycles = 38
let nfinal = 5
let high = vector(8)
let settle = vector(8)
let skew = vector(8)
let dist_duty = vector(2)
let word_period = vector(2)
let present_end = vector(2)
let failures = 0

let n = 0
while n < 2
  let off = offsets[n]
  alterparam offset = $&off
  reset
  tran 2p $&tstop 0 20p
  let vh = v(vdd)[0]/2

  * First clock edge at the pad
  let level = vh + off + 0.02
  let tpad = -1
  meas tran tpad when v(pad_clk)=$&level rise=1
  if tpad < 0
    let failures = failures + 1
    break
  end

  let s = 0
  while s < 4
    let code = codes[s]

    * EDGES
    * Every CLK cycle from the first edge on
    let rises = vector(ncycles)
    let falls = vector(ncycles)
    let t0 = tpad
    let k = 0
    while k < ncycles
      let tr = -1
      let tf = -1
      meas tran tr when v(clk$&code)=$&vh rise=1 from=$&t0
      meas tran tf when v(clk$&code)=$&vh fall=1 from=$&tr
      if tr < 0 | tf < 0
        let failures = failures + 1
        break
      end
      let rises[k] = tr
      let falls[k] = tf
      let t0 = tf
      let k = k + 1
    end
    if k < ncycles
      break
    end

    * FINAL PHASE AND HIGH TIME
    * Phase is the rise time less whole periods, the final values are means of the last cycles.
    let phase = rises - 1n*vector(ncycles)
    let widths = falls - rises
    let phase_final = mean(phase[ncycles - nfinal, ncycles - 1])
    let width_final = mean(widths[ncycles - nfinal, ncycles - 1])
    let high[4*n + s] = 1e12*width_final

    * SETTLING
    * From the first pad edge to the first cycle after which phase stays within 5 ps and high
    * time within 10 ps (1 % duty cycle) of their final values
    let last_bad = -1
    let k = 0
    while k < ncycles
      if abs(phase[k] - phase_final) > 5p | abs(widths[k] - width_final) > 10p
        let last_bad = k
      end
      let k = k + 1
    end
    if last_bad > ncycles - nfinal - 2
      let failures = failures + 1
    end
    let settle[4*n + s] = 1e9*(rises[last_bad + 1] - tpad)

    * CLK/CLKB SKEW
    * CLKB falls with CLK rising and rises with CLK falling, last cycle
    let tclk_rise = rises[ncycles - 2]
    let tclk_fall = falls[ncycles - 2]
    let tb_fall = -1
    let tb_rise = -1
    let begin = tclk_rise - 200p
    meas tran tb_fall when v(clkb$&code)=$&vh fall=1 from=$&begin
    let begin = tclk_fall - 200p
    meas tran tb_rise when v(clkb$&code)=$&vh rise=1 from=$&begin
    if tb_fall < 0 | tb_rise < 0
      let failures = failures + 1
    end
    let skew_fall = abs(tb_fall - tclk_rise)
    let skew_rise = abs(tb_rise - tclk_fall)
    let skew[4*n + s] = 1e12*skew_fall
    if skew_rise > skew_fall
      let skew[4*n + s] = 1e12*skew_rise
    end
    let s = s + 1
  end

  * DISTRIBUTION AND LOGIC CLOCK
  let begin = tstop - 8n
  let tr = -1
  let tf = -1
  let tnext = -1
  meas tran tr when v(clk_dist)=$&vh rise=1 from=$&begin
  meas tran tf when v(clk_dist)=$&vh fall=1 from=$&tr
  meas tran tnext when v(clk_dist)=$&vh rise=1 from=$&tf
  let wr1 = -1
  let wr2 = -1
  meas tran wr1 when v(logic_clk)=$&vh rise=1 from=$&begin
  meas tran wr2 when v(logic_clk)=$&vh rise=2 from=$&begin
  if tr < 0 | tf < 0 | tnext < 0 | wr1 < 0 | wr2 < 0
    let failures = failures + 1
  end
  let dist_duty[n] = 100*(tf - tr)/(tnext - tr)
  let word_period[n] = (wr2 - wr1)*1e9
  let present_end[n] = v(clock_present)[length(v(clock_present)) - 1]
  let n = n + 1
end

if failures > 0
  echo "error: $&failures measurements with a missing clock edge or a lane still settling at the end"
  quit 1
end

* SUMMARY
let clk_high_ps_min = vecmin(high)
let clk_high_ps_max = vecmax(high)
let settle_ns = vecmax(settle)
let clk_skew_ps = vecmax(skew)
echo "clk_high_ps_min = $&clk_high_ps_min"
echo "clk_high_ps_max = $&clk_high_ps_max"
echo "settle_ns = $&settle_ns"
echo "clk_skew_ps = $&clk_skew_ps"
let s = 0
while s < 4
  let code = codes[s]
  let h = high[s]
  echo "clk_high_ps_plus_code$&code = $&h"
  let h = high[4 + s]
  echo "clk_high_ps_minus_code$&code = $&h"
  let t = settle[s]
  echo "settle_ns_plus_code$&code = $&t"
  let t = settle[4 + s]
  echo "settle_ns_minus_code$&code = $&t"
  let s = s + 1
end
let d = dist_duty[0]
echo "dist_duty_pct_plus = $&d"
let d = dist_duty[1]
echo "dist_duty_pct_minus = $&d"
let w = word_period[0]
echo "logic_clk_period_ns = $&w"
let p = vecmin(present_end)
echo "clock_present_v = $&p"
rusage cputime
.endc
.end
