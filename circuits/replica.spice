.subckt replica ref vdd vss

* BIAS
XRB vdd nb vss sky130_fd_pr__res_high_po w=0.5 l=72 m=1 mult=1 $ 49 kohm, about 17 uA into the diode
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for a quiet reference
XRC1 vdd vcas vss sky130_fd_pr__res_high_po w=0.5 l=43 m=1 mult=1 $ cascode gate near 0.72 VDD
XRC2 vcas vss vss sky130_fd_pr__res_high_po w=0.5 l=113 m=1 mult=1

* VDD/2 DIVIDER
XRM1 vdd vmid vss sky130_fd_pr__res_high_po w=1 l=150 m=1 mult=1 $ 50 kohm. An error here moves the stack of both preamplifier halves alike and cancels
XRM2 vmid vss vss sky130_fd_pr__res_high_po w=1 l=150 m=1 mult=1

* REFERENCE COPY
* A cascoded pair and a common-source output in unity feedback. The loop gain keeps the
* copy within about 1.5 ohm of an ideal source at DC, and XCC sets the dominant pole.
XN1 c1 vcopy tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long, wide pair for offset below 1 mV
XN2 c2 vmid tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1C o1 vcas c1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2C o2 vcas c2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 m=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ density close to XP6, so o1 and o2 idle together
XP4 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 m=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 tail
XCC o2 vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 mult=1 $ 1 pF
XP6 vcopy o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=6 mult=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 mS at 450 uA
XN7 vcopy nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=28 mult=28 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 450 uA sink
XCO vcopy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 mult=1 $ 1.8 pF against coupling from the ref input

* LINE REPLICA
XRL vcopy ref sky130_fd_pr__res_generic_po w=4 l=3.73 m=1 mult=1 $ 45 ohm, the driver and trace resistance

.ends replica
