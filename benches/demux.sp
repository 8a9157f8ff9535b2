demux4 and div4 word check with slicer-like data on CLK and CLKB

* SUPPLIES
* The cells under test have their own supply so their power can be read apart from the drivers.
Vdd vdd 0 {vdd}
Vcells vcells 0 {vdd}

* CLOCKS
* clk and clkb are complementary 1 GHz clocks with 60 ps source edges, each through two kit inverters.
Vclk clk_src 0 pulse(0 {vdd} 0.47n 60p 60p 440p 1n)
Vclkb clkb_src 0 pulse({vdd} 0 0.47n 60p 60p 440p 1n)
Xclk_first_n clk_m clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclk_first_p clk_m clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclk_second_n clk clk_m 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xclk_second_p clk clk_m vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 mult=1 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xclkb_first_n clkb_m clkb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclkb_first_p clkb_m clkb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclkb_second_n clkb clkb_m 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xclkb_second_p clkb clkb_m vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 mult=1 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cwire_clk clk 0 20f $ estimated wire
Cwire_clkb clkb 0 20f $ estimated wire

* RESET
* Released asynchronously to clk, the way the lane bench releases div_reset.
Vrst rst_src 0 pwl(0 0 6.23n 0 6.29n {vdd})
Xreset_n rst rst_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xreset_p rst rst_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DATA
* PRBS7 (x^7 + x^6 + 1) streams from seeds 0x5A (even) and 0x13 (odd), 96 bits each, changing 200 ps
* after each rising edge of their own clock like a slicer output. Each source carries the complement
* because it drives a kit inverter.
Vde de_src 0 pwl(0 0 2.670n 0 2.730n {vdd} 3.670n {vdd} 3.730n 0 7.670n 0 7.730n {vdd} 
+ 8.670n {vdd} 8.730n 0 10.670n 0 10.730n {vdd} 13.670n {vdd} 13.730n 0 15.670n 0 15.730n {vdd} 
+ 16.670n {vdd} 16.730n 0 17.670n 0 17.730n {vdd} 19.670n {vdd} 19.730n 0 20.670n 0 20.730n {vdd} 
+ 21.670n {vdd} 21.730n 0 24.670n 0 24.730n {vdd} 25.670n {vdd} 25.730n 0 28.670n 0 28.730n {vdd} 
+ 30.670n {vdd} 30.730n 0 32.670n 0 32.730n {vdd} 34.670n {vdd} 34.730n 0 35.670n 0 35.730n {vdd} 
+ 36.670n {vdd} 36.730n 0 37.670n 0 37.730n {vdd} 38.670n {vdd} 38.730n 0 39.670n 0 39.730n {vdd} 
+ 40.670n {vdd} 40.730n 0 47.670n 0 47.730n {vdd} 53.670n {vdd} 53.730n 0 54.670n 0 54.730n {vdd} 
+ 59.670n {vdd} 59.730n 0 61.670n 0 61.730n {vdd} 65.670n {vdd} 65.730n 0 66.670n 0 66.730n {vdd} 
+ 67.670n {vdd} 67.730n 0 68.670n 0 68.730n {vdd} 71.670n {vdd} 71.730n 0 75.670n 0 75.730n {vdd} 
+ 77.670n {vdd} 77.730n 0 78.670n 0 78.730n {vdd} 81.670n {vdd} 81.730n 0 82.670n 0 82.730n {vdd} 
+ 83.670n {vdd} 83.730n 0 85.670n 0 85.730n {vdd} 87.670n {vdd} 87.730n 0 90.670n 0 90.730n {vdd} 
+ 91.670n {vdd} 91.730n 0 92.670n 0 92.730n {vdd} 93.670n {vdd} 93.730n 0 94.670n 0 94.730n {vdd})
Vdo do_src 0 pwl(0 {vdd} 2.170n {vdd} 2.230n 0 4.170n 0 4.230n {vdd} 5.170n {vdd} 5.230n 0 
+ 6.170n 0 6.230n {vdd} 7.170n {vdd} 7.230n 0 9.170n 0 9.230n {vdd} 10.170n {vdd} 10.230n 0 
+ 14.170n 0 14.230n {vdd} 15.170n {vdd} 15.230n 0 17.170n 0 17.230n {vdd} 20.170n {vdd} 20.230n 0 
+ 22.170n 0 22.230n {vdd} 23.170n {vdd} 23.230n 0 24.170n 0 24.230n {vdd} 26.170n {vdd} 26.230n 0 
+ 27.170n 0 27.230n {vdd} 28.170n {vdd} 28.230n 0 31.170n 0 31.230n {vdd} 32.170n {vdd} 32.230n 0 
+ 35.170n 0 35.230n {vdd} 37.170n {vdd} 37.230n 0 39.170n 0 39.230n {vdd} 41.170n {vdd} 41.230n 0 
+ 42.170n 0 42.230n {vdd} 43.170n {vdd} 43.230n 0 44.170n 0 44.230n {vdd} 45.170n {vdd} 45.230n 0 
+ 46.170n 0 46.230n {vdd} 47.170n {vdd} 47.230n 0 54.170n 0 54.230n {vdd} 60.170n {vdd} 60.230n 0 
+ 61.170n 0 61.230n {vdd} 66.170n {vdd} 66.230n 0 68.170n 0 68.230n {vdd} 72.170n {vdd} 72.230n 0 
+ 73.170n 0 73.230n {vdd} 74.170n {vdd} 74.230n 0 75.170n 0 75.230n {vdd} 78.170n {vdd} 78.230n 0 
+ 82.170n 0 82.230n {vdd} 84.170n {vdd} 84.230n 0 85.170n 0 85.230n {vdd} 88.170n {vdd} 88.230n 0 
+ 89.170n 0 89.230n {vdd} 90.170n {vdd} 90.230n 0 92.170n 0 92.230n {vdd} 94.170n {vdd} 94.230n 0)
Xeven_data_n de de_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xeven_data_p de de_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xodd_data_n do do_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xodd_data_p do do_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwire_even de 0 5f $ estimated wire
Cwire_odd do 0 5f $ estimated wire

* DEVICES UNDER TEST
* Word bits in arrival order: the CLKB demux4 loads half a clock period ahead of the CLK one, so its bits
* are the earlier of each pair.
Xdiv clk rst div2 word_clk load vcells 0 div4
Xeven de clk load w1 w3 w5 w7 vcells 0 demux4
Xodd do clkb load w0 w2 w4 w6 vcells 0 demux4
Cwire_div2 div2 0 5f $ estimated wire

.options noinit
.control
set num_threads=1
save v(vdd) v(clk) v(de) v(do) v(word_clk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) vcells#branch
tran 2p 92n
meas tran i_cells avg i(Vcells) from=20n to=84n
let cells_power_uw = -1e6 * i_cells * v(vdd)[0]
echo cells_power_uw = $&cells_power_uw
linearize v(vdd) v(clk) v(de) v(do) v(word_clk) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)

* The count starts after linearize, which makes a new current plot that would hide it.
let failures = 0
let vh = v(vdd)[0] / 2
let dt = time[1] - time[0]
let t0 = time[0]
let npts = length(time)
let period = 1e-9

* WORD CHECK
* Each word_clk rising edge follows the clk edge e0 that set it. The expected word is the data sampled at
* the clk edges 6 to 3 periods before e0 (CLK demux4) and at the clkb edges half a period earlier still.
let tclk1 = -1
meas tran tclk1 when v(clk)=$&vh rise=1
if tclk1 < 0
  let failures = failures + 1
end
let nwords = 18
let first = 3
let word_errors = 0
let kw = 0
let twords = vector(nwords)
while kw < nwords
  let edge = first + kw
  let tw = -1
  meas tran tw when v(word_clk)=$&vh rise=$&edge
  if tw < 0
    let failures = failures + 1
  end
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
if failures > 0
  echo "error: $&failures word_clk or clk edges not found"
  quit 1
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
let wc_rise1 = -1
let wc_fall = -1
let wc_rise2 = -1
meas tran wc_rise1 when v(word_clk)=$&vh rise=1 td=40n
meas tran wc_fall when v(word_clk)=$&vh fall=1 td=$&wc_rise1
meas tran wc_rise2 when v(word_clk)=$&vh rise=2 td=40n
if wc_rise1 < 0 | wc_fall < 0 | wc_rise2 < 0
  echo "error: word_clk edges not found"
  quit 1
end
let word_clk_duty_pct = 100 * (wc_fall - wc_rise1) / (wc_rise2 - wc_rise1)
let word_clk_mhz = 1e-6 / (wc_rise2 - wc_rise1)
echo word_clk_duty_pct = $&word_clk_duty_pct
echo word_clk_mhz = $&word_clk_mhz

* CPU TIME
shell python3 -c "import os;f=lambda q:open('/proc/%d/stat'%q).read().rsplit(')',1)[1].split();p=os.getppid();p=p if open('/proc/%d/comm'%p).read().strip()=='ngspice' else int(f(p)[1]);s=f(p);print('cpu_seconds',round((int(s[11])+int(s[12]))/os.sysconf('SC_CLK_TCK'),1),sep=chr(32)+'='+chr(32))"
.endc

.end
