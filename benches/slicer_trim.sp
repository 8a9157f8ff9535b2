slicer trim: offset trim search of both slicers behind the front end

* SUPPLIES
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 100u

* LINE
* The far-end driver idles at VDD/2 behind 40 ohm, and the trace adds 5 ohm. Inull moves the line
* current to find a threshold. A trial holds one current until the even slicer has decided at
* 0.8 ns and then another for the odd slicer's decision at 2.3 ns, so that one run serves both.
* The front end has not fully settled after that step, so a threshold is the slicer input read
* at the clock edge, not the current times the transimpedance.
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

* With the default sparse solver some mismatch samples crawl through every trial at a tiny step
* (one sample of the draw with seed 424242 took over 10 minutes against 55 s with KLU).
.options noinit klu
.control
set num_threads=1

* A zero step leaves out ngspice's transient operating point.
optran 1 1 1 0 1n 0
save v(vdd) v(outp) v(outn) v(clk) v(clkb) v(q_even) v(q_odd)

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

* TRIALS
* One loop serves three searches, each on both slicers at once:
*   trials 0 to 11   the trim search of the logic at the idle input
*   trials 12 to 17  untrimmed thresholds, code 0 on both slicers
*   trials 18 to 23  thresholds at the trained codes
* The trim search follows the logic (rtl/reef_trim.sv) step for step. s_low is the smallest signed
* code whose ones density is at most 1/2 + 1/8, found between -31 and +32, and s_high the largest
* whose density is at least 1/2 - 1/8, found between -32 and +31. An end value means that no code
* was found, and the logic then fails. With a static input every decision is the same, so a single
* decision a slicer gives the density of a trial. A threshold is found by bisection on the line
* current, and a slicer decides one when its input is above it.
let low_lo = vector(2)
let low_hi = vector(2)
let high_lo = vector(2)
let high_hi = vector(2)
let low_lo[0] = -31
let low_lo[1] = -31
let low_hi[0] = 32
let low_hi[1] = 32
let high_lo[0] = -32
let high_lo[1] = -32
let high_hi[0] = 31
let high_hi[1] = 31
let codes = vector(2)
let trained = vector(2)
let current_lo = vector(2)
let current_hi = vector(2)
let current = vector(2)
let one = vector(2)
let input_mv = vector(2)
let input_lo = vector(2)
let input_hi = vector(2)
let seen_lo = vector(2)
let seen_hi = vector(2)
let untrimmed_mv = vector(2)
let trimmed_mv = vector(2)
let untrimmed_seen = vector(2)
let trimmed_seen = vector(2)
let early = 0.2 * $supply

* trials already run
* A trial with the same codes and currents as an earlier one is the same simulation, so its
* decisions and inputs are taken from the earlier one. With a static input the logic's s_high
* search sets exactly the codes of its s_low search, and the first untrimmed trial repeats the
* first trial of the trim search.
let run_code_even = vector(24)
let run_code_odd = vector(24)
let run_current_even = vector(24)
let run_current_odd = vector(24)
let run_one_even = vector(24)
let run_one_odd = vector(24)
let run_input_even = vector(24)
let run_input_odd = vector(24)
let runs = 0

let trial = 0
while trial lt 24

  * codes and currents of this trial
  if trial lt 6
    let codes = floor((low_lo + low_hi) / 2)
  end
  if trial ge 6
    if trial lt 12
      let codes = floor((high_lo + high_hi + 1) / 2)
    end
  end
  if trial eq 12
    let codes = 0 * codes
  end
  if trial eq 18
    let codes = trained
  end
  if trial eq 12
    let current_lo = 0 * current_lo - 0.15 / abs(transimpedance)
    let current_hi = 0 * current_hi + 0.15 / abs(transimpedance)
  end
  if trial eq 18
    let current_lo = 0 * current_lo - 0.02 / abs(transimpedance)
    let current_hi = 0 * current_hi + 0.02 / abs(transimpedance)
  end
  if trial eq 12
    let seen_lo = 0 * seen_lo
    let seen_hi = 0 * seen_hi
  end
  if trial eq 18
    let seen_lo = 0 * seen_lo
    let seen_hi = 0 * seen_hi
  end
  let current = (current_lo + current_hi) / 2
  if trial lt 12
    let current = 0 * current
  end

  * an earlier trial with the same codes and currents
  let earlier = -1
  let past = 0
  while past lt runs
    let same = (run_code_even[past] eq codes[0]) * (run_code_odd[past] eq codes[1])
    let same = same * (run_current_even[past] eq current[0]) * (run_current_odd[past] eq current[1])
    if same
      let earlier = past
    end
    let past = past + 1
  end

  if earlier ge 0
    let one[0] = run_one_even[earlier]
    let one[1] = run_one_odd[earlier]
    let input_mv[0] = run_input_even[earlier]
    let input_mv[1] = run_input_odd[earlier]
  else

    * apply them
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

    * one decision a slicer, the even one at 0.8 ns and the odd one at 2.3 ns
    * The odd slicer is left to its second edge also in the trim search, because at t = 0 it is
    * clocked and its first decision after the DC operating point came out wrong at ss. The time
    * step is capped at 10 ps, since a coarser step moves the threshold of a slowly settling input
    * by several millivolts.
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

    let run_code_even[runs] = codes[0]
    let run_code_odd[runs] = codes[1]
    let run_current_even[runs] = current[0]
    let run_current_odd[runs] = current[1]
    let run_one_even[runs] = one[0]
    let run_one_odd[runs] = one[1]
    let run_input_even[runs] = input_mv[0]
    let run_input_odd[runs] = input_mv[1]
    let runs = runs + 1
  end

  * steps of the searches
  let index = 0
  while index lt 2
    if trial lt 6
      if one[index]
        let low_lo[index] = codes[index] + 1
      else
        let low_hi[index] = codes[index]
      end
    end
    if trial ge 6
      if trial lt 12
        if one[index]
          let high_lo[index] = codes[index]
        else
          let high_hi[index] = codes[index] - 1
        end
      end
    end
    if trial ge 12
      if one[index] eq (transimpedance gt 0)
        let current_hi[index] = current[index]
        let input_hi[index] = input_mv[index]
        let seen_hi[index] = 1
      else
        let current_lo[index] = current[index]
        let input_lo[index] = input_mv[index]
        let seen_lo[index] = 1
      end
    end
    let index = index + 1
  end

  * results at the end of each search
  if trial eq 11
    let found = (low_lo[0] lt 32) * (low_lo[1] lt 32) * (high_lo[0] gt -32) * (high_lo[1] gt -32)
    if found eq 0
      echo "slicer_trim: the trim search of the logic found no code for a slicer"
      quit 1
    end
    * the logic's midpoint, rounded toward zero (+ 0 drops the sign of a zero code)
    let total = low_lo + high_lo
    let trained = floor(abs(total) / 2) * (1 - 2 * (total lt 0)) + 0
  end
  if trial eq 17
    let untrimmed_mv = (input_lo + input_hi) / 2 - idle_mv
    let untrimmed_seen = seen_lo * seen_hi
  end
  if trial eq 23
    let trimmed_mv = (input_lo + input_hi) / 2 - idle_mv
    let trimmed_seen = seen_lo * seen_hi
  end
  let trial = trial + 1
end

* A threshold is found once a trial has fallen on each side of it.
let untrimmed_found = untrimmed_seen[0] * untrimmed_seen[1]
let trimmed_found = trimmed_seen[0] * trimmed_seen[1]

* RESULTS
* Thresholds are referred to the slicer input and taken from the idle output. The share of the trim
* range that the untrimmed offset takes is the trained code over the 31 codes on its side, signed
* like the offset. The trim is linear within a step, so this share is good to one step (3 %), and a
* code at the end of the range is caught by the residual offset.
let residual_mv = trimmed_mv
let s_low_even = low_lo[0]
let s_high_even = high_lo[0]
let s_low_odd = low_lo[1]
let s_high_odd = high_lo[1]
let trained_even = trained[0]
let trained_odd = trained[1]
echo s_low_even = $&s_low_even
echo s_high_even = $&s_high_even
echo s_low_odd = $&s_low_odd
echo s_high_odd = $&s_high_odd
echo trained_even = $&trained_even
echo trained_odd = $&trained_odd

let untrimmed_to_range_pct = -100 * trained[0] / 31
if abs(trained[1]) gt abs(trained[0])
  let untrimmed_to_range_pct = -100 * trained[1] / 31
end
echo untrimmed_to_range_pct = $&untrimmed_to_range_pct

if untrimmed_found
  let untrimmed_even_mv = untrimmed_mv[0]
  let untrimmed_odd_mv = untrimmed_mv[1]
  echo untrimmed_even_mv = $&untrimmed_even_mv
  echo untrimmed_odd_mv = $&untrimmed_odd_mv
else
  echo "slicer_trim: an untrimmed threshold lies beyond 150 mV"
end

if trimmed_found
  let residual_even_mv = residual_mv[0]
  let residual_odd_mv = residual_mv[1]
  let residual_offset_mv = abs(residual_mv[0])
  if abs(residual_mv[1]) gt residual_offset_mv
    let residual_offset_mv = abs(residual_mv[1])
  end
  echo residual_even_mv = $&residual_even_mv
  echo residual_odd_mv = $&residual_odd_mv
  echo residual_offset_mv = $&residual_offset_mv
else
  echo "slicer_trim: a trimmed threshold lies beyond 20 mV, so no residual offset"
  quit 1
end
.endc

.end
