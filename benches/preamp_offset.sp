* preamplifier input-referred offset current against bias current

VDD vdd 0 {vdd}
IBIAS vdd ibiasp dc 100u
VBIAS ibiasp ibias dc 0 $ bias current probe

* LINE
* The far-end driver idles at VDD/2 behind 40 ohm, and the trace adds 5 ohm.
VLINE line 0 dc {vdd/2}
RDRV line trace 40
RTRACE trace in 5
VSENSE in inp dc 0 $ line current probe, positive into the pad

* DUT
INULL 0 inp dc 0 $ injected current that nulls the output
XPAD inp vdd 0 pad
XREP refp vdd 0 replica
VREFSENSE refp ref dc 0 $ replica current probe, positive into ref
XDUT inp ref outp outn ibias vdd 0 preamp
CLP outp 0 40f $ estimated slicer inputs and wire
CLN outn 0 40f $ estimated slicer inputs and wire

.options noinit
.control
set num_threads=1

* A zero step leaves out ngspice's transient operating point.
optran 1 1 1 0 1n 0

foreach ua 80 100 120
  let ibval = $ua*1e-6
  alter ibias dc = $&ibval
  op
  let lvl = v(inp)*1e3
  let iline = i(vsense)*1e6
  let irep = i(vrefsense)*1e6
  let ibias_ua = i(vbias)*1e6
  let vdiff0 = v(outp)-v(outn)
  set vd0 = $&vdiff0
  set level_$ua = $&lvl
  echo "bias_ua_$ua = $&ibias_ua"
  echo "in_level_mv_$ua = $&lvl"
  echo "line_current_ua_$ua = $&iline"
  echo "replica_current_ua_$ua = $&irep"

* Slope from a step of +-20 uA, then a line through two points 50 uA apart around the estimated
* null. Every one of these operating points needs gmin stepping from zero and none starts from its
* neighbour, so they are solved alone and not as sweeps with unused points between them.
  alter inull dc = -20e-6
  op
  let vdiff = v(outp)-v(outn)
  set slope_low = $&vdiff
  alter inull dc = 20e-6
  op
  let vdiff = v(outp)-v(outn)
  set slope_high = $&vdiff
  let slope = ($slope_high - $slope_low)/40e-6
  let vd0v = $vd0
  let estimate = -vd0v/slope
  let low = estimate-25e-6
  set low_value = $&low
  let lowv = $low_value
  let highv = lowv + 10*5e-6
  set high_value = $&highv
  alter inull dc = $low_value
  op
  let vdiff = v(outp)-v(outn)
  set null_low = $&vdiff
  alter inull dc = $high_value
  op
  let vdiff = v(outp)-v(outn)
  set null_high = $&vdiff
  alter inull dc = 0
  let lowv = $low_value
  let highv = $high_value
  let first = $null_low
  let last = $null_high
  let nullua = (lowv - first*(highv - lowv)/(last - first))*1e6
  set offset_$ua = $&nullua
  echo "offset_ua_$ua = $&nullua"
end

let shift_low = abs($offset_80 - $offset_100)
let shift_high = abs($offset_120 - $offset_100)
let offset_shift_ua = shift_low
if shift_high > shift_low
  let offset_shift_ua = shift_high
end
let level_low = abs($level_80 - $level_100)
let level_high = abs($level_120 - $level_100)
let in_level_shift_mv = level_low
if level_high > level_low
  let in_level_shift_mv = level_high
end
echo "offset_shift_ua = $&offset_shift_ua"
echo "in_level_shift_mv = $&in_level_shift_mv"
.endc

.end
