* preamplifier input impedance with the pad

VDD vdd 0 {vdd}
IBIAS vdd ibias dc 100u

* DUT
IZ 0 in dc 0 ac 1
XPAD in vdd 0 pad
XREP ref vdd 0 replica
XDUT in ref outp outn ibias vdd 0 preamp
CLP outp 0 40f $ estimated slicer inputs and wire
CLN outn 0 40f $ estimated slicer inputs and wire

* PAD ALONE
VPAD padnode 0 dc {vdd/2} ac 1
XPADC padnode vdd 0 pad

.options noinit
.control
set num_threads=1

* bias pin voltage at the nominal current and at 20 % above it
op
let ibias_pin_v = v(ibias)
echo "ibias_pin_v = $&ibias_pin_v"
alter ibias dc = 120u
op
let ibias_pin_high_v = v(ibias)
echo "ibias_pin_high_v = $&ibias_pin_high_v"
alter ibias dc = 100u

ac dec 50 1e6 1.2e9
let zmag = mag(v(in))
let cpad = -imag(i(vpad))/(2*pi*frequency)
meas ac zsweep max zmag from=1e6 to=1e9
meas ac zdc find zmag at=1e6
meas ac z1g find zmag at=1e9
meas ac cpad1g find cpad at=1e9
let zin_max_ohm = zsweep
if z1g > zsweep
  let zin_max_ohm = z1g
end
let pad_cap_ff = cpad1g*1e15
echo "zin_max_ohm = $&zin_max_ohm"
echo "zin_dc_ohm = $&zdc"
echo "zin_1ghz_ohm = $&z1g"
echo "pad_cap_ff = $&pad_cap_ff"
.endc

.end
