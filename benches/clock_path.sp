Clock path from the pad to the slicer clocks, CLK high time with the line level off VDD/2

.include ../circuits/clkslice.spice

.param offset=0.01
.param t1=106n
.param t2=118n
.param t3=130n
.param tstop=142n
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam tstop={tstop}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 100u

* FORWARDED CLOCK
* The far-end driver swings 200 mV about VDD/2 plus offset, behind 40 ohm, and the trace adds 5 ohm.
vclk drive 0 pulse({vdd/2+offset-0.1} {vdd/2+offset+0.1} 0.2n 60p 60p 440p 1n)
rdrv drive trace 40
rtrace trace pad_clk 5

* CLOCK SLICE
* The divider is held for 20 ns and then runs, so its load on the receiver is live.
vreset logic_reset 0 pwl(0 {vdd} 20n {vdd} 20.06n 0)
xslice pad_clk ibias clk_dist logic_clk logic_reset vdd 0 clkslice
cwire_logic logic_clk 0 20f $ estimated load, logic clock tree input

* DESKEW CODE
* Codes 0, 42, 85 and 127 from 0, t1, t2 and t3. The even bits are 0, 0, 1, 1 and the odd bits 0, 1, 0, 1.
vd0 d0 0 pwl(0 0 {t2} 0 {t2+60p} {vdd})
vd2 d2 0 pwl(0 0 {t2} 0 {t2+60p} {vdd})
vd4 d4 0 pwl(0 0 {t2} 0 {t2+60p} {vdd})
vd6 d6 0 pwl(0 0 {t2} 0 {t2+60p} {vdd})
vd1 d1 0 pwl(0 0 {t1} 0 {t1+60p} {vdd} {t2} {vdd} {t2+60p} 0 {t3} 0 {t3+60p} {vdd})
vd3 d3 0 pwl(0 0 {t1} 0 {t1+60p} {vdd} {t2} {vdd} {t2+60p} 0 {t3} 0 {t3+60p} {vdd})
vd5 d5 0 pwl(0 0 {t1} 0 {t1+60p} {vdd} {t2} {vdd} {t2+60p} 0 {t3} 0 {t3+60p} {vdd})

* LANE CLOCK PATH
xdeskew clk_dist skewed d0 d1 d2 d3 d4 d5 d6 vdd 0 deskew
cwire_skewed skewed 0 5f $ estimated wire, deskew to clkbuf
xclkbuf skewed clk clkb vdd 0 clkbuf
cwire_clk clk 0 20f $ estimated wire, clkbuf to slicer, divider and demux
cwire_clkb clkb 0 20f $ estimated wire, clkbuf to slicer and demux
cload_clk clk 0 60f $ estimated load, even slicer, div4 and even demux4 clock inputs
cload_clkb clkb 0 40f $ estimated load, odd slicer and odd demux4 clock inputs

.control
set num_threads=1

* CASES
* Line level +10 mV and -10 mV, each with the four codes in turn
let offsets = vector(2)
let offsets[0] = 0.01
let offsets[1] = -0.01
let starts = vector(4)
let starts[0] = 100n
let starts[1] = t1 + 6n
let starts[2] = t2 + 6n
let starts[3] = t3 + 6n
let ncycles = 5
let high = vector(8)
let dist_duty = vector(2)
let word_period = vector(2)
let failures = 0

let n = 0
while n < 2
  let off = offsets[n]
  alterparam offset = $&off
  reset
  tran 5p $&tstop
  let vh = v(vdd)[0]/2

  * CLK high time, mean of whole cycles in each code slot
  let s = 0
  while s < 4
    let t0 = starts[s]
    let hsum = 0
    let k = 0
    while k < ncycles
      let tr = -1
      let tf = -1
      meas tran tr when v(clk)=$&vh rise=1 from=$&t0
      meas tran tf when v(clk)=$&vh fall=1 from=$&tr
      if tr < 0 | tf < 0
        let failures = failures + 1
        break
      end
      let hsum = hsum + (tf - tr)
      let t0 = tf
      let k = k + 1
    end
    let high[4*n + s] = 1e12*hsum/ncycles
    let s = s + 1
  end

  * Duty cycle on clk_dist and the word clock period, both over the first slot
  let tr = -1
  let tf = -1
  let tnext = -1
  meas tran tr when v(clk_dist)=$&vh rise=1 from=100n
  meas tran tf when v(clk_dist)=$&vh fall=1 from=$&tr
  meas tran tnext when v(clk_dist)=$&vh rise=1 from=$&tf
  let wr1 = -1
  let wr2 = -1
  meas tran wr1 when v(logic_clk)=$&vh rise=1 from=90n
  meas tran wr2 when v(logic_clk)=$&vh rise=2 from=90n
  if tr < 0 | tf < 0 | tnext < 0 | wr1 < 0 | wr2 < 0
    let failures = failures + 1
  end
  let dist_duty[n] = 100*(tf - tr)/(tnext - tr)
  let word_period[n] = (wr2 - wr1)*1e9
  let n = n + 1
end

if failures > 0
  echo "error: $&failures measurements with a missing clock edge"
  quit 1
end

* SUMMARY
let clk_high_ps_min = vecmin(high)
let clk_high_ps_max = vecmax(high)
echo "clk_high_ps_min = $&clk_high_ps_min"
echo "clk_high_ps_max = $&clk_high_ps_max"
let h = high[0]
echo "clk_high_ps_plus_code0 = $&h"
let h = high[1]
echo "clk_high_ps_plus_code42 = $&h"
let h = high[2]
echo "clk_high_ps_plus_code85 = $&h"
let h = high[3]
echo "clk_high_ps_plus_code127 = $&h"
let h = high[4]
echo "clk_high_ps_minus_code0 = $&h"
let h = high[5]
echo "clk_high_ps_minus_code42 = $&h"
let h = high[6]
echo "clk_high_ps_minus_code85 = $&h"
let h = high[7]
echo "clk_high_ps_minus_code127 = $&h"
let d = dist_duty[0]
echo "dist_duty_pct_plus = $&d"
let d = dist_duty[1]
echo "dist_duty_pct_minus = $&d"
let w = word_period[0]
echo "logic_clk_period_ns = $&w"
.endc
.end
