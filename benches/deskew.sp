Deskew line and clock buffer, delay and duty cycle over all 128 codes

.param slot=4n
.param lead=4n
.param tstop={lead+128*slot+4n}
.csparam slot={slot}
.csparam lead={lead}
.csparam tstop={tstop}

* SUPPLIES
* Separate rails for the two cells so their power can be read apart.
vdd vdd 0 {vdd}
vdsk vdd_dsk 0 {vdd}
vbuf vdd_buf 0 {vdd}

* CLOCK DRIVER
* 1 GHz with 60 ps edges through a kit inverter the size of the clkrx output stage. The source is
* behavioural because a pulse source sets a breakpoint at each of its four corners, and ngspice
* cuts the time step to a tenth after every breakpoint.
.func clock_phase(t) {t - 0.5n - 1n*floor((t - 0.5n)/1n)}
Bsrc src 0 v={time < 0.5n ? 0 : vdd*max(0, min(1, min(clock_phase(time), 560p - clock_phase(time))/60p))}
Xdrvn in src 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xdrvp in src vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58
Cwire in 0 350f $ estimated wire, distribution to 16 lanes
Clanes in 0 30f $ estimated load, inputs of the other 15 deskew lines

* CODE
* Binary count with 60 ps edges, one code every slot after a lead-in at code 0. A code takes 0.7
* to 2.9 ns to load, so with four periods a slot each code stays in the registers for two periods
* or more. The count wraps to code 0 after code 127, which closes the last code's window.
vd0 d0 0 pulse(0 {vdd} {lead+slot*1} 60p 60p {slot*1-60p} {slot*2})
vd1 d1 0 pulse(0 {vdd} {lead+slot*2} 60p 60p {slot*2-60p} {slot*4})
vd2 d2 0 pulse(0 {vdd} {lead+slot*4} 60p 60p {slot*4-60p} {slot*8})
vd3 d3 0 pulse(0 {vdd} {lead+slot*8} 60p 60p {slot*8-60p} {slot*16})
vd4 d4 0 pulse(0 {vdd} {lead+slot*16} 60p 60p {slot*16-60p} {slot*32})
vd5 d5 0 pulse(0 {vdd} {lead+slot*32} 60p 60p {slot*32-60p} {slot*64})
vd6 d6 0 pulse(0 {vdd} {lead+slot*64} 60p 60p {slot*64-60p} {slot*128})

* LANE CLOCK PATH
Xdsk in out d0 d1 d2 d3 d4 d5 d6 vdd_dsk 0 deskew
Cwout out 0 5f $ estimated wire, deskew to clkbuf
Xbuf out clk clkb vdd_buf 0 clkbuf
Cwclk clk 0 20f $ estimated wire, clkbuf to slicer, divider and demux
Cwclkb clkb 0 20f $ estimated wire, clkbuf to slicer and demux
Cclk clk 0 60f $ estimated load, even slicer, div4 and even demux4 clock inputs
Cclkb clkb 0 40f $ estimated load, odd slicer and odd demux4 clock inputs

* A 25 ps step limit moved the delays by up to 15 ps against a 5 ps limit, and 10 ps by under 2 ps,
* so the limit stays at 10 ps. Newton stops at 0.2 % or 1 mV. Together with the behavioural clock
* source this took about a quarter less CPU at ff than a pulse source at the default 0.1 % and 1 uV,
* and moved no step between codes by more than 0.8 ps (signoff sim at ff against commit e60a67a).
.options klu bypass=1 noinit reltol=2e-3 vntol=1e-3

.control
set num_threads=1
let ncodes = 128
save v(vdd) v(in) v(out) v(clk) v(clkb) v(xdsk.fine_on0) i(vdsk) i(vbuf)
tran 10p $&tstop

let vh = v(vdd)[0]/2
let period = 1n
let delay = vector(ncodes)
let duty = vector(ncodes)
let clkduty = vector(ncodes)
let skew = vector(ncodes)
let failures = 0

* REGISTER LOADS
* Bit 0 of the fine register changes with every code, so its crossings mark the periods in which
* each code is in force. Each code must load within one slot of its edge and stay two periods.
let loaded = vector(ncodes+1)
let c = 1
while c <= ncodes
  let tcode = lead + c*slot
  let tload = -1
  meas tran tload when v(xdsk.fine_on0)=$&vh cross=1 from=$&tcode
  if tload < tcode | tload > tcode + slot
    let failures = failures + 1
  end
  let loaded[c] = tload
  let c = c + 1
end
let holds = loaded[2,ncodes] - loaded[1,ncodes-1]
if vecmin(holds) < 1.8n
  let failures = failures + 1
end

* PER CODE
* The last output rise before the next code loads is used, the second rise of its code or a later
* one. The duty cycle is taken from the low time before it, because the edges after it meet the
* next register change.
let loaded[0] = 0
let c = 0
while c < ncodes
  let tend = loaded[c+1]
  let tbeg = tend - 1.2n
  let tout = -1
  meas tran tout when v(out)=$&vh rise=last from=$&tbeg to=$&tend
  let tperiod = tout - period
  if tperiod < loaded[c]
    let failures = failures + 1
  end
  let tinb = tout - 1.2n
  let tin = -1
  meas tran tin when v(in)=$&vh rise=last from=$&tinb to=$&tout
  let tfall = -1
  meas tran tfall when v(out)=$&vh fall=last from=$&tperiod to=$&tout
  let tck = -1
  meas tran tck when v(clk)=$&vh rise=1 from=$&tout
  let tckb = tck - period
  let tckf = -1
  meas tran tckf when v(clk)=$&vh fall=last from=$&tckb to=$&tck
  let tcbf = -1
  meas tran tcbf when v(clkb)=$&vh fall=1 from=$&tout
  let tcbb = tcbf - period
  let tcbr = -1
  meas tran tcbr when v(clkb)=$&vh rise=last from=$&tcbb to=$&tcbf
  if tout < 0 | tin < 0 | tfall < 0 | tck < 0 | tckf < 0 | tcbf < 0 | tcbr < 0
    let failures = failures + 1
  end

  let dmod = tout - tin
  if c = 0
    let delay[0] = dmod
  else
    let wraps = floor((delay[c-1] - dmod)/period + 0.5)
    let delay[c] = dmod + wraps*period
  end
  let duty[c] = 100 - 100*(tout - tfall)/period
  let clkduty[c] = 100 - 100*(tck - tckf)/period
  let skew[c] = abs(tcbf - tck)
  if abs(tcbr - tckf) > skew[c]
    let skew[c] = abs(tcbr - tckf)
  end
  let c = c + 1
end

* SUMMARY
let steps = delay[1,ncodes-1] - delay[0,ncodes-2]
let range_ps = (vecmax(delay) - vecmin(delay))*1e12
let step_max_ps = vecmax(abs(steps))*1e12
let step_min_ps = vecmin(steps)*1e12
let delay_min_ps = vecmin(delay)*1e12
let fine_span = vector(16)
let k = 0
while k < 16
  let fine_span[k] = (delay[8*k+7] - delay[8*k])*1e12
  let k = k + 1
end

let tinr = -1
meas tran tinr when v(in)=$&vh rise=3
let tinf = -1
meas tran tinf when v(in)=$&vh fall=1 from=$&tinr
let in_duty = 100*(tinf - tinr)/period
if tinr < 0 | tinf < 0
  let failures = failures + 1
end

* Power over whole periods from the first code load to the last, code changes included.
let pbeg = loaded[1]
let pend = pbeg + floor((loaded[ncodes] - pbeg)/period)*period
let pin = 1
meas tran pin avg i(vdsk) from=$&pbeg to=$&pend
let pbuf = 1
meas tran pbuf avg i(vbuf) from=$&pbeg to=$&pend
if pin > 0 | pbuf > 0
  let failures = failures + 1
end

if failures > 0
  echo "error: $&failures failed code loads or edge measurements"
  quit 1
end

echo "range_ps = $&range_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
let b1 = (delay[8] - delay[7])*1e12
echo "boundary_step_1_ps = $&b1"
let b2 = (delay[16] - delay[15])*1e12
echo "boundary_step_2_ps = $&b2"
let b3 = (delay[24] - delay[23])*1e12
echo "boundary_step_3_ps = $&b3"
let b4 = (delay[32] - delay[31])*1e12
echo "boundary_step_4_ps = $&b4"
let b5 = (delay[40] - delay[39])*1e12
echo "boundary_step_5_ps = $&b5"
let b6 = (delay[48] - delay[47])*1e12
echo "boundary_step_6_ps = $&b6"
let b7 = (delay[56] - delay[55])*1e12
echo "boundary_step_7_ps = $&b7"
let b8 = (delay[64] - delay[63])*1e12
echo "boundary_step_8_ps = $&b8"
let b9 = (delay[72] - delay[71])*1e12
echo "boundary_step_9_ps = $&b9"
let b10 = (delay[80] - delay[79])*1e12
echo "boundary_step_10_ps = $&b10"
let b11 = (delay[88] - delay[87])*1e12
echo "boundary_step_11_ps = $&b11"
let b12 = (delay[96] - delay[95])*1e12
echo "boundary_step_12_ps = $&b12"
let b13 = (delay[104] - delay[103])*1e12
echo "boundary_step_13_ps = $&b13"
let b14 = (delay[112] - delay[111])*1e12
echo "boundary_step_14_ps = $&b14"
let b15 = (delay[120] - delay[119])*1e12
echo "boundary_step_15_ps = $&b15"
let fine_min = vecmin(fine_span)
let fine_max = vecmax(fine_span)
echo "fine_span_min_ps = $&fine_min"
echo "fine_span_max_ps = $&fine_max"
echo "delay_min_ps = $&delay_min_ps"
let dmin = vecmin(duty)
let dmax = vecmax(duty)
echo "in_duty_pct = $&in_duty"
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
let cmin = vecmin(clkduty)
let cmax = vecmax(clkduty)
echo "clk_duty_min_pct = $&cmin"
echo "clk_duty_max_pct = $&cmax"
let skew_ps = vecmax(skew)*1e12
echo "clk_skew_max_ps = $&skew_ps"
let pdsk = -pin*v(vdd)[0]*1e6
let pb = -pbuf*v(vdd)[0]*1e6
echo "deskew_power_uw = $&pdsk"
echo "clkbuf_power_uw = $&pb"

* DELAY TABLE
* One line for each code (code, delay in ps, duty cycle in %).
let dps = delay*1e12
let code = 0
while code < 128
  let table_delay = dps[code]
  let table_duty = duty[code]
  echo "$&code $&table_delay $&table_duty" >> deskew_delay.txt
  let code = code + 1
end
rusage cputime
.endc
.end
