.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss

* STRONGARM LATCH
* The input pair is built from the same 0.42 um fingers as the trim legs. Wider fingers have a lower
* threshold than the narrow legs, and the trim step then moved 2 times from ss to ff.
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; strong tail for the decision time
Xinput_p xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=38 m=38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; 16 um x 0.2 um for offset, LVT for 0.93 V common mode
Xinput_n xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=38 m=38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatch_n_left ln lp xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; regeneration gm
Xlatch_n_right lp ln xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatch_p_left ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matched to the NMOS latch pair
Xlatch_p_right lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET WHILE CLK IS LOW
* The latch node that was low also charges its integrating node through the latch NMOS, so a weak
* integrating-node reset left xp and xn up to 180 mV apart at the next edge, and their unequal rise
* kicked the shared inputs of both slicers. The integrating nodes now have strong reset devices, the
* latch-node reset is kept small, and both pairs are shorted while clk is low.
Xreset_xp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; xp and xn within 25 mV of vdd at the next edge at ss
Xreset_xn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xequalize_x xp clk xn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreset_ln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 mult=1 m=1 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; small, so little charge reaches xp through the latch
Xreset_lp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 mult=1 m=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xequalize_l ln clk lp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* ln falls when inp wins. Each output is pulled up straight from its own latch node and pulled down through
* an inverter from the other one, so a reset is one inverter slower than a set instead of a whole NAND.
* A weak keeper holds q and qb while ln and lp are reset high.
Xinvert_ln_n sn ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; light load on ln
Xinvert_ln_p sn ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert_lp_n rn lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvert_lp_p rn lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq_up q ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; drives the demux4 input and wire
Xq_down q rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqb_up qb lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqb_down qb sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkeep_q_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; keeper, weak so the drivers win
Xkeep_q_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_qb_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkeep_qb_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
Cwire_xp xp vss 1.5f  ; estimated wire
Cwire_xn xn vss 1.5f
Cwire_ln ln vss 1.5f
Cwire_lp lp vss 1.5f
Cwire_tail tail vss 2f
Cwire_clk clk vss 3f
Cwire_q q vss 1f
Cwire_qb qb vss 1f
Cwire_trim_a vtrim_a vss 2f
Cwire_trim_b vtrim_b vss 2f

* TRIM LEGS
* Bit k adds 2^k unit legs beside each input device, with gates on the trim taps, through cascode
* switches into the integrating nodes. The step is the width ratio of a leg to the input pair (1/38)
* times the tap difference. Legs and switches keep the input finger and a 1:1 ratio at every bit,
* so that every bit has the same step per leg.
Xleg_a0 da0 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; one input finger
Xleg_b0 db0 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_a0 xp t0 da0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_b0 xn t0 db0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xleg_a1 da1 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xleg_b1 db1 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_a1 xp t1 da1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_b1 xn t1 db1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xleg_a2 da2 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xleg_b2 db2 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_a2 xp t2 da2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_b2 xn t2 db2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xleg_a3 da3 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xleg_b3 db3 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_a3 xp t3 da3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_b3 xn t3 db3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xleg_a4 da4 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xleg_b4 db4 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_a4 xp t4 da4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswitch_b4 xn t4 db4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SIGN SELECT
* t5 low puts the high tap on the inn side, which raises the threshold.
Xsign_invert_n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsign_invert_p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsign_a_high_n vtrim_a t5 vhi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; low resistance against the leg kickback
Xsign_a_high_p vtrim_a t5b vhi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsign_a_low_n vtrim_a t5b vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsign_a_low_p vtrim_a t5 vlo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsign_b_high_n vtrim_b t5b vhi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsign_b_high_p vtrim_b t5 vhi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsign_b_low_n vtrim_b t5 vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsign_b_low_p vtrim_b t5b vlo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM TAPS
* The trim legs must sit at the same common mode as the input pair, or their gain ratio moves with the
* preamplifier output level, so the centre of the kit poly divider is tied to the input common mode through
* two averaging resistors. With equal top and bottom resistors the tap difference stays VDD*Rmid/(2R+Rmid)
* wherever the centre is pulled.
Xdivider_top vdd vhi vss sky130_fd_pr__res_high_po w=0.69 l=422.8 mult=1 m=1         ; 200k, ladder current about 4 uA
Xdivider_high vhi vtc vss sky130_fd_pr__res_high_po w=0.69 l=34 mult=1 m=1           ; 16.3k each, 136 mV between the taps at 1.8 V
Xdivider_low vtc vlo vss sky130_fd_pr__res_high_po w=0.69 l=34 mult=1 m=1
Xdivider_bottom vlo vss vss sky130_fd_pr__res_high_po w=0.69 l=422.8 mult=1 m=1
Xaverage_p inp vtc vss sky130_fd_pr__res_high_po w=0.69 l=20.2 mult=1 m=1            ; 10k each, 20k across the preamplifier outputs
Xaverage_n inn vtc vss sky130_fd_pr__res_high_po w=0.69 l=20.2 mult=1 m=1
Xhold_a vtrim_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1                  ; holds the taps against kickback from the trim gates
Xhold_b vtrim_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1

.ends slicer
