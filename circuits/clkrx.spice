.subckt clkrx in out present vdd vss

* COUPLING AND SELF BIAS
Xcoupling in x sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=1 mf=1   $ 2 pF, passes 99 % of the swing and slows the duty loop
Xbias_resistor trip x vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1 mult=1   $ 51 kohm, high-pass corner 1.5 MHz

* Use res_high_po in every DC path here. The xhigh_po model has a voltage coefficient that let the
* operating point settle on x = 37 V in a mismatch run, and res_high_po has none.

* x is biased from a shorted copy of the first inverter. Bias from the first inverter's own output
* was tried and dropped, because that output clips unevenly and its mean pulls x off the trip point.
Xtrip_nmos trip trip vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of Xfirst_nmos
Xtrip_pmos trip trip vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7 m=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ copy of Xfirst_pmos

* Short the bias resistor while no clock is present. A step in the input mean when the clock
* starts, as from a clock that starts at its low level, would otherwise hold x off the trip point
* for the 100 ns of the coupling time constant, and the chain would not swing far enough to be
* detected. The gate is about 1 kohm, and against the 80 ohm of the coupling capacitor at 1 GHz
* it still passes the clock. It does not make a low start safe: at ss, 1.71 V, -40 C it rectifies
* the clock and holds x above the trip point, so the far die must hold a stopped clock at its mean
* level (doc/datasheet.rst, Operating conditions; signoff/pending, crossed-ss-cold-clkrx).
Xcentre_nmos x absent trip vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcentre_pmos x present trip vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RECEIVER
Xfirst_nmos first x vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 60 uA at the trip point, first swings 1.6 V for 150 mV
Xfirst_pmos first x vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7 m=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ 3.5x puts the trip point near VDD/2
Xsecond_nmos second first vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ light load on first
Xsecond_pmos second first vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.5 m=1 mult=1 ad=3.045 as=3.045 pd=21.58 ps=21.58   $ same ratio as the first stage

* PARKING GATE
* A NAND of second and present. While no clock is detected it holds third high and out low, so
* the wire and every deskew line rest at a rail instead of at the trip point of the chain.
Xgate_nmos third second stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ twice the NMOS of the old inverter, for the series pair
Xenable_nmos stack present vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 m=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ static while the clock runs
Xgate_pmos third second vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=34.4 m=1 mult=1 ad=9.976 as=9.976 pd=69.38 ps=69.38   $ as in the old inverter, 4.3x centres the open-loop duty cycle
Xpark_pmos third present vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ only holds a static gate

* WIRE DRIVER
Xdriver_nmos out third vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=24 m=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ 380 fF of wire and deskew inputs, 100 ps edges at the far end
Xdriver_pmos out third vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=84 m=1 mult=1 ad=24.36 as=24.36 pd=168.58 ps=168.58   $ 3.5x

* CLOCK DETECTOR
* A switched-capacitor pump that moves charge into detect only when second swings past both
* thresholds in turn. A static second at any level, the trip point included, pumps nothing.
Xhigh_nmos high_seen second vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ p/n of 10, trips at 0.51 to 0.58 VDD over the corners
Xhigh_pmos high_seen second vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlow_nmos low_seen second vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ p/n of 0.2, trips at 0.39 to 0.41 VDD
Xlow_pmos low_seen second vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_gate_nmos dump_gate low_seen vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_gate_pmos dump_gate low_seen vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcharge_pmos bucket high_seen vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fills the bucket while second is high
Xdump_pmos detect dump_gate bucket vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ empties it into detect while second is low
Xbucket_bleed bucket bias vss vss sky130_fd_pr__nfet_01v8 l=4 w=0.5 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ defines bucket at DC, loses about 1 % of its charge a half cycle
Xbucket bucket vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mf=1   $ about 20 fF
Xhold detect vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=1 mf=1   $ about 40 fF, twice the bucket
Xleak_nmos detect bias vss vss sky130_fd_pr__nfet_01v8 l=4 w=0.5 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 1/8 of the 6 uA bias, detect falls in about 50 ns once the clock stops
Xabsent_nmos absent detect vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xabsent_pmos absent detect vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 m=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpresent_nmos present absent vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the parking gate, the loop park and the logic
Xpresent_pmos present absent vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 m=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DUTY CYCLE LOOP
* The mean of out is held at VDD/2 by a transconductor whose output current flows into x.
* Without it the mismatch between the first inverter and its copy moves the duty cycle by about
* 2 % (one sigma) at 150 mV.
Xmean_resistor out mean vss sky130_fd_pr__res_high_po w=0.35 l=34 m=1 mult=1   $ 35 kohm
Xmean_capacitor mean vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 mf=1   $ 76 fF, 2.6 ns, 110 mV ripple
Xhalf_top vdd half vss sky130_fd_pr__res_high_po w=0.69 l=300 m=1 mult=1   $ 142 kohm, 200 um2 for 0.1 % matching
Xhalf_bottom half vss vss sky130_fd_pr__res_high_po w=0.69 l=300 m=1 mult=1   $ 142 kohm
Xbias_source vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=160 m=1 mult=1   $ 160 kohm, 6 uA
Xbias_nmos bias bias vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long channel, tail stays saturated at 0.3 V
Xtail_nmos tail bias vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 6 uA sets the loop gain and slew
Xhalf_nmos mirror half tail vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 8 um2 for matching, lvt for tail headroom
Xmean_nmos x mean tail vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pulls x down while out is high too long
Xmirror_pmos mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low gate drive leaves about 0.4 V across Xhalf_nmos
Xout_pmos x mirror vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as Xmirror_pmos

* LOOP PARK
* While no clock is present the mirror is pulled to VDD, so x rests at the trip point instead of
* being driven off it by a mean stuck at 0 V. The tail keeps running, which leaves no floating node
* for the DC solution.
Xloop_park mirror present vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkrx
