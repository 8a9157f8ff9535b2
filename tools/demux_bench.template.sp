demux4 and div4 word check with slicer-like data on CLK and CLKB

* SUPPLIES
* The cells under test have their own supply so their power can be read apart from the drivers.
Vdd vdd 0 {vdd}
Vcells vcells 0 {vdd}

* CLOCKS
* clk and clkb are complementary 1 GHz clocks with 60 ps source edges, each through two kit inverters.
Vclk clk_src 0 pulse(0 {vdd} 0.47n 60p 60p 440p 1n)
Vclkb clkb_src 0 pulse({vdd} 0 0.47n 60p 60p 440p 1n)
Xc1n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc1p clk_m clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xc2p clk clk_m vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xb1n clkb_m clkb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb1p clkb_m clkb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb2n clkb clkb_m 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb2p clkb clkb_m vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cclkw clk 0 20f  ; estimated wire
Cclkbw clkb 0 20f  ; estimated wire

* RESET
* Released asynchronously to clk, the way the lane bench releases div_reset.
Vrst rst_src 0 pwl(0 0 6.23n 0 6.29n {vdd})
Xr1n rst rst_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xr1p rst rst_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DATA
* PRBS7 streams that change 200 ps after each rising edge of their own clock, like a slicer output.
* The sources carry the complement because each drives a kit inverter.
@EVEN@
@ODD@
Xd1n de de_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xd1p de de_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xd2n do do_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xd2p do do_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cdew de 0 5f  ; estimated wire
Cdow do 0 5f  ; estimated wire

* DEVICES UNDER TEST
* Word bits in arrival order: the CLKB demux4 loads half a clock period ahead of the CLK one, so its bits
* are the earlier of each pair.
Xdiv clk rst div2 word_clk load vcells 0 div4
Xeven de clk load w1 w3 w5 w7 vcells 0 demux4
Xodd do clkb load w0 w2 w4 w6 vcells 0 demux4
Cdiv2 div2 0 5f  ; estimated wire

.control
set num_threads=1
tran 2p 92n
meas tran i_cells avg i(Vcells) from=20n to=84n
let cells_power_uw = -1e6 * i_cells * v(vdd)[0]
echo cells_power_uw = $&cells_power_uw
linearize v(vdd) v(clk) v(de) v(do) v(word_clk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
let vh = v(vdd)[0] / 2
let dt = time[1] - time[0]
let t0 = time[0]
let npts = length(time)
let period = 1e-9

* WORD CHECK
* Each word_clk rising edge follows the clk edge e0 that set it. The expected word is the data sampled at
* the clk edges 6 to 3 periods before e0 (CLK demux4) and at the clkb edges half a period earlier still.
meas tran tclk1 when v(clk)=$&vh rise=1
let nwords = 18
let first = 3
let word_errors = 0
let kw = 0
let twords = vector(nwords)
while kw < nwords
  let edge = first + kw
  meas tran tw when v(word_clk)=$&vh rise=$&edge
  let twords[kw] = tw
  let e0 = tclk1 + floor((tw - tclk1) / period) * period
  let bad = 0
  let bit = 0
  while bit < 4
    let te = e0 - (6 - bit) * period
    let to = te - period / 2
    let xe = v(de)[floor((te - t0) / dt + 0.5)] gt vh
    let xo = v(do)[floor((to - t0) / dt + 0.5)] gt vh
    let iw = floor((tw - t0) / dt + 0.5)
    let be = 2 * bit + 1
    let bo = 2 * bit
    let ye = v(w$&be)[iw] gt vh
    let yo = v(w$&bo)[iw] gt vh
    if ye ne xe
      let bad = 1
    end
    if yo ne xo
      let bad = 1
    end
    let bit = bit + 1
  end
  let word_errors = word_errors + bad
  let kw = kw + 1
end
echo words_checked = $&nwords
echo word_errors = $&word_errors

* SETUP AND HOLD AT WORD_CLK
* Last word output transition before each word_clk rising edge, and the first one after it.
let tt = time[1, npts - 1]
let setup_min = 1
let hold_min = 1
let bit = 0
while bit < 8
  let lv = v(w$&bit) gt vh
  let ch = abs(lv[1, npts - 1] - lv[0, npts - 2])
  let kw = 0
  while kw < nwords
    let tw = twords[kw]
    let before = ch * (tt lt tw) * (tt gt tw - 4 * period)
    let after = ch * (tt gt tw) * (tt lt tw + 4 * period)
    let tlast = vecmax(before * tt)
    if tlast > 0
      let s = tw - tlast
      if s < setup_min
        let setup_min = s
      end
    end
    let tnext = vecmin(tt + (1 - after))
    if tnext < 1
      let h = tnext - tw
      if h < hold_min
        let hold_min = h
      end
    end
    let kw = kw + 1
  end
  let bit = bit + 1
end
let word_setup_ps = 1e12 * setup_min
let word_hold_ps = 1e12 * hold_min
echo word_setup_ps = $&word_setup_ps
echo word_hold_ps = $&word_hold_ps

* WORD CLOCK DUTY CYCLE
meas tran wc_rise1 when v(word_clk)=$&vh rise=1 td=40n
meas tran wc_fall when v(word_clk)=$&vh fall=1 td=$&wc_rise1
meas tran wc_rise2 when v(word_clk)=$&vh rise=2 td=40n
let word_clk_duty_pct = 100 * (wc_fall - wc_rise1) / (wc_rise2 - wc_rise1)
let word_clk_mhz = 1e-6 / (wc_rise2 - wc_rise1)
echo word_clk_duty_pct = $&word_clk_duty_pct
echo word_clk_mhz = $&word_clk_mhz
.endc

.end
