.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss

* STRONGARM LATCH
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; strong tail, 5 mV resolves within 250 ps at ss
Xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; 16 x 0.2 um for offset, LVT for speed at 0.8 V common mode
Xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.2 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatnp ln lp xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; regeneration gm
Xlatnn lp ln xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatpp ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matched to the NMOS latch pair
Xlatpn lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while clk is low
* After a decision the ln precharge also charges xp and the tail through the latch NMOS and the input pair.
* A smaller device leaves ln partly low at the next edge at 1.1 V common mode and ss, and q then sticks.
Xprln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08        ; full reset at 1.1 V common mode
Xprlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
Xprxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; integrating nodes need only a small reset device
Xprxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* ln falls when inp wins. Each output is pulled up straight from its own latch node and pulled down through
* an inverter from the other one, so a reset is one inverter slower than a set instead of a whole NAND.
* A weak keeper holds q and qb while ln and lp are precharged high.
Xsin sn ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; light load on ln
Xsip sn ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrin rn lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrip rn lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqup q ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; drives the demux4 input and wire
Xqdn q rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbup qb lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbdn qb sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; keeper, weak so the drivers win
Xkqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwxp xp vss 1f  ; estimated wire
Cwxn xn vss 1f  ; estimated wire
Cwln ln vss 1.5f  ; estimated wire
Cwlp lp vss 1.5f  ; estimated wire
Cwtail tail vss 1f  ; estimated wire
Cwclk clk vss 3f  ; estimated wire
Cwq q vss 1f  ; estimated wire
Cwqb qb vss 1f  ; estimated wire

* TRIM LEGS
* Bit k adds 2^k unit pairs beside the input pair, with gates on the trim taps, through cascode switches
* into the integrating nodes. To first order the step is the width ratio times the tap difference. It still
* grows about 2.4 times from ss to ff, partly because the input gates take the kickback through the preamplifier
* resistance while the trim gates are held by the tap capacitors. The switches sit on the drain side, so
* they do not degenerate the legs and an open switch hides the leg capacitance from xp and xn.
Xtla0 da0 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; unit leg, same device and L as the input pair
Xtlb0 db0 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsa0 xp t0 da0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; cascode switch, narrow to keep xp light
Xtsb0 xn t0 db0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xtla1 da1 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtlb1 db1 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsa1 xp t1 da1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsb1 xn t1 db1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xtla2 da2 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtlb2 db2 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsa2 xp t2 da2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsb2 xn t2 db2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xtla3 da3 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtlb3 db3 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsa3 xp t3 da3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtsb3 xn t3 db3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xtla4 da4 vtrim_a tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtlb4 db4 vtrim_b tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsa4 xp t4 da4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtsb4 xn t4 db4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* sign select
* t5 low puts the high tap on the inn side, which raises the threshold.
Xti5 t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtip5 t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xxan vtrim_a t5 vhi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; low resistance against the leg kickback
Xxap vtrim_a t5b vhi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxbn vtrim_a t5b vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxbp vtrim_a t5 vlo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxcn vtrim_b t5b vhi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxcp vtrim_b t5 vhi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxdn vtrim_b t5 vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xxdp vtrim_b t5b vlo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM TAPS
* The trim legs must sit at the same common mode as the input pair, or their gain ratio moves with the
* preamplifier output level, so the centre of the kit poly divider is tied to the input common mode through
* two averaging resistors. With equal top and bottom resistors the tap difference stays VDD*Rmid/(2R+Rmid)
* wherever the centre is pulled.
Xrtop vdd vhi vss sky130_fd_pr__res_high_po w=0.69 l=422.8       ; 200k, ladder current about 4 uA
Xrmh vhi vtc vss sky130_fd_pr__res_high_po w=0.69 l=83.2         ; each half about 40k sets the LSB
Xrml vtc vlo vss sky130_fd_pr__res_high_po w=0.69 l=83.2
Xrbot vlo vss vss sky130_fd_pr__res_high_po w=0.69 l=422.8
Xravp inp vtc vss sky130_fd_pr__res_high_po w=0.69 l=20.2        ; 10k each, 20k across the preamplifier outputs
Xravn inn vtc vss sky130_fd_pr__res_high_po w=0.69 l=20.2
Xcta vtrim_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10            ; holds the taps against kickback from the trim gates
Xctb vtrim_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends slicer
