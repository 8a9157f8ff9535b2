slicer characterisation: trim thresholds, decision time, clock and supply load

.param vcm=0.93
.param vdiff=0
.param vtoggle=0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vclkdrv vddclk 0 {vdd}

* CLOCK
* 1 GHz with 60 ps edges, buffered by two kit inverters on their own supply so the clock energy can be read.
Vclk clk_src 0 pulse(0 {vdd} 0.5n 60p 60p 440p 1n)
Xck1n clk_n clk_src 0 0 sky130_fd_pr__nfet_01v8 mult=1 m=1 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xck1p clk_n clk_src vddclk vddclk sky130_fd_pr__pfet_01v8 mult=1 m=1 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xck2n clk clk_n 0 0 sky130_fd_pr__nfet_01v8 mult=1 m=1 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xck2p clk clk_n vddclk vddclk sky130_fd_pr__pfet_01v8 mult=1 m=1 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cclkw clk 0 10f  ; estimated wire
Vclkpin clk clk_dut 0  ; reads the charge into the clk pin

* INPUTS
* Each preamplifier output is a level behind 0.96 kohm, its output resistance at tt with its loads.
* vtoggle adds a square wave that flips sign each cycle while the clock is low.
Vcm cm 0 {vcm}
Vhp hp cm {vdiff/2}
Vhn hn cm {-vdiff/2}
Vtp inp_s hp pulse({-vtoggle/2} {vtoggle/2} 0.2n 60p 60p 940p 2n)
Vtn inn_s hn pulse({vtoggle/2} {-vtoggle/2} 0.2n 60p 60p 940p 2n)
Xrsp inp_s inp 0 sky130_fd_pr__res_high_po w=2 l=5.4 mult=1 m=1  ; kit poly, so it follows the resistor corner
Xrsn inn_s inn 0 sky130_fd_pr__res_high_po w=2 l=5.4 mult=1 m=1
Cinpw inp 0 15f  ; estimated wire, preamplifier to both slicers
Cinnw inn 0 15f

* TRIM CODE
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}
Vt5 t5 0 {b5*vdd}

* DEVICE UNDER TEST
Xdut inp inn clk_dut q qb t0 t1 t2 t3 t4 t5 vdd 0 slicer

* LOADS
* q drives a demux4 input, qb only a wire. The demux4 has its own supply and takes the source clock, so
* neither its supply current nor its clock load is counted as the slicer's.
Vddload vddload 0 {vdd}
Xnext q clk_src 0 w0 w1 w2 w3 vddload 0 demux4
Cqw q 0 5f  ; estimated wire
Cqbw qb 0 5f  ; estimated wire

.options noinit
.control
set num_threads=1

* THRESHOLD SEARCH
* Bisection on the static differential input, reading q after the third clock edge.
let codes = vector(5)
let codes[0] = -31
let codes[1] = -16
let codes[2] = 0
let codes[3] = 16
let codes[4] = 31
let thresholds = vector(5)
let ci = 0
while ci < 5
  let code = codes[ci]
  let mag = abs(code)
  let sgn = 0
  if code < 0
    let sgn = 1
  end
  let bit0 = mag % 2
  let bit1 = floor(mag / 2) % 2
  let bit2 = floor(mag / 4) % 2
  let bit3 = floor(mag / 8) % 2
  let bit4 = floor(mag / 16) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&sgn
  let lo = -0.3
  let hi = 0.3
  let step = 0
  while step < 16
    let mid = (lo + hi) / 2
    alterparam vdiff = $&mid
    reset
    tran 5p 3.2n
    let vh = v(vdd)[0] / 2
    let qend = v(q)[length(v(q)) - 1]
    if qend > vh
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  let thresholds[ci] = 1000 * (lo + hi) / 2
  let ci = ci + 1
end

let threshold_m31_mv = thresholds[0]
let threshold_m16_mv = thresholds[1]
let threshold_0_mv = thresholds[2]
let threshold_p16_mv = thresholds[3]
let threshold_p31_mv = thresholds[4]
let trim_lsb_mv = (thresholds[4] - thresholds[0]) / 62
let trim_range_pos_mv = thresholds[4] - thresholds[2]
let trim_range_neg_mv = thresholds[2] - thresholds[0]
echo threshold_m31_mv = $&threshold_m31_mv
echo threshold_m16_mv = $&threshold_m16_mv
echo threshold_0_mv = $&threshold_0_mv
echo threshold_p16_mv = $&threshold_p16_mv
echo threshold_p31_mv = $&threshold_p31_mv
echo trim_lsb_mv = $&trim_lsb_mv
echo trim_range_pos_mv = $&trim_range_pos_mv
echo trim_range_neg_mv = $&trim_range_neg_mv

* DECISION TIME
* Input alternates 5 mV either side of the code-0 threshold, so q toggles every cycle.
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
let center = thresholds[2] / 1000
alterparam vdiff = $&center
alterparam vtoggle = 0.005
reset
tran 2p 6.5n
let vh = v(vdd)[0] / 2
meas tran t_rise trig v(clk) val=$&vh rise=1 td=4.3n targ v(q) val=$&vh rise=1 td=4.3n
meas tran t_fall trig v(clk) val=$&vh rise=1 td=3.3n targ v(q) val=$&vh fall=1 td=3.3n
let decision_ps = 1e12 * t_rise
if t_fall > t_rise
  let decision_ps = 1e12 * t_fall
end
echo decision_ps = $&decision_ps

* CLOCK AND SUPPLY LOAD
* Averages over two whole cycles with q toggling. The clock input capacitance is the charge into the
* clk pin over one rising edge, divided by VDD.
meas tran i_clk avg i(Vclkdrv) from=4.5n to=6.5n
meas tran i_dd avg i(Vdd) from=4.5n to=6.5n
meas tran q_clk integ i(Vclkpin) from=4.4n to=4.95n
let clk_energy_fj = -1e15 * i_clk * v(vdd)[0] * 1e-9
let clk_input_ff = 1e15 * q_clk / v(vdd)[0]
let slicer_supply_ua = -1e6 * i_dd
let slicer_power_uw = slicer_supply_ua * v(vdd)[0]
echo clk_energy_fj = $&clk_energy_fj
echo clk_input_ff = $&clk_input_ff
echo slicer_supply_ua = $&slicer_supply_ua
echo slicer_power_uw = $&slicer_power_uw
.endc

.end
