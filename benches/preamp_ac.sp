* preamplifier bandwidth, output swing and headroom with the pad

VDD vdd 0 {vdd}
VDDPRE vddpre 0 {vdd} $ preamplifier supply alone, for its power
IBIAS vdd ibias dc 100u

* LINE
* The driver and trace are 45 ohm from VDD/2. VLINE carries the small signal and VSIN the 1 GHz tone.
VLINE line 0 dc {vdd/2} ac 1
VSIN line tone dc 0 sin(0 0 1e9)
RLINE tone in 45
VSENSE in inp dc 0 $ line current probe, positive into the pad

* DUT
XPAD inp vdd 0 pad
XREP ref vdd 0 replica
XDUT inp ref outp outn ibias vddpre 0 preamp
CLP outp 0 40f $ estimated slicer inputs and wire
CLN outn 0 40f $ estimated slicer inputs and wire

.options noinit
.control
set num_threads=1

* OPERATING POINT
op
let out_cm_v = (v(outp)+v(outn))/2
let out_idle_mv = (v(outp)-v(outn))*1e3
let power_mw = -i(vddpre)*v(vddpre)*1e3
echo "out_cm_v = $&out_cm_v"
echo "out_idle_mv = $&out_idle_mv"
echo "power_mw = $&power_mw"

* POWER OF EACH HALF
* Supply current of the devices tied to vdd in each half, servo and bias excluded
let data_current = @m.xdut.xpfd.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xpfbd.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xp2d.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xped.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xpod.msky130_fd_pr__pfet_01v8[id]
let data_current = abs(data_current) + abs(@r.xdut.xrtd.rbody[i]) + abs(@r.xdut.xrhd.rbody[i])
let reference_current = @m.xdut.xpfr.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xpfbr.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xp2r.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xper.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xpor.msky130_fd_pr__pfet_01v8[id]
let reference_current = abs(reference_current) + abs(@r.xdut.xrtr.rbody[i]) + abs(@r.xdut.xrhr.rbody[i])
let power_data_mw = data_current*v(vddpre)*1e3
let power_reference_mw = reference_current*v(vddpre)*1e3
echo "power_data_mw = $&power_data_mw"
echo "power_reference_mw = $&power_reference_mw"

* HEADROOM
* Vds - Vdsat of every preamplifier transistor at the operating point
set vds_suffix = "[vds]"
set vdsat_suffix = "[vdsat]"
let headroom_min_mv = 1e3
foreach dev m.xdut.xnb0.msky130_fd_pr__nfet_01v8_lvt m.xdut.xnb1.msky130_fd_pr__nfet_01v8_lvt m.xdut.xpb0.msky130_fd_pr__pfet_01v8_lvt m.xdut.xnb2.msky130_fd_pr__nfet_01v8 m.xdut.xps.msky130_fd_pr__pfet_01v8_lvt m.xdut.xnrep.msky130_fd_pr__nfet_01v8_lvt m.xdut.xprep.msky130_fd_pr__pfet_01v8_lvt m.xdut.xnsv.msky130_fd_pr__nfet_01v8
  set vds_name = "@$dev$vds_suffix"
  set vdsat_name = "@$dev$vdsat_suffix"
  let margin = (abs($vds_name) - abs($vdsat_name))*1e3
  if margin < headroom_min_mv
    let headroom_min_mv = margin
    set headroom_device = $dev
  end
end
foreach dev m.xdut.xpo1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xpo2.msky130_fd_pr__pfet_01v8_lvt m.xdut.xno3.msky130_fd_pr__nfet_01v8 m.xdut.xno4.msky130_fd_pr__nfet_01v8 m.xdut.xncgd.msky130_fd_pr__nfet_01v8_lvt m.xdut.xpcgd.msky130_fd_pr__pfet_01v8_lvt m.xdut.xpfd.msky130_fd_pr__pfet_01v8 m.xdut.xnsd.msky130_fd_pr__nfet_01v8
  set vds_name = "@$dev$vds_suffix"
  set vdsat_name = "@$dev$vdsat_suffix"
  let margin = (abs($vds_name) - abs($vdsat_name))*1e3
  if margin < headroom_min_mv
    let headroom_min_mv = margin
    set headroom_device = $dev
  end
end
foreach dev m.xdut.xnbd.msky130_fd_pr__nfet_01v8 m.xdut.xpfbd.msky130_fd_pr__pfet_01v8 m.xdut.xnfbd.msky130_fd_pr__nfet_01v8 m.xdut.xp2d.msky130_fd_pr__pfet_01v8 m.xdut.xn2d.msky130_fd_pr__nfet_01v8 m.xdut.xndd.msky130_fd_pr__nfet_01v8 m.xdut.xped.msky130_fd_pr__pfet_01v8 m.xdut.xnod.msky130_fd_pr__nfet_01v8
  set vds_name = "@$dev$vds_suffix"
  set vdsat_name = "@$dev$vdsat_suffix"
  let margin = (abs($vds_name) - abs($vdsat_name))*1e3
  if margin < headroom_min_mv
    let headroom_min_mv = margin
    set headroom_device = $dev
  end
end
foreach dev m.xdut.xpod.msky130_fd_pr__pfet_01v8 m.xdut.xncgr.msky130_fd_pr__nfet_01v8_lvt m.xdut.xpcgr.msky130_fd_pr__pfet_01v8_lvt m.xdut.xpfr.msky130_fd_pr__pfet_01v8 m.xdut.xnsr.msky130_fd_pr__nfet_01v8 m.xdut.xnbr.msky130_fd_pr__nfet_01v8 m.xdut.xpfbr.msky130_fd_pr__pfet_01v8 m.xdut.xnfbr.msky130_fd_pr__nfet_01v8
  set vds_name = "@$dev$vds_suffix"
  set vdsat_name = "@$dev$vdsat_suffix"
  let margin = (abs($vds_name) - abs($vdsat_name))*1e3
  if margin < headroom_min_mv
    let headroom_min_mv = margin
    set headroom_device = $dev
  end
end
foreach dev m.xdut.xp2r.msky130_fd_pr__pfet_01v8 m.xdut.xn2r.msky130_fd_pr__nfet_01v8 m.xdut.xndr.msky130_fd_pr__nfet_01v8 m.xdut.xper.msky130_fd_pr__pfet_01v8 m.xdut.xnor.msky130_fd_pr__nfet_01v8 m.xdut.xpor.msky130_fd_pr__pfet_01v8
  set vds_name = "@$dev$vds_suffix"
  set vdsat_name = "@$dev$vdsat_suffix"
  let margin = (abs($vds_name) - abs($vdsat_name))*1e3
  if margin < headroom_min_mv
    let headroom_min_mv = margin
    set headroom_device = $dev
  end
end
echo "headroom_min_mv = $&headroom_min_mv"
echo "headroom device: $headroom_device"

* SMALL SIGNAL
ac dec 50 1e6 1e10
let zt = mag((v(outp)-v(outn))/i(vsense))
let zt_db = db(zt)
meas ac zt_dc find zt at=1e6
meas ac zt_dc_db find zt_db at=1e6
let zt_3db = zt_dc_db - 3
meas ac f3db when zt_db=zt_3db fall=1
meas ac zt_1g find zt at=1e9
meas ac zt_peak max zt
let bandwidth_ghz = f3db/1e9
let transimpedance_ohm = zt_dc
let peaking_db = db(zt_peak/zt_dc)
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "transimpedance_ohm = $&transimpedance_ohm"
echo "peaking_db = $&peaking_db"

* 1 GHZ TONE
* The tone is scaled so the line carries about 0.75 mA, and the output amplitude is
* referred to exactly 0.75 mA in the line.
let tone = 0.75e-3*(45+40)
alter vsin sin = [ 0 $&tone 1e9 ]
tran 5p 12n 0 5p
meas tran iline_pp pp i(vsense) from=8n to=12n
meas tran outp_pp pp v(outp) from=8n to=12n
let vdiff = v(outp)-v(outn)
meas tran vdiff_pp pp vdiff from=8n to=12n
let line_amplitude_ua = iline_pp/2*1e6
let out_amplitude_mv = vdiff_pp/2*1e3*0.75e-3/(iline_pp/2)
echo "line_amplitude_ua = $&line_amplitude_ua"
echo "out_amplitude_mv = $&out_amplitude_mv"
.endc

.end
