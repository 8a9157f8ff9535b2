* UNIT CELLS
.subckt demux4_inverter a y vdd vss wn=0.42 wp=0.84
Xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 mult=1 m=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 mult=1 m=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends demux4_inverter

.subckt demux4_select new old y load loadb vdd vss
Xnew_pass_n new load y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flop input
Xnew_pass_p new loadb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xold_pass_n old loadb y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xold_pass_p old load y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux4_select

* Static master-slave flop on the rising edge of clk, minimum devices except the output inverter.
.subckt demux4_flop d q clk clkb vdd vss wn=0.42 wp=0.84
* MASTER
Xmaster_pass_n d clkb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, meets 1 GHz at ss with margin
Xmaster_pass_p d clk master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_inverter_n master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_inverter_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmaster_keeper_p1 master_keep_p master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_keeper_p2 master clkb master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_keeper_n1 master clk master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmaster_keeper_n2 master_keep_n master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE
Xslave_pass_n master_b clk slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_pass_p master_b clkb slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoutput_n q slave vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 mult=1 m=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xoutput_p q slave vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 mult=1 m=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xslave_keeper_p1 slave_keep_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_keeper_p2 slave clk slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_keeper_n1 slave clkb slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xslave_keeper_n2 slave_keep_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux4_flop

.subckt demux4 d clk load q0 q1 q2 q3 vdd vss

* LOCAL CLOCK
* Every flop takes clk unbuffered and one local inverse, to keep the sampling instant close to the
* slicer edge and the hold window short.
Xclock_inverter clk clkb vdd vss demux4_inverter wn=0.84 wp=1.68 $ inverse clock of nine flops
Cwire_clk clk vss 4f $ estimated wire
Cwire_clkb clkb vss 4f $ estimated wire

* SHIFT REGISTER
* shift0 holds the latest bit and shift3 the earliest.
Xshift0 d shift0 clk clkb vdd vss demux4_flop
Xshift1 shift0 shift1 clk clkb vdd vss demux4_flop
Xshift2 shift1 shift2 clk clkb vdd vss demux4_flop
Xshift3 shift2 shift3 clk clkb vdd vss demux4_flop

* LOAD RETIME
Xload_flop load load_retimed clk clkb vdd vss demux4_flop
Xload_inverter load_retimed load_retimed_b vdd vss demux4_inverter

* OUTPUT REGISTER
* Each output flop recirculates its own value unless load_retimed is high, and q0 takes the earliest bit.
* Counted in clk periods from the edge at which div4 raises load and word_clk, the CLK demux4 changes
* its outputs just after edge 2 and the CLKB demux4 just after CLKB edge 1.5. The word is sampled on
* word_clk rising (edges 0, 4, 8), so the outputs are stable from 2 ns before to 1.5 ns after it, less
* the clock-to-output delays. The CLKB bits are the earlier of each pair, so the lane word in arrival
* order is CLKB q0, CLK q0, CLKB q1, CLK q1 and so on.
Xselect0 shift3 q0 next0 load_retimed load_retimed_b vdd vss demux4_select
Xoutput0 next0 q0 clk clkb vdd vss demux4_flop wn=0.84 wp=1.68 $ doubled for the word wire to the logic
Cwire_q0 q0 vss 5f $ estimated wire
Xselect1 shift2 q1 next1 load_retimed load_retimed_b vdd vss demux4_select
Xoutput1 next1 q1 clk clkb vdd vss demux4_flop wn=0.84 wp=1.68
Cwire_q1 q1 vss 5f $ estimated wire
Xselect2 shift1 q2 next2 load_retimed load_retimed_b vdd vss demux4_select
Xoutput2 next2 q2 clk clkb vdd vss demux4_flop wn=0.84 wp=1.68
Cwire_q2 q2 vss 5f $ estimated wire
Xselect3 shift0 q3 next3 load_retimed load_retimed_b vdd vss demux4_select
Xoutput3 next3 q3 clk clkb vdd vss demux4_flop wn=0.84 wp=1.68
Cwire_q3 q3 vss 5f $ estimated wire

.ends demux4
