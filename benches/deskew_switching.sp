Deskew coarse boundary switching, CLK and word_clk edge counts

.param tfirst=20n
.param tblock=72n
.param tlead=4.5n
.param tstep=4.0625n
.param toggles=16
.param blocks=15
.param window=68n
.csparam tfirst={tfirst}
.csparam tblock={tblock}
.csparam tlead={tlead}
.csparam window={window}
.csparam tstep={tstep}
.csparam toggles={toggles}
.csparam blocks={blocks}
.csparam tstop={tfirst+blocks*tblock+2n}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK DRIVER
* 1 GHz with 60 ps edges through a kit inverter the size of the clkrx output stage. The source is
* behavioural because a pulse source sets a breakpoint at each of its four corners, and every
* breakpoint restarts the time step from a tenth of its size.
.func clock_phase(t) {t - 0.5n - 1n*floor((t - 0.5n)/1n)}
Bsrc src 0 v={time < 0.5n ? 0 : vdd*max(0, min(1, min(clock_phase(time), 560p - clock_phase(time))/60p))}
Xdrvn in src 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xdrvp in src vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58
Cwire in 0 350f $ estimated wire, distribution to 16 lanes
Clanes in 0 30f $ estimated load, inputs of the other 15 deskew lines

* CODE SEQUENCE
* Block k holds code 8k+7 and then toggles 16 times between 8k+7 and 8k+8. The toggle interval is
* 4 ns plus 1/16 ns, so the up steps fall at 8 phases of the clock and the down steps at 8 others.
* A code loads 0.7 to 2.9 ns after it changes at tt, and up to 3.37 ns when a CLK edge is lost
* (block 3 at tt), so a 3.0625 ns interval would let a load fall after the next step.
* Between blocks the code moves from 8k+7 to 8k+15, a single coarse step with the fine code unchanged.
.func blk(t) {min(max(floor((t-tfirst)/tblock), 0), blocks)}
.func tog(t) {min(max(floor((t-tfirst-blk(t)*tblock-tlead)/tstep)+1, 0), toggles)}
.func code(t) {min(8*blk(t)+7+(tog(t)-2*floor(tog(t)/2)), 127)}
.func bit(t, w) {floor(code(t)/w)-2*floor(code(t)/(2*w))}
Bc0 c0 0 v={vdd*bit(time, 1)}
Bc1 c1 0 v={vdd*bit(time, 2)}
Bc2 c2 0 v={vdd*bit(time, 4)}
Bc3 c3 0 v={vdd*bit(time, 8)}
Bc4 c4 0 v={vdd*bit(time, 16)}
Bc5 c5 0 v={vdd*bit(time, 32)}
Bc6 c6 0 v={vdd*bit(time, 64)}

* The logic drives the code through kit inverters, which give it real edges.
.subckt codedrv a y vdd vss
Xn1 ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 y ab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp2 y ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends codedrv
Xcd0 c0 d0 vdd 0 codedrv
Xcd1 c1 d1 vdd 0 codedrv
Xcd2 c2 d2 vdd 0 codedrv
Xcd3 c3 d3 vdd 0 codedrv
Xcd4 c4 d4 vdd 0 codedrv
Xcd5 c5 d5 vdd 0 codedrv
Xcd6 c6 d6 vdd 0 codedrv

* DIVIDER RESET
vrst rst 0 pwl(0 {vdd} 10n {vdd} 10.06n 0)

* LANE CLOCK PATH
Xdsk in skewed d0 d1 d2 d3 d4 d5 d6 vdd 0 deskew
Cwsk skewed 0 5f $ estimated wire, deskew to clkbuf
Xbuf skewed clk clkb vdd 0 clkbuf
Cwclk clk 0 20f $ estimated wire, clkbuf to slicer, divider and demux
Cwclkb clkb 0 20f $ estimated wire, clkbuf to slicer and demux
Cclk clk 0 40f $ estimated load, even slicer and even demux4 clock inputs
Cclkb clkb 0 40f $ estimated load, odd slicer and odd demux4 clock inputs
Xdiv clk rst div2 word_clk load vdd 0 div4
Cwc word_clk 0 40f $ estimated load, word outputs of both demux4 and the logic

* Newton stops at 0.2 % or 1 mV. Together with the behavioural clock source this took 28 % less CPU
* on the first two blocks at ff than a pulse source at the default 0.1 % and 1 uV, and left the CLK
* and word_clk edge counts and the phase moves of every block unchanged at tt, ss and ff (signoff
* sim against commit e60a67a). A 30 ps step limit took more Newton iterations than 20 ps, and one
* toggle of block 0 no longer moved the phase. The run sits at the 20 ps limit (56210 time points
* for 1102 ns at tt).
.options klu bypass=1 noinit reltol=2e-3 vntol=1e-3

.control
set num_threads=1
save v(vdd) v(in) v(skewed) v(clk) v(word_clk) v(xdsk.fine_on0)
tran 20p $&tstop

let vh = v(vdd)[0]/2
let npts = length(time)
let tt = time[1,npts-1]
let ck = v(clk) gt vh
let ckup = (ck[1,npts-1] - ck[0,npts-2]) gt 0.5
let wc = v(word_clk) gt vh
let wcup = (wc[1,npts-1] - wc[0,npts-2]) gt 0.5

* EDGE COUNTS PER BLOCK
* The window starts half a period before a CLK rise with the code settled at 8k+7 and lasts a whole
* number of word_clk periods, so the code and the clock phase are the same at both ends.
let clk_err = 0
let wc_err = 0
let moves_min = toggles
let failures = 0
let k = 0
while k < blocks
  let tstart = tfirst + k*tblock
  let tref = tstart + 3.5n
  let tck = -1
  meas tran tck when v(clk)=$&vh rise=1 from=$&tref
  if tck < 0
    let failures = failures + 1
  end
  let t1 = tck - 0.5n
  let t2 = t1 + window
  let inside = (tt ge t1) and (tt lt t2)
  let nclk = mean(ckup and inside)*length(tt)
  let nwc = mean(wcup and inside)*length(tt)
  let eclk = abs(nclk - window/1n)
  let ewc = abs(nwc - window/4n)
  if eclk > clk_err
    let clk_err = eclk
  end
  if ewc > wc_err
    let wc_err = ewc
  end

  * PHASE MOVES
  * Bit 0 of the fine register changes at every toggle and marks when the next code loads. The
  * phase of a code is taken at the last deskew output rise before then, the second rise of that
  * code or a later one. Each toggle must move that phase, or the edge counts prove nothing. The
  * CLK phase is printed beside it but not counted, because the clkbuf duty loop moves the CLK
  * edges for several periods after every step.
  let moves = 0
  let clk_moves = 0
  let i = 0
  while i <= toggles
    if i < toggles
      let ttoggle = tstart + tlead + i*tstep
      let tnext = -1
      meas tran tnext when v(xdsk.fine_on0)=$&vh cross=1 from=$&ttoggle
      if tnext < ttoggle | tnext > ttoggle + tstep
        let failures = failures + 1
      end
    else
      let tnext = tstart + tblock
    end
    let tsbeg = tnext - 1.2n
    let ts = -1
    meas tran ts when v(skewed)=$&vh rise=last from=$&tsbeg to=$&tnext
    let tc = -1
    meas tran tc when v(clk)=$&vh rise=1 from=$&ts
    let tib = ts - 1.2n
    let ti = -1
    meas tran ti when v(in)=$&vh rise=last from=$&tib to=$&ts
    if ts < 0 | tc < 0 | ti < 0
      let failures = failures + 1
    end
    let phase = ts - ti
    let clk_phase = tc - ti
    if i > 0
      let jump = phase - last_phase
      let jump = jump - 1n*floor(jump/1n + 0.5)
      if abs(jump) > 2p
        let moves = moves + 1
      end
      let jump = clk_phase - last_clk_phase
      let jump = jump - 1n*floor(jump/1n + 0.5)
      if abs(jump) > 2p
        let clk_moves = clk_moves + 1
      end
    end
    let last_phase = phase
    let last_clk_phase = clk_phase
    let i = i + 1
  end
  if moves < moves_min
    let moves_min = moves
  end
  echo "block $&k clk_edges $&nclk word_clk_edges $&nwc phase_moves $&moves clk_phase_moves $&clk_moves"
  let k = k + 1
end

if failures > 0
  echo "error: $&failures failed code loads or edge measurements"
  quit 1
end
let cases = blocks*toggles
echo "switching_cases = $&cases"
echo "phase_moves_min = $&moves_min"
echo "clk_edge_error = $&clk_err"
echo "word_clk_edge_error = $&wc_err"
rusage cputime
.endc
.end
