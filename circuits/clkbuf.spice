.subckt clkbuf in clk clkb vdd vss

* INPUT
* Every inverter has p/n = 2.8 for near equal rise and fall delays, which the CLKB branch needs
* because it has one inversion fewer than the CLK branch.
Xxin a in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the deskew output
Xxip a in vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 ad=0.6815 as=0.6815 pd=5.28 ps=5.28

* CLK BRANCH
Xxc1n b a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout of about 3
Xxc1p b a vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Xxc2n c b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of about 3
Xxc2p c b vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xxc3n clk c vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ drives slicer, divider and demux clocks
Xxc3p clk c vdd vdd sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1

* CLKB BRANCH
* The pass gate stands in for the extra inverter of the CLK branch, so both branches have equal delay.
Xxtn a2 vdd a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, matches the delay of xc1
Xxtp a2 vss a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxb2n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xc2
Xxb2p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xxb3n clkb b2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two thirds of xc3 for the lighter load
Xxb3p clkb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38

* CROSS COUPLING
* The pair holds c and b2 complementary, so the two branches cross together at every corner.
Xxk1n b2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 60 % of the branch drivers
Xxk1p b2 c vdd vdd sky130_fd_pr__pfet_01v8 w=3.53 l=0.15 ad=1.024 as=1.024 pd=7.64 ps=7.64
Xxk2n c b2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xxk2p c b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.53 l=0.15 ad=1.024 as=1.024 pd=7.64 ps=7.64

.ends clkbuf
