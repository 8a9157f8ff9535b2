slicer memory: static input after an opposite full-swing decision, trim code 0

.param vcm=0.93

* SUPPLIES
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}

* CLOCK
* 1 GHz with 60 ps edges through a bench buffer of kit inverters sized like the stages of clkbuf.
* The lane's clkbuf carries a duty loop that needs up to 28 ns from a DC start at ss, longer than
* the whole bench, and its first cycles would be judged as the slicer's. CLK clocks the slicer
* under test and CLKB the odd slicer beside it, which loads the inputs as in the lane.
Vclk clk_src 0 pulse(0 {vdd} 0.5n 60p 60p 440p 1n)
Xrclk clk_src clk_in 0 sky130_fd_pr__res_high_po w=0.69 l=2.2 mult=1 m=1 ; 1 kohm, the deskew line's last stage
Cclkin clk_in 0 5f  ; estimated wire
Xinput_nmos first clk_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinput_pmos first clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xsecond_nmos second first 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsecond_pmos second first vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xclk1_nmos clk_mid second 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclk1_pmos clk_mid second vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 m=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xclk2_nmos clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 m=1 mult=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xclk2_pmos clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 m=1 mult=1 ad=3.41 as=3.41 pd=24.1 ps=24.1
Xclkb1_nmos clkb_mid first 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclkb1_pmos clkb_mid first vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 m=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xclkb2_nmos clkb clkb_mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xclkb2_pmos clkb clkb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 m=1 mult=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
Cclk clk 0 20f   ; estimated wire, as in the lane
Cclkb clkb 0 20f  ; estimated wire, as in the lane
Cdiv clk 0 3f    ; div4 clock input

* INPUTS
* Each preamplifier output is a level behind 0.96 kohm, its output resistance at tt with its loads.
* The differential input steps while CLK is low: swing below the threshold for cycle 0, level above
* it for cycles 1 to 8, swing above for cycle 9 and level below for cycles 10 to 17.
Vcm cm 0 {vcm}
Vsource_p source_p cm pwl(0 -0.1 1n -0.1 1.06n 0 9n 0 9.06n 0.1 10n 0.1 10.06n 0 20n 0)
Vsource_n source_n cm pwl(0 0.1 1n 0.1 1.06n 0 9n 0 9.06n -0.1 10n -0.1 10.06n 0 20n 0)
Xsource_p source_p inp 0 sky130_fd_pr__res_high_po w=2 l=5.4 mult=1 m=1  ; kit poly, so it follows the resistor corner
Xsource_n source_n inn 0 sky130_fd_pr__res_high_po w=2 l=5.4 mult=1 m=1
Cinp inp 0 15f  ; estimated wire, preamplifier to both slicers
Cinn inn 0 15f

* TRIM CODE 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0

* SLICERS
Xdut inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd 0 slicer
Xodd inp inn clkb q_odd qb_odd t0 t1 t2 t3 t4 t5 vdd 0 slicer

* LOADS
* The odd slicer's demux4 is replaced by its estimated input capacitance to halve the run time.
Xdemux q clk 0 w0 w1 w2 w3 vddload 0 demux4
Cdemux_odd q_odd 0 3f  ; estimated demux4 input
Cq q 0 5f  ; estimated wire
Cqb qb 0 5f
Cq_odd q_odd 0 5f
Cqb_odd qb_odd 0 5f

.options noinit
.control
set num_threads=1

* BISECTION ON THE STATIC LEVEL
* One run holds both signs, with a 200 mV swing. q of cycle k is read 1.4 ns after the start of
* cycle k, before the next CLK edge. A level passes when all 18 cycles decide right. The first
* trial is 5 mV, where the decision time is read. The search then halves [0, 5] mV five times, or
* [5, 40] mV after a check that 40 mV passes. A last run repeats the smallest passing level with
* a 5 ps step, and the q levels are read there.
let swing = 0.2
let low = 0
let high = 0.005
let supply = 0
let half = 0
let decision_time_ps = 0
let q_high_min = 0
let q_low_max = 0
let decision_found = 0
let trials = 6
let step = 0
while step le trials
  let trial = (low + high) / 2
  set step_cap = 10p
  if step eq trials
    let trial = high
    set step_cap = 5p
  end
  if step eq 0
    let trial = 0.005
  end
  if step eq 1
    if low gt 0
      let trial = 0.04
    end
  end

  let swing_p = swing / 2
  let swing_n = -swing / 2
  let level_p = trial / 2
  let level_n = -trial / 2
  alter @vsource_p[pwl] = [ 0 $&swing_n 1n $&swing_n 1.06n $&level_p 9n $&level_p 9.06n $&swing_p 10n $&swing_p 10.06n $&level_n 20n $&level_n ]
  alter @vsource_n[pwl] = [ 0 $&swing_p 1n $&swing_p 1.06n $&level_n 9n $&level_n 9.06n $&swing_n 10n $&swing_n 10.06n $&level_p 20n $&level_p ]
  * The search runs with a 10 ps step cap, which saves about 40 % and leaves the passing
  * levels as they are with 5 ps. The q level of the slow first decision after an opposite one
  * reads up to 30 mV high with 10 ps, so the q levels come from the last run at 5 ps.
  tran 5p 18.5n 0 $step_cap
  let supply = v(vdd)[0]
  let half = supply / 2
  let wrong = 0
  let trial_high_min = supply
  let trial_low_max = 0
  let k = 0
  while k lt 18
    let at_time = 1.4e-9 + k * 1e-9
    meas tran qk find v(q) at=$&at_time
    let expect_one = 0
    if k ge 1
      if k lt 10
        let expect_one = 1
      end
    end
    if expect_one eq 1
      if qk lt half
        let wrong = wrong + 1
      end
      if qk lt trial_high_min
        let trial_high_min = qk
      end
    else
      if qk gt half
        let wrong = wrong + 1
      end
      if qk gt trial_low_max
        let trial_low_max = qk
      end
    end
    let k = k + 1
  end

  if step eq 0
    if wrong eq 0
      meas tran t_rise trig v(clk) val=$&half rise=1 td=1.6n targ v(q) val=$&half rise=1 td=1.6n
      meas tran t_fall trig v(clk) val=$&half rise=1 td=10.6n targ v(q) val=$&half fall=1 td=10.6n
      let decision_time_ps = 1e12 * t_rise
      if t_fall gt t_rise
        let decision_time_ps = 1e12 * t_fall
      end
      let decision_found = 1
    else
      let low = 0.005
      let high = 0.04
      let trials = 7
    end
  end
  if step eq 1
    if trial eq 0.04
      if wrong gt 0
        echo "slicer_memory: 40 mV is not decided right on every cycle"
        quit 1
      end
    end
  end
  if step eq trials
    if wrong gt 0
      echo "slicer_memory: the smallest passing level fails with a 5 ps step"
      quit 1
    end
  end
  if wrong eq 0
    let high = trial
    let q_high_min = trial_high_min
    let q_low_max = trial_low_max
  else
    let low = trial
  end
  destroy all
  let step = step + 1
end

let min_input_mv = 1000 * high
let high_share = 100 * q_high_min / supply
let low_share = 100 * (supply - q_low_max) / supply
let q_swing_min_pct = high_share
if low_share lt high_share
  let q_swing_min_pct = low_share
end
echo min_input_mv = $&min_input_mv
echo q_high_min_v = $&q_high_min
echo q_low_max_v = $&q_low_max
echo q_swing_min_pct = $&q_swing_min_pct
if decision_found eq 1
  echo decision_time_ps = $&decision_time_ps
else
  echo "slicer_memory: 5 mV is not decided right on every cycle, so no decision time"
end
.endc

.end
