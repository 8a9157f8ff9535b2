Clock receiver, duty cycle and delay at the end of the distribution wire

.param tsettle=100n
.param tstop=130n
.csparam tsettle={tsettle}
.csparam tstop={tstop}

* DISTRIBUTION WIRE
* 1.5 mm at 0.1 ohm/um and 0.2 fF/um in 16 sections, one deskew input at the end of each.
.subckt clock_wire near far vss
r1 near t1 9.375
c1 t1 vss 18.75f $ estimated wire
cl1 t1 vss 5f $ estimated load, deskew input
r2 t1 t2 9.375
c2 t2 vss 18.75f $ estimated wire
cl2 t2 vss 5f $ estimated load, deskew input
r3 t2 t3 9.375
c3 t3 vss 18.75f $ estimated wire
cl3 t3 vss 5f $ estimated load, deskew input
r4 t3 t4 9.375
c4 t4 vss 18.75f $ estimated wire
cl4 t4 vss 5f $ estimated load, deskew input
r5 t4 t5 9.375
c5 t5 vss 18.75f $ estimated wire
cl5 t5 vss 5f $ estimated load, deskew input
r6 t5 t6 9.375
c6 t6 vss 18.75f $ estimated wire
cl6 t6 vss 5f $ estimated load, deskew input
r7 t6 t7 9.375
c7 t7 vss 18.75f $ estimated wire
cl7 t7 vss 5f $ estimated load, deskew input
r8 t7 t8 9.375
c8 t8 vss 18.75f $ estimated wire
cl8 t8 vss 5f $ estimated load, deskew input
r9 t8 t9 9.375
c9 t9 vss 18.75f $ estimated wire
cl9 t9 vss 5f $ estimated load, deskew input
r10 t9 t10 9.375
c10 t10 vss 18.75f $ estimated wire
cl10 t10 vss 5f $ estimated load, deskew input
r11 t10 t11 9.375
c11 t11 vss 18.75f $ estimated wire
cl11 t11 vss 5f $ estimated load, deskew input
r12 t11 t12 9.375
c12 t12 vss 18.75f $ estimated wire
cl12 t12 vss 5f $ estimated load, deskew input
r13 t12 t13 9.375
c13 t13 vss 18.75f $ estimated wire
cl13 t13 vss 5f $ estimated load, deskew input
r14 t13 t14 9.375
c14 t14 vss 18.75f $ estimated wire
cl14 t14 vss 5f $ estimated load, deskew input
r15 t14 t15 9.375
c15 t15 vss 18.75f $ estimated wire
cl15 t15 vss 5f $ estimated load, deskew input
r16 t15 far 9.375
c16 far vss 18.75f $ estimated wire
cl16 far vss 5f $ estimated load, deskew input
.ends clock_wire

* CLOCK PREAMPLIFIER OUTPUT
* A 1 GHz trapezoid with 60 ps edges behind the output resistance of the preamplifier, and its
* output pole at 1.4 GHz, gives a near-sine of amplitude close to its own. Each source starts at
* its low level, so the coupling capacitor begins a full amplitude away from its settled charge.
* The five receivers are independent cases (amplitude and common mode) in one run.

* CASE 1, nominal
vdd1 vdd1 0 {vdd}
vsrc1 src1 0 pulse(0.800 1.100 0.2n 60p 60p 440p 1n)
rpre1 src1 in1 500
cpre1 in1 0 227f
xdut1 in1 near1 present1 vdd1 0 clkrx
xwire1 near1 far1 0 clock_wire

* CASE 2, 75 mV, 0.8 V
vdd2 vdd2 0 {vdd}
vsrc2 src2 0 pulse(0.725 0.875 0.2n 60p 60p 440p 1n)
rpre2 src2 in2 500
cpre2 in2 0 227f
xdut2 in2 near2 present2 vdd2 0 clkrx
xwire2 near2 far2 0 clock_wire

* CASE 3, 75 mV, 1.1 V
vdd3 vdd3 0 {vdd}
vsrc3 src3 0 pulse(1.025 1.175 0.2n 60p 60p 440p 1n)
rpre3 src3 in3 500
cpre3 in3 0 227f
xdut3 in3 near3 present3 vdd3 0 clkrx
xwire3 near3 far3 0 clock_wire

* CASE 4, 250 mV, 0.8 V
vdd4 vdd4 0 {vdd}
vsrc4 src4 0 pulse(0.550 1.050 0.2n 60p 60p 440p 1n)
rpre4 src4 in4 500
cpre4 in4 0 227f
xdut4 in4 near4 present4 vdd4 0 clkrx
xwire4 near4 far4 0 clock_wire

* CASE 5, 250 mV, 1.1 V
vdd5 vdd5 0 {vdd}
vsrc5 src5 0 pulse(0.850 1.350 0.2n 60p 60p 440p 1n)
rpre5 src5 in5 500
cpre5 in5 0 227f
xdut5 in5 near5 present5 vdd5 0 clkrx
xwire5 near5 far5 0 clock_wire

.options noinit
.control
set num_threads=1
tran 1p $&tstop

let ncases = 5
let ncycles = 20
let band = 1
let vh = v(vdd1)[0]/2
let duty = vector(ncases + 1)
let settle = vector(ncases + 1)
let failures = 0

let n = 1
while n <= ncases

  * DUTY CYCLE
  * Whole cycles at the wire end after the settling time
  let t0 = tsettle
  let hsum = 0
  let k = 0
  while k < ncycles
    let tr = -1
    let tf = -1
    let tnext = -1
    meas tran tr when v(far$&n)=$&vh rise=1 from=$&t0
    meas tran tf when v(far$&n)=$&vh fall=1 from=$&tr
    meas tran tnext when v(far$&n)=$&vh rise=1 from=$&tf
    if tr < 0 | tf < 0 | tnext < 0
      let failures = failures + 1
      break
    end
    let hsum = hsum + (tf - tr)/(tnext - tr)
    let t0 = tnext - 0.1n
    let k = k + 1
  end
  let duty[n] = 100*hsum/ncycles

  * SETTLING
  * End of the last cycle outside 50 +-1 %, counted from the first clock edge. The search
  * stops 3 ns before the end of the run, so that every measure in it finds its edge.
  let t0 = 1n
  let last_bad = 0
  let k = 0
  while k < 200
    if t0 > tstop - 3n
      break
    end
    let tr = -1
    let tf = -1
    let tnext = -1
    meas tran tr when v(far$&n)=$&vh rise=1 from=$&t0
    meas tran tf when v(far$&n)=$&vh fall=1 from=$&tr
    meas tran tnext when v(far$&n)=$&vh rise=1 from=$&tf
    if tr < 0 | tf < 0 | tnext < 0
      let failures = failures + 1
      break
    end
    if abs(100*(tf - tr)/(tnext - tr) - 50) > band
      let last_bad = tnext
    end
    let t0 = tnext - 0.1n
    let k = k + 1
  end
  let settle[n] = last_bad*1e9
  if last_bad > tsettle
    let failures = failures + 1
  end
  let n = n + 1
end

* DELAY AND POWER
* Nominal case, from the mean crossing of the input to VDD/2 at the wire end, both edges
let inmid = -1
meas tran inmid avg v(in1) from=$&tsettle to=$&tstop
let tir = -1
let tor = -1
let tif = -1
let tof = -1
meas tran tir when v(in1)=$&inmid rise=1 from=$&tsettle
meas tran tor when v(far1)=$&vh rise=1 from=$&tir
meas tran tif when v(in1)=$&inmid fall=1 from=$&tsettle
meas tran tof when v(far1)=$&vh fall=1 from=$&tif
if tir < 0 | tor < 0 | tif < 0 | tof < 0
  let failures = failures + 1
end
let delay_ps = 0.5*((tor - tir) + (tof - tif))*1e12
let ivdd = 0
meas tran ivdd avg i(vdd1) from=$&tsettle to=$&tstop
let power_uw = -ivdd*v(vdd1)[0]*1e6
let inmax = 0
let inmin = 0
meas tran inmax max v(in1) from=$&tsettle to=$&tstop
meas tran inmin min v(in1) from=$&tsettle to=$&tstop
let amplitude_mv = 0.5*(inmax - inmin)*1e3

if failures > 0
  echo "error: $&failures measurements with a missing edge or a case still settling after $&tsettle s"
  quit 1
end

* SUMMARY
let duty_pct = duty[1]
let errors = abs(duty[1,ncases] - 50)
let duty_error_pct = vecmax(errors)
let worst = vecmax(settle)
echo "duty_pct = $&duty_pct"
echo "duty_error_pct = $&duty_error_pct"
echo "delay_ps = $&delay_ps"
echo "settle_ns = $&worst"
echo "input_amplitude_mv = $&amplitude_mv"
echo "clkrx_power_uw = $&power_uw"
let d = duty[2]
echo "duty_pct_75mv_cm0v8 = $&d"
let d = duty[3]
echo "duty_pct_75mv_cm1v1 = $&d"
let d = duty[4]
echo "duty_pct_250mv_cm0v8 = $&d"
let d = duty[5]
echo "duty_pct_250mv_cm1v1 = $&d"
.endc
.end
