.subckt clkbuf in clk clkb vdd vss

* INPUT
Xinput_nmos first in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ light load on the deskew output
Xinput_pmos first in vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28

* DUTY CYCLE STAGE
* A fixed inverter in parallel with a starved one whose pull-down strengthens and pull-up weakens
* as control rises, which shortens CLK high. The fixed half keeps every edge passing at either end
* of the control range. The stage sits behind a plain inverter so that its own input edges do not
* depend on the deskew code.
Xfixed_nmos second first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, so the starved half sets the edge rates
Xfixed_pmos second first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdown_nmos second first down vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdown_control down control vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stronger as control rises, so second falls sooner
Xup_pmos second first up vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 m=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ wider than the NMOS half, so control idles near VDD/2
Xup_control up control vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 m=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ weaker as control rises, so second rises later

* SHARPENING
* A plain inverter restores fast edges before the branches split. Splitting the slow edges of the
* starved stage gave 16 to 19 ps of CLK/CLKB skew at ss.
Xsharp_nmos a second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsharp_pmos a second vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28

* CLK BRANCH
* Every inverter has p/n = 2.8 for near equal rise and fall delays, which the CLKB branch needs
* because it has one inversion fewer than the CLK branch.
Xclk1_nmos b a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ fanout of about 3
Xclk1_pmos b a vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=1 mult=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xclk2_nmos c b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fanout of about 3
Xclk2_pmos c b vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 m=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xclk3_nmos clk c vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 m=1 mult=1 ad=1.218 as=1.218 pd=8.98 ps=8.98   $ drives slicer, divider and demux clocks
Xclk3_pmos clk c vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 m=1 mult=1 ad=3.41 as=3.41 pd=24.1 ps=24.1

* CLKB BRANCH
* The pass gate stands in for the extra inverter of the CLK branch, so both branches have equal delay.
Xpass_nmos a2 vdd a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ always on, matches the delay of Xclk1
Xpass_pmos a2 vss a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xclkb2_nmos b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as Xclk2
Xclkb2_pmos b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 m=1 mult=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xclkb3_nmos clkb b2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ two thirds of Xclk3 for the lighter load
Xclkb3_pmos clkb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 m=1 mult=1 ad=2.436 as=2.436 pd=17.38 ps=17.38

* CROSS COUPLING
* The pair holds c and b2 complementary, so the two branches cross together at every corner.
Xcross1_nmos b2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ about 60 % of the branch drivers
Xcross1_pmos b2 c vdd vdd sky130_fd_pr__pfet_01v8 w=3.53 l=0.15 m=1 mult=1 ad=1.024 as=1.024 pd=7.64 ps=7.64
Xcross2_nmos c b2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 m=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xcross2_pmos c b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.53 l=0.15 m=1 mult=1 ad=1.024 as=1.024 pd=7.64 ps=7.64

* DUTY CYCLE LOOP
* The mean of clk is compared with VDD/2 and the difference is integrated on control, which
* rises while clk is high too long.
Xmean_resistor clk mean vss sky130_fd_pr__res_high_po w=0.35 l=19.5 m=1 mult=1   $ 20 kohm
Xmean_capacitor mean vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 mf=1   $ about 55 fF, 1.1 ns
Xhalf_top vdd half vss sky130_fd_pr__res_high_po w=0.69 l=300 m=1 mult=1   $ 142 kohm, 200 um2 for 0.1 % matching
Xhalf_bottom half vss vss sky130_fd_pr__res_high_po w=0.69 l=300 m=1 mult=1   $ 142 kohm
Xbias_source vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=50 m=1 mult=1   $ 51 kohm, about 20 uA
Xbias_nmos bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_nmos tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 uA sets the slew of control
Xhalf_nmos control half tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4 um2 for matching, lvt for tail headroom
Xmean_nmos mirror mean tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror_pmos mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xout_pmos control mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcontrol_capacitor control vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 m=1 mf=1   $ about 100 fF, sets the loop bandwidth and the slew

* CONTROL FLOOR
* While the receiver is parked clk is low and the loop drives control down. Below the threshold
* of Xdown_control, control no longer moves the duty cycle, so a follower from two stacked
* thresholds stops it just below there and the loop starts near the end of its useful range once
* the clock runs.
Xfloor_source vdd floor_gate vss sky130_fd_pr__res_high_po w=0.35 l=100 m=1 mult=1   $ 100 kohm, about 5 uA
Xfloor_diode_top floor_gate floor_gate floor_middle vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two thresholds, so the floor tracks the threshold of Xdown_control
Xfloor_diode_bottom floor_middle floor_middle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor vdd floor_gate control vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ wide enough to hold the whole tail current

.ends clkbuf
