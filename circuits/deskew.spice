* UNIT CELLS
.subckt deskew_inverter a y vdd vss wn=0.42 wp=1
Xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 mult=1 m=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 mult=1 m=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends deskew_inverter

.subckt deskew_pass a b enable enable_b vdd vss wn=0.42 wp=0.42
Xpass_n b enable a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 mult=1 m=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xpass_p b enable_b a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 mult=1 m=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends deskew_pass

* Two inverters keep the pulse width. The middle node carries a copy of the tap buffer, so both
* stages see the same load and the same edge asymmetry.
.subckt deskew_tap in out vdd vss
Xfirst in middle vdd vss deskew_inverter wn=0.42 wp=1 $ minimum, sets the tap delay
Xdummy middle dummy vdd vss deskew_inverter wn=0.42 wp=1.26 $ same as the tap buffer
Xsecond middle out vdd vss deskew_inverter wn=0.42 wp=1
.ends deskew_tap

.subckt deskew_mux2 in0 in1 y select select_b vdd vss wn=0.42 wp=0.64
Xpass0 in0 y select_b select vdd vss deskew_pass wn={wn} wp={wp}
Xpass1 in1 y select select_b vdd vss deskew_pass wn={wn} wp={wp}
.ends deskew_mux2

* Switched load gate on one fine-stage node, scaled by width for the three code bits.
.subckt deskew_fine_load node enable enable_b vdd vss w=0.42
Xswitch node gate enable enable_b vdd vss deskew_pass wn={w} wp={w} $ switch scaled with its load
Xload vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w={w} l=0.68 mult=1 m=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} $ L = 0.68 sets the fine step to 1/8 tap
.ends deskew_fine_load

* Code latch, open while clk is low.
.subckt deskew_latch d q qb clk clkb vdd vss
Xsample d stored clkb clk vdd vss deskew_pass $ minimum, the code is static
Xinverter stored qb vdd vss deskew_inverter wn=0.84 wp=2 $ drives the compare, encode and flop inputs
Xoutput qb q vdd vss deskew_inverter wn=0.84 wp=2
Xhold q stored clk clkb vdd vss deskew_pass
.ends deskew_latch

* Flop on the falling edge of clk. The master drives both slave outputs directly, so q and qb
* change together.
.subckt deskew_flop d q qb clk clkb vdd vss wn=0.42 wp=1
Xmaster d master clk clkb vdd vss deskew_pass wn=0.84 wp=0.84 $ sets up within the high phase at ss
Xmaster_inverter master master_b vdd vss deskew_inverter wn=0.84 wp=2 $ drives a slave output directly
Xmaster_output master_b master_c vdd vss deskew_inverter wn=0.84 wp=2
Xmaster_hold master_c master clkb clk vdd vss deskew_pass
Xslave_true master_b slave clkb clk vdd vss deskew_pass wn=1.26 wp=1.26 $ fast clock to output
Xslave_complement master_c slave_b clkb clk vdd vss deskew_pass wn=1.26 wp=1.26
Xkeeper_true_n slave_b slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the slave pass gates overdrive it
Xkeeper_true_p slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeeper_complement_n slave slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeeper_complement_p slave slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoutput_true slave q vdd vss deskew_inverter wn={wn} wp={wp}
Xoutput_complement slave_b qb vdd vss deskew_inverter wn={wn} wp={wp}
.ends deskew_flop

* Select or fine register that loads a new code only while load is high.
.subckt deskew_register d q qb load load_b clk clkb vdd vss
Xnew d next load load_b vdd vss deskew_pass wn=0.84 wp=0.84
Xold q next load_b load vdd vss deskew_pass wn=0.84 wp=0.84
Xflop next q qb clk clkb vdd vss deskew_flop wn=1.26 wp=3 $ sixteen pass gates or a fine load bit
.ends deskew_register

* XOR from true and complement inputs.
.subckt deskew_xor a ab b bb y vdd vss
Xboth_high_a y a both_high vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles within a cycle at ss
Xboth_high_b both_high b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xboth_low_a y ab both_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xboth_low_b both_low bb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpull_up_a high a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 mult=1 m=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpull_up_b high b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 mult=1 m=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpull_up_ab y ab high vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 mult=1 m=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpull_up_bb y bb high vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 mult=1 m=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends deskew_xor

.subckt deskew_nor2 a b y vdd vss
Xpull_up_a stack a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpull_up_b y b stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpull_down_a y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpull_down_b y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends deskew_nor2

.subckt deskew_nand4 a b c d y vdd vss
Xpull_down_a y a stack_a vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four in series
Xpull_down_b stack_a b stack_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpull_down_c stack_b c stack_c vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpull_down_d stack_c d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpull_up_a y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpull_up_b y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpull_up_c y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpull_up_d y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends deskew_nand4

.subckt deskew in out d0 d1 d2 d3 d4 d5 d6 vdd vss

* INPUT
Xinput in in_b vdd vss deskew_inverter $ minimum, 16 lanes share the distribution wire
Xinput_buffer in_b tap0 vdd vss deskew_inverter $ same as a chain stage

* TAP CHAIN
Xtap1 tap0 tap1 vdd vss deskew_tap
Xtap2 tap1 tap2 vdd vss deskew_tap
Xtap3 tap2 tap3 vdd vss deskew_tap
Xtap4 tap3 tap4 vdd vss deskew_tap
Xtap5 tap4 tap5 vdd vss deskew_tap
Xtap6 tap5 tap6 vdd vss deskew_tap
Xtap7 tap6 tap7 vdd vss deskew_tap
Xtap8 tap7 tap8 vdd vss deskew_tap
Xtap9 tap8 tap9 vdd vss deskew_tap
Xtap10 tap9 tap10 vdd vss deskew_tap
Xtap11 tap10 tap11 vdd vss deskew_tap
Xtap12 tap11 tap12 vdd vss deskew_tap
Xtap13 tap12 tap13 vdd vss deskew_tap
Xtap14 tap13 tap14 vdd vss deskew_tap
Xtap15 tap14 tap15 vdd vss deskew_tap
Xchain_end tap15 chain_end vdd vss deskew_inverter $ gives tap15 the load of the other taps

* TAP MULTIPLEXER
* The tree is indexed by the Gray code of the coarse select, so a step of one coarse tap switches
* exactly one pass gate pair on the active path, between two adjacent taps. Any register state
* selects exactly one tap, so the line always starts.
Xbuffer0 tap0 tap_b0 vdd vss deskew_inverter wn=0.42 wp=1.26 $ keeps the multiplexer load off the chain
Xbuffer1 tap1 tap_b1 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer2 tap2 tap_b2 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer3 tap3 tap_b3 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer4 tap4 tap_b4 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer5 tap5 tap_b5 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer6 tap6 tap_b6 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer7 tap7 tap_b7 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer8 tap8 tap_b8 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer9 tap9 tap_b9 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer10 tap10 tap_b10 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer11 tap11 tap_b11 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer12 tap12 tap_b12 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer13 tap13 tap_b13 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer14 tap14 tap_b14 vdd vss deskew_inverter wn=0.42 wp=1.26
Xbuffer15 tap15 tap_b15 vdd vss deskew_inverter wn=0.42 wp=1.26

* Leaves in Gray order
Xleaf0 tap_b0 tap_b1 leaf0 select0 select_b0 vdd vss deskew_mux2 $ small, the select drives sixteen of these
Xleaf1 tap_b3 tap_b2 leaf1 select0 select_b0 vdd vss deskew_mux2
Xleaf2 tap_b7 tap_b6 leaf2 select0 select_b0 vdd vss deskew_mux2
Xleaf3 tap_b4 tap_b5 leaf3 select0 select_b0 vdd vss deskew_mux2
Xleaf4 tap_b15 tap_b14 leaf4 select0 select_b0 vdd vss deskew_mux2
Xleaf5 tap_b12 tap_b13 leaf5 select0 select_b0 vdd vss deskew_mux2
Xleaf6 tap_b8 tap_b9 leaf6 select0 select_b0 vdd vss deskew_mux2
Xleaf7 tap_b11 tap_b10 leaf7 select0 select_b0 vdd vss deskew_mux2
Xbranch0 leaf0 leaf1 branch0 select1 select_b1 vdd vss deskew_mux2
Xbranch1 leaf2 leaf3 branch1 select1 select_b1 vdd vss deskew_mux2
Xbranch2 leaf4 leaf5 branch2 select1 select_b1 vdd vss deskew_mux2
Xbranch3 leaf6 leaf7 branch3 select1 select_b1 vdd vss deskew_mux2
Xrestore_branch0 branch0 branch_b0 vdd vss deskew_inverter wn=1.26 wp=3 $ restores the edges after two pass gates
Xrestore_branch1 branch1 branch_b1 vdd vss deskew_inverter wn=1.26 wp=3
Xrestore_branch2 branch2 branch_b2 vdd vss deskew_inverter wn=1.26 wp=3
Xrestore_branch3 branch3 branch_b3 vdd vss deskew_inverter wn=1.26 wp=3
Xhalf0 branch_b0 branch_b1 half0 select2 select_b2 vdd vss deskew_mux2 wn=0.84 wp=1.26 $ sharp edges into the root
Xhalf1 branch_b2 branch_b3 half1 select2 select_b2 vdd vss deskew_mux2 wn=0.84 wp=1.26
Xroot half0 half1 mux select3 select_b3 vdd vss deskew_mux2 wn=1.26 wp=2
Cwire_mux mux vss 3f $ estimated wire

* OUTPUT PATH AND FINE LOADS
* Two equally loaded stages give the fine stage a sharp input edge. With the slow multiplexer
* edge the fine loads moved the rising output edge about 10 ps more than the falling one.
Xrestore mux restored vdd vss deskew_inverter wn=1.26 wp=3 $ also drives the retiming clock
Xdrive restored driven vdd vss deskew_inverter wn=1.26 wp=3
Xdrive_dummy driven driven_dummy vdd vss deskew_inverter wn=2.5 wp=6 $ matches the retiming clock load on restored
Xfine_first driven fine1 vdd vss deskew_inverter wn=1.26 wp=3 $ with the load bits sets the fine step
Xfine_second fine1 fine2 vdd vss deskew_inverter wn=1.26 wp=3
Xfine_third fine2 fine3 vdd vss deskew_inverter wn=1.26 wp=3
Xoutput fine3 out vdd vss deskew_inverter wn=1.26 wp=3 $ drives clkbuf and the local wire

* Every bit loads fine1 and fine2 alike, so the rising and falling output edges move together.
Xfine_load0_first fine1 fine_on0 fine_off0 vdd vss deskew_fine_load w=0.42
Xfine_load0_second fine2 fine_on0 fine_off0 vdd vss deskew_fine_load w=0.42
Xfine_load1_first fine1 fine_on1 fine_off1 vdd vss deskew_fine_load w=0.84
Xfine_load1_second fine2 fine_on1 fine_off1 vdd vss deskew_fine_load w=0.84
Xfine_load2_first fine1 fine_on2 fine_off2 vdd vss deskew_fine_load w=1.68
Xfine_load2_second fine2 fine_on2 fine_off2 vdd vss deskew_fine_load w=1.68

* RETIMING CLOCK
* retime follows mux, so the registers change just after the selected tap buffer output falls.
Xretime restored retime vdd vss deskew_inverter wn=2.5 wp=6 $ seven latches and fourteen flops
Xretime_b retime retime_b vdd vss deskew_inverter wn=2.5 wp=6
Cwire_retime retime vss 6f $ estimated wire
Cwire_retime_b retime_b vss 6f $ estimated wire

* CODE LATCHES
* The code comes from the logic clock domain, so a sample taken just as it changes can hold a mix
* of old and new bits.
Xlatch0 d0 code0 code_b0 retime retime_b vdd vss deskew_latch
Xlatch1 d1 code1 code_b1 retime retime_b vdd vss deskew_latch
Xlatch2 d2 code2 code_b2 retime retime_b vdd vss deskew_latch
Xlatch3 d3 code3 code_b3 retime retime_b vdd vss deskew_latch
Xlatch4 d4 code4 code_b4 retime retime_b vdd vss deskew_latch
Xlatch5 d5 code5 code_b5 retime retime_b vdd vss deskew_latch
Xlatch6 d6 code6 code_b6 retime retime_b vdd vss deskew_latch

* PREVIOUS CODE
Xprevious0 code0 previous0 previous_b0 retime retime_b vdd vss deskew_flop $ drives one compare gate
Xprevious1 code1 previous1 previous_b1 retime retime_b vdd vss deskew_flop
Xprevious2 code2 previous2 previous_b2 retime retime_b vdd vss deskew_flop
Xprevious3 code3 previous3 previous_b3 retime retime_b vdd vss deskew_flop
Xprevious4 code4 previous4 previous_b4 retime retime_b vdd vss deskew_flop
Xprevious5 code5 previous5 previous_b5 retime retime_b vdd vss deskew_flop
Xprevious6 code6 previous6 previous_b6 retime retime_b vdd vss deskew_flop

* STABILITY CHECK
* The registers load a code only when two successive latch samples agree, so a mixed sample is
* never used. A new code takes effect two to three cycles after it arrives.
Xdiffer0 code0 code_b0 previous0 previous_b0 differ0 vdd vss deskew_xor
Xdiffer1 code1 code_b1 previous1 previous_b1 differ1 vdd vss deskew_xor
Xdiffer2 code2 code_b2 previous2 previous_b2 differ2 vdd vss deskew_xor
Xdiffer3 code3 code_b3 previous3 previous_b3 differ3 vdd vss deskew_xor
Xdiffer4 code4 code_b4 previous4 previous_b4 differ4 vdd vss deskew_xor
Xdiffer5 code5 code_b5 previous5 previous_b5 differ5 vdd vss deskew_xor
Xdiffer6 code6 code_b6 previous6 previous_b6 differ6 vdd vss deskew_xor
Xsame01 differ0 differ1 same01 vdd vss deskew_nor2
Xsame23 differ2 differ3 same23 vdd vss deskew_nor2
Xsame45 differ4 differ5 same45 vdd vss deskew_nor2
Xsame6 differ6 same6 vdd vss deskew_inverter wn=0.84 wp=2
Xagree same01 same23 same45 same6 load_b vdd vss deskew_nand4
Xload load_b load vdd vss deskew_inverter wn=1.26 wp=3 $ seven register load gates

* GRAY ENCODE
Xgray0 code4 code_b4 code3 code_b3 gray0 vdd vss deskew_xor
Xgray1 code5 code_b5 code4 code_b4 gray1 vdd vss deskew_xor
Xgray2 code6 code_b6 code5 code_b5 gray2 vdd vss deskew_xor

* SELECT AND FINE REGISTERS
* Both slave outputs are driven from the master, so the pass gates switch together. The select
* moves after the later of two adjacent taps has fallen and before the earlier one rises again,
* a window of half a period less one tap. A jump of more than one coarse tap can
* switch while the new tap is high, so the training logic moves the coarse code one step at a time.
Xselect_register0 gray0 select0 select_b0 load load_b retime retime_b vdd vss deskew_register
Xselect_register1 gray1 select1 select_b1 load load_b retime retime_b vdd vss deskew_register
Xselect_register2 gray2 select2 select_b2 load load_b retime retime_b vdd vss deskew_register
Xselect_register3 code6 select3 select_b3 load load_b retime retime_b vdd vss deskew_register
Xfine_register0 code0 fine_on0 fine_off0 load load_b retime retime_b vdd vss deskew_register
Xfine_register1 code1 fine_on1 fine_off1 load load_b retime retime_b vdd vss deskew_register
Xfine_register2 code2 fine_on2 fine_off2 load load_b retime retime_b vdd vss deskew_register
Cwire_select0 select0 vss 4f $ estimated wire
Cwire_select_b0 select_b0 vss 4f $ estimated wire

.ends deskew
