* UNIT CELLS
.subckt div4_inverter a y vdd vss wn=0.42 wp=0.84
Xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 mult=1 m=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 mult=1 m=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends div4_inverter

.subckt div4_nor2 a b y vdd vss
Xpull_up_a stack a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the NMOS
Xpull_up_b y b stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpull_down_a y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpull_down_b y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends div4_nor2

.subckt div4_nor3 a b c y vdd vss
Xpull_up_a stack_a a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off the clock path, kept at the NOR2 size
Xpull_up_b stack_b b stack_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpull_up_c y c stack_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpull_down_a y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpull_down_b y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpull_down_c y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends div4_nor3

* Static master-slave flop on the rising edge of clk, minimum devices except the output inverter.
.subckt div4_flop d q clk clkb vdd vss wn=0.42 wp=0.84
* MASTER
Xmaster_pass_n d clkb master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, meets 1 GHz at ss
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
.ends div4_flop

.subckt div4 clk rst div2 word_clk load vdd vss

* LOCAL CLOCK
Xclock_inverter clk clkb vdd vss div4_inverter wn=0.84 wp=1.68 $ inverse clock of seven flops
Cwire_clk clk vss 3f $ estimated wire
Cwire_clkb clkb vss 3f $ estimated wire

* RESET RETIME
* Two flops on clk turn a release from any clock domain into a clean clk-domain edge.
Xreset_first rst reset_meta clk clkb vdd vss div4_flop
Xreset_second reset_meta reset clk clkb vdd vss div4_flop

* DIVIDE BY TWO
Xhalf_gate half reset half_next vdd vss div4_nor2
Xhalf_flop half_next half clk clkb vdd vss div4_flop

* DIVIDE BY FOUR
* Two-stage Johnson counter (00, 10, 11, 01), held at 00 while reset is high.
Xcount_a_gate count_b reset count_a_next vdd vss div4_nor2
Xcount_a_flop count_a_next count_a clk clkb vdd vss div4_flop
Xcount_a_inverter count_a count_a_b vdd vss div4_inverter
Xcount_b_gate count_a_b reset count_b_next vdd vss div4_nor2
Xcount_b_flop count_b_next count_b clk clkb vdd vss div4_flop

* LOAD
* Decoded one state early (00 goes to 10 next) and registered, so load has no decode glitch and
* the same clock-to-output delay as word_clk.
Xload_gate count_a count_b reset load_next vdd vss div4_nor3
Xload_flop load_next load_early clk clkb vdd vss div4_flop

* OUTPUT BUFFERS
Xword_clk_first count_a word_clk_b vdd vss div4_inverter wn=0.42 wp=1.68 $ skewed for 50 % duty, the flop output falls late
Xword_clk_driver word_clk_b word_clk vdd vss div4_inverter wn=2 wp=4 $ word_clk wire to the logic
Xload_first load_early load_b vdd vss div4_inverter wn=0.84 wp=1.68
Xload_driver load_b load vdd vss div4_inverter wn=1 wp=2 $ two demux4 load inputs and wire
Xdiv2_first half half_b vdd vss div4_inverter
Xdiv2_driver half_b div2 vdd vss div4_inverter wn=0.84 wp=1.68
Cwire_word_clk word_clk vss 20f $ estimated wire
Cwire_load load vss 10f $ estimated wire

.ends div4
