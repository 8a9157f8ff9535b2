* front end start-up from a supply ramp against its own operating point

* SUPPLY AND BIAS
* Each source carries its DC value for the operating point and a ramp from zero for the
* transient, so both analyses see the same circuit.
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})
IBIAS vdd ibias dc 100u pwl(0 0 1u 100u)

* LINE
* The far-end driver shares the package supply and idles at VDD/2 behind 40 ohm, and the trace adds 5 ohm.
VLINE line 0 dc {vdd/2} pwl(0 0 1u {vdd/2})
RDRV line trace 40
RTRACE trace in 5

* FRONT END
XPAD in vdd 0 pad
XREP ref vdd 0 replica
XDUT in ref outp outn ibias vdd 0 preamp
CWP outp 0 15f $ estimated wire to both slicers
CWN outn 0 15f $ estimated wire to both slicers

* SLICER LOADS
* The clock slice parks CLK low and CLKB high while no clock runs, and the trim codes are zero.
VCLK clk 0 0
VCLKB clkb 0 dc {vdd} pwl(0 0 1u {vdd})
VTRIM trim 0 0
XSLICER_EVEN outp outn clk q_even qb_even trim trim trim trim trim trim vdd 0 slicer
XSLICER_ODD outp outn clkb q_odd qb_odd trim trim trim trim trim trim vdd 0 slicer

.options noinit
.control
set num_threads=1

* OPERATING POINT
op
set op_in = $&v(in)
set op_ref = $&v(ref)
set op_outp = $&v(outp)
set op_outn = $&v(outn)
set op_servo = $&v(xdut.vsv)
echo "op_in_v = $op_in"
echo "op_servo_v = $op_servo"

* RAMP
tran 2n 4u
let error_in = abs(v(in) - $op_in)
let error_ref = abs(v(ref) - $op_ref)
let error_outp = abs(v(outp) - $op_outp)
let error_outn = abs(v(outn) - $op_outn)
let error_servo = abs(v(xdut.vsv) - $op_servo)
let error_max = error_in
let error_max = error_max*(error_max ge error_ref) + error_ref*(error_ref gt error_max)
let error_max = error_max*(error_max ge error_outp) + error_outp*(error_outp gt error_max)
let error_max = error_max*(error_max ge error_outn) + error_outn*(error_outn gt error_max)
let error_max = error_max*(error_max ge error_servo) + error_servo*(error_servo gt error_max)

* END STATE
let last = length(error_max) - 1
let settle_error_mv = error_max[last]*1e3
echo "settle_error_mv = $&settle_error_mv"

* SETTLING TIME
* Time from the start of the ramp after which every node stays within 5 mV
if settle_error_mv < 5
  meas tran settle_time when error_max=5e-3 fall=last
  let settle_time_us = settle_time*1e6
  echo "settle_time_us = $&settle_time_us"
else
  echo "no settling time: the end state is outside 5 mV"
end
.endc

.end
