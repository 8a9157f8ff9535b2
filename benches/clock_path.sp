Clock path from the far-end driver through the channel to the slicer clocks, start-up and CLK high time

.include ../circuits/clkslice.spice
.include channel.spice

.param offset=0.01
.param start=2n
.param tstop=39n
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
* Two lanes hang on clk_dist, so both start from the same DC point. The first run has the level
* at +10 mV with codes 0 and 127, the second -10 mV with codes 42 and 85. The wire then carries
* one deskew input more than in the slice, which slows its far end slightly.
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=1 b6=1
va0 a0 0 {vdd*a0}
va1 a1 0 {vdd*a1}
va2 a2 0 {vdd*a2}
va3 a3 0 {vdd*a3}
va4 a4 0 {vdd*a4}
va5 a5 0 {vdd*a5}
va6 a6 0 {vdd*a6}
vb0 b0 0 {vdd*b0}
vb1 b1 0 {vdd*b1}
vb2 b2 0 {vdd*b2}
vb3 b3 0 {vdd*b3}
vb4 b4 0 {vdd*b4}
vb5 b5 0 {vdd*b5}
vb6 b6 0 {vdd*b6}

xdeskew_a clk_dist skewed_a a0 a1 a2 a3 a4 a5 a6 vdd 0 deskew
xdeskew_b clk_dist skewed_b b0 b1 b2 b3 b4 b5 b6 vdd 0 deskew
cwire_skewed_a skewed_a 0 5f $ estimated wire, deskew to clkbuf
cwire_skewed_b skewed_b 0 5f $ estimated wire, deskew to clkbuf
xclkbuf_a skewed_a clk_a clkb_a vdd 0 clkbuf
xclkbuf_b skewed_b clk_b clkb_b vdd 0 clkbuf

* Estimated wire and load: even slicer, div4 and even demux4 on CLK, odd slicer and odd demux4 on CLKB
cclk_a clk_a 0 80f
cclk_b clk_b 0 80f
cclkb_a clkb_a 0 60f
cclkb_b clkb_b 0 60f

* KLU cuts the run time by about a quarter against the default sparse solver. The log holds no
* initial solution, and only the nodes that the measures read are kept.
.options klu noinit
.save v(vdd) v(pad_clk) v(clk_dist) v(logic_clk) v(clock_present) v(clk_a) v(clkb_a) v(clk_b) v(clkb_b)

.control
set num_threads=1

* The transient operating point is turned off, so each run starts from a true DC point.
optran 1 1 1 0 1n 0

let offsets = vector(2)
let offsets[0] = 0.01
let offsets[1] = -0.01
let codes = vector(4)
let codes[0] = 0
let codes[1] = 127
let codes[2] = 42
let codes[3] = 85
let maxcycles = 40
let nfinal = 5
let high = vector(4)
let settle = vector(4)
let skew = vector(4)
let dist_duty = vector(2)
let word_period = vector(2)
let present_end = vector(2)
let failures = 0

let n = 0
while n < 2
  let off = offsets[n]

  * The deck's own parameters are those of the first run, so only the second reloads the circuit.
  if n = 1
    alterparam offset = $&off
    alterparam a1 = 1
    alterparam a3 = 1
    alterparam a5 = 1
    alterparam b1 = 0
    alterparam b3 = 0
    alterparam b5 = 0
    reset
  end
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
  while s < 2
    let code = codes[2*n + s]
    if s = 0
      set lane = a
    else
      set lane = b
    end

    * EDGES
    * Every CLK cycle from the first edge on, until 1.2 ns before the end of the run
    let rises = vector(maxcycles)
    let falls = vector(maxcycles)
    let t0 = tpad
    let last = tstop - 1.2n
    let k = 0
    while k < maxcycles
      let trise = -1
      let tf = -1
      meas tran trise when v(clk_$lane)=$&vh rise=1 from=$&t0 to=$&last
      if trise < 0
        break
      end
      meas tran tf when v(clk_$lane)=$&vh fall=1 from=$&trise
      if tf < 0
        let failures = failures + 1
        break
      end
      let rises[k] = trise
      let falls[k] = tf
      let t0 = tf
      let k = k + 1
    end
    let ncycles = k
    if ncycles < 2*nfinal
      echo "error: code $&code gives $&ncycles CLK cycles"
      let failures = failures + 1
      break
    end

    * FINAL PHASE AND HIGH TIME
    * Phase is the rise time less whole periods, the final values are means of the last cycles.
    let phase = rises[0, ncycles - 1] - 1n*vector(ncycles)
    let widths = falls[0, ncycles - 1] - rises[0, ncycles - 1]
    let phase_final = mean(phase[ncycles - nfinal, ncycles - 1])
    let width_final = mean(widths[ncycles - nfinal, ncycles - 1])
    let high[2*n + s] = 1e12*width_final

    * SETTLING
    * From the first pad edge to the first cycle after which phase stays within 5 ps and high
    * time within 10 ps (1 % duty cycle) of their final values. A lane still outside them in the
    * cycle before the final ones has not settled within the run.
    let last_bad = -1
    let k = 0
    while k < ncycles
      if abs(phase[k] - phase_final) > 5p | abs(widths[k] - width_final) > 10p
        let last_bad = k
      end
      let k = k + 1
    end
    if last_bad > ncycles - nfinal - 2
      echo "error: code $&code still settling at the end of the run"
      let failures = failures + 1
    end
    let settle[2*n + s] = 1e9*(rises[last_bad + 1] - tpad)

    * CLK/CLKB SKEW
    * CLKB falls with CLK rising and rises with CLK falling, last cycle
    let tclk_rise = rises[ncycles - 2]
    let tclk_fall = falls[ncycles - 2]
    let tb_fall = -1
    let tb_rise = -1
    let begin = tclk_rise - 200p
    meas tran tb_fall when v(clkb_$lane)=$&vh fall=1 from=$&begin
    let begin = tclk_fall - 200p
    meas tran tb_rise when v(clkb_$lane)=$&vh rise=1 from=$&begin
    if tb_fall < 0 | tb_rise < 0
      let failures = failures + 1
    end
    let skew_fall = abs(tb_fall - tclk_rise)
    let skew_rise = abs(tb_rise - tclk_fall)
    let skew[2*n + s] = 1e12*skew_fall
    if skew_rise > skew_fall
      let skew[2*n + s] = 1e12*skew_rise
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
  let t = settle[s]
  if s < 2
    echo "clk_high_ps_plus_code$&code = $&h"
    echo "settle_ns_plus_code$&code = $&t"
  else
    echo "clk_high_ps_minus_code$&code = $&h"
    echo "settle_ns_minus_code$&code = $&t"
  end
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
