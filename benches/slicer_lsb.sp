slicer trim step and range behind the front end, both slicers

* SUPPLIES
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 100u

* LINE
* The far-end driver idles at VDD/2 behind 40 ohm, and the trace adds 5 ohm. Inull moves the line
* current to find a threshold. A trial holds one current until the even slicer has decided at
* 0.8 ns and then another for the odd slicer's decision at 2.3 ns, so that one run serves both.
* The front end has not fully settled after that step, so a threshold is the slicer input read
* at the clock edge, not the current times the transimpedance. The trim step depends on the
* source that drives the slicer, so it is measured here rather than behind a resistor.
Vline line 0 dc {vdd/2}
Rdriver line trace 40
Rtrace trace in 5
Inull 0 in pwl(0 0 1.3n 0 1.4n 0)

* FRONT END
Xpad in vdd 0 pad
Xreplica ref vdd 0 replica
Xpreamp in ref outp outn ibias vdd 0 preamp
Cwire_outp outp 0 15f  ; estimated wire, preamplifier to both slicers
Cwire_outn outn 0 15f

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 0.5n 60p 60p 440p 1n)
Xrclk clk_src clk_in 0 sky130_fd_pr__res_high_po w=0.69 l=2.2 mult=1 m=1  ; 1 kohm, the deskew line's last stage
Cclk_in clk_in 0 5f  ; estimated wire
Xclkbuf clk_in clk clkb vdd 0 clkbuf
Cclk clk 0 23f   ; estimated wire and div4 clock input
Cclkb clkb 0 20f  ; estimated wire

* TRIM CODES
Veven0 te0 0 0
Veven1 te1 0 0
Veven2 te2 0 0
Veven3 te3 0 0
Veven4 te4 0 0
Veven5 te5 0 0
Vodd0 to0 0 0
Vodd1 to1 0 0
Vodd2 to2 0 0
Vodd3 to3 0 0
Vodd4 to4 0 0
Vodd5 to5 0 0

* SLICERS
Xslicer_even outp outn clk q_even qb_even te0 te1 te2 te3 te4 te5 vdd 0 slicer
Xslicer_odd outp outn clkb q_odd qb_odd to0 to1 to2 to3 to4 to5 vdd 0 slicer

* LOADS
* The demux4 inputs are estimated capacitances. The q load does not reach the threshold, and two
* demux4 copies would double the run time of every mismatch sample.
Cq_even q_even 0 8f  ; demux4 input and wire
Cq_odd q_odd 0 8f
Cqb_even qb_even 0 5f
Cqb_odd qb_odd 0 5f

.options noinit
.control
set num_threads=1

* IDLE OUTPUT AND TRANSIMPEDANCE
* Each trial starts from its own DC operating point. The transimpedance only scales the search
* windows.
op
let idle_mv = 1000 * (v(outp) - v(outn))
set supply = "$&v(vdd)"
set idle = "$&idle_mv"
destroy all
alter @Inull[pwl] = [ 0 100u 1.3n 100u 1.4n 100u ]
op
let step_mv = 1000 * (v(outp) - v(outn))
set step_output = "$&step_mv"
destroy all
let idle_mv = $idle
let transimpedance = 1e-3 * ($step_output - idle_mv) / 100e-6
if abs(transimpedance) lt 10
  echo "slicer_trim: the front end gives no output for a line current"
  quit 1
end
let half = $supply / 2
echo idle_mv = $&idle_mv
echo transimpedance_ohm = $&transimpedance

* THRESHOLDS
* Bisection on the line current at codes 0, +31 and -31, on both slicers at once. A slicer
* decides one when its input is above its threshold.
let codes = vector(2)
let current_lo = vector(2)
let current_hi = vector(2)
let current = vector(2)
let one = vector(2)
let input_mv = vector(2)
let input_lo = vector(2)
let input_hi = vector(2)
let seen_lo = vector(2)
let seen_hi = vector(2)
let threshold_0 = vector(2)
let threshold_p31 = vector(2)
let threshold_m31 = vector(2)
let found = 1
let early = 0.2 * $supply
let trial = 0
while trial lt 21
  if trial eq 0
    let codes = 0 * codes
    let current_lo = 0 * current_lo - 0.15 / abs(transimpedance)
    let current_hi = 0 * current_hi + 0.15 / abs(transimpedance)
  end
  if trial eq 7
    let codes = 0 * codes + 31
    let current_lo = 0 * current_lo - 0.05 / transimpedance
    let current_hi = 0 * current_hi + 0.25 / transimpedance
  end
  if trial eq 14
    let codes = 0 * codes - 31
    let current_lo = 0 * current_lo - 0.25 / transimpedance
    let current_hi = 0 * current_hi + 0.05 / transimpedance
  end
  if trial % 7 eq 0
    let seen_lo = 0 * seen_lo
    let seen_hi = 0 * seen_hi
  end
  let current = (current_lo + current_hi) / 2

  * apply the codes and the currents
  let index = 0
  foreach side even odd
    let rest = abs(codes[index])
    foreach bit 0 1 2 3 4
      let level = (rest % 2) * $supply
      alter v$side$bit dc = $&level
      let rest = floor(rest / 2)
    end
    let level = (codes[index] lt 0) * $supply
    foreach bit 5
      alter v$side$bit dc = $&level
    end
    let index = index + 1
  end
  let current_even = current[0]
  let current_odd = current[1]
  alter @Inull[pwl] = [ 0 $&current_even 1.3n $&current_even 1.4n $&current_odd ]

  * A coarser step than 10 ps moves the threshold of the settling input by several millivolts.
  tran 5p 2.75n 0 10p
  meas tran q_even_level find v(q_even) at=1.65n
  meas tran q_odd_level find v(q_odd) at=2.7n
  meas tran even_p find v(outp) when v(clk)=$&early rise=1
  meas tran even_n find v(outn) when v(clk)=$&early rise=1
  meas tran odd_p find v(outp) when v(clkb)=$&early rise=2
  meas tran odd_n find v(outn) when v(clkb)=$&early rise=2
  let input_mv[0] = 1000 * (even_p - even_n)
  let input_mv[1] = 1000 * (odd_p - odd_n)
  let one[0] = q_even_level gt half
  let one[1] = q_odd_level gt half
  destroy all

  let index = 0
  while index lt 2
    if one[index] eq (transimpedance gt 0)
      let current_hi[index] = current[index]
      let input_hi[index] = input_mv[index]
      let seen_hi[index] = 1
    else
      let current_lo[index] = current[index]
      let input_lo[index] = input_mv[index]
      let seen_lo[index] = 1
    end
    let index = index + 1
  end
  if trial % 7 eq 6
    let found = found * seen_lo[0] * seen_hi[0] * seen_lo[1] * seen_hi[1]
  end
  if trial eq 6
    let threshold_0 = (input_lo + input_hi) / 2
  end
  if trial eq 13
    let threshold_p31 = (input_lo + input_hi) / 2
  end
  if trial eq 20
    let threshold_m31 = (input_lo + input_hi) / 2
  end
  let trial = trial + 1
end
if found eq 0
  echo "slicer_lsb: a threshold lies outside its search window"
  quit 1
end

* RESULTS
* The step is the average over all 62 codes, and each range is taken from code 0.
let lsb = (threshold_p31 - threshold_m31) / 62
let range_pos = threshold_p31 - threshold_0
let range_neg = threshold_0 - threshold_m31
let trim_lsb_even_mv = lsb[0]
let trim_lsb_odd_mv = lsb[1]
let trim_lsb_mv = lsb[0]
if lsb[1] gt lsb[0]
  let trim_lsb_mv = lsb[1]
end
let trim_range_mv = range_pos[0]
let index = 0
while index lt 2
  if range_pos[index] lt trim_range_mv
    let trim_range_mv = range_pos[index]
  end
  if range_neg[index] lt trim_range_mv
    let trim_range_mv = range_neg[index]
  end
  let index = index + 1
end
echo trim_lsb_even_mv = $&trim_lsb_even_mv
echo trim_lsb_odd_mv = $&trim_lsb_odd_mv
echo trim_lsb_mv = $&trim_lsb_mv
echo trim_range_mv = $&trim_range_mv
.endc

.end
