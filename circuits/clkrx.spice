.subckt clkrx in out vdd vss

* COUPLING AND SELF BIAS
xcc in x sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF, passes 99 % of the swing and slows the duty loop
xrf trip x vss sky130_fd_pr__res_high_po w=0.35 l=50   $ 51 kohm, high-pass corner 1.5 MHz

* Use res_high_po in every DC path here. The xhigh_po model has a voltage coefficient that let the
* operating point settle on x = 37 V in a mismatch run, and res_high_po has none.

* x is biased from a shorted copy of the first inverter. Bias from the first inverter's own output
* was tried and dropped, because that output clips unevenly and its mean pulls x off the trip point.
xntrip trip trip vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of xn1
xptrip trip trip vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ copy of xp1

* RECEIVER
xn1 a1 x vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 60 uA at the trip point, a1 swings 1.6 V for 150 mV
xp1 a1 x vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ 3.5x puts the trip point near VDD/2
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ light load on a1
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 ad=3.045 as=3.045 pd=21.58 ps=21.58   $ same ratio as the first stage

* WIRE DRIVER
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ fanout 3
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=34.4 ad=9.976 as=9.976 pd=69.38 ps=69.38   $ 4.3x centres the open-loop duty cycle
xn4 out a3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ 380 fF of wire and deskew inputs, 100 ps edges at the far end
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=84 ad=24.36 as=24.36 pd=168.58 ps=168.58   $ 3.5x

* DUTY CYCLE LOOP
* The mean of out is held at VDD/2 by a transconductor whose output current flows into x.
* Without it the mismatch between xn1, xp1 and their copies moves the duty cycle by about 2 % (one sigma) at 150 mV.
xrmean out mean vss sky130_fd_pr__res_high_po w=0.35 l=34   $ 35 kohm
xcmean mean vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 76 fF, 2.6 ns, 110 mV ripple
xrtop vdd half vss sky130_fd_pr__res_high_po w=0.69 l=300   $ 142 kohm, 200 um2 for 0.1 % matching
xrbot half vss vss sky130_fd_pr__res_high_po w=0.69 l=300   $ 142 kohm
xrbias vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=160   $ 160 kohm, 6 uA
xnbias bias bias vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long channel, tail stays saturated at 0.3 V
xntail tail bias vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 6 uA sets the loop gain and slew
xnhalf mirror half tail vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 8 um2 for matching, lvt for tail headroom
xnmean x mean tail vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pulls x down while out is high too long
xpmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low gate drive leaves about 0.4 V across xnhalf
xpout x mirror vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as xpmirror
.ends clkrx
