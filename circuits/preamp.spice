.subckt preamp in ref outp outn ibias vdd vss

* BIAS
XNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 uA reference diode
XNB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1 into the PMOS reference
XPB0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA a finger, low density for a low Vdsat in its copies
XRBS vdd nbs vss sky130_fd_pr__res_high_po w=0.5 l=81 m=1 mult=1 $ about 18 uA from the supply, so the level shifts do not move with ibias
XNB2 nbs nbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the level-shift sinks match between halves

* COMMON-GATE BIAS STACK
* The stack holds one sixth of each common-gate device at the same current density, so
* both inputs idle near node x. The servo moves x until the reference input sits at VDD/2.
XPS vgn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 80 uA, sets about 440 uA in each input pair, in fingers of XPB0's width
XNREP vgn vgn x x sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/6 of XNCGD, body on source as in XNCGD
XPREP vgp vgp x x sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/6 of XPCGD
XNSV vgp vsv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ servo-controlled sink
XCGN vgn vss sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8 m=2 mult=2 $ 3 pF, two units under the kit's 30 um, because the reference output no longer cancels what the data input couples onto the gates
XCGP vgp vss sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8 m=2 mult=2 $ 3 pF

* INPUT LEVEL SERVO
* It compares the reference input itself with VDD/2, so an imbalance of the half circuits
* is removed for both inputs at once, at every bias current.
XRM1 vdd vmid vss sky130_fd_pr__res_high_po w=4 l=600 m=1 mult=1 $ 50 kohm. Its mismatch moves the data input level against the line, so it is large
XRM2 vmid vss vss sky130_fd_pr__res_high_po w=4 l=600 m=1 mult=1 $ 50 kohm
XPO1 o1 ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long and wide pair for low offset
XPO2 vsv vmid tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNO3 o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the same density as XNSV, so vsv idles at the level of o1
XNO4 vsv o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTAIL vdd tail vss sky130_fd_pr__res_high_po w=0.35 l=70 m=1 mult=1 $ about 4 uA tail, needs no headroom

* The 4 pF servo capacitor is split between the rails, so vsv rises with the supply to about
* 0.45 VDD, close to its operating point of 0.76 to 0.81 V. From 0 V the 4 uA tail would need
* up to 3 us to slew there, while the stack and both inputs sit far off.
XCSV vsv vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3 m=2 mult=2 $ 2.2 pF
XCSVT vdd vsv sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 mult=1 $ 1.8 pF

* DATA HALF
* Pseudo-differential current-mode current-mirror amplifier after Fei Yuan, "Low-Voltage CMOS
* Current-Mode Preamplifier: Analysis and Design", IEEE TCAS-I, January 2006. The available text
* lost its equations, so the relations below are derived again from this circuit. Its inductive
* series peaking (Section II) is not used because the kit has no inductor.
* Class-AB common-gate input. Both bodies sit on the input node, the NMOS in an isolated
* p-well, to keep vgn and vgp inside the supply at ss 1.71 V. After Section V the input
* impedance is about 1/((gm(XNCGD) + gm(XPCGD))(1 + f)) with the feedback ratio f = 1.5,
* near 30 ohm at DC, rising toward 1 GHz as the mirror poles take the feedback away.
XNCGD fd vgn in in sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2 uA/um, a low Vgs keeps vgn below XPS
XPCGD bd vgp in in sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=36 mult=36 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 2 uA/um, for gm within the headroom

* Upper mirror input. XRSDT drops about 0.6 V from drain to gate, so fd sits high enough
* for XNCGD at ss cold while XPFD still acts as a diode. XCSDT carries the signal across.
XPFD fd gd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of the upper mirrors
XRSDT fd gd vss sky130_fd_pr__res_high_po w=0.5 l=50 m=1 mult=1 $ 33 kohm
XCSDT fd gd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 mult=1 $ 1 pF, several times the gate load on gd
XNSD gd nbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level-shift current, a copy of XNB2

* Lower mirror input, the same level shift turned over
XNBD bd hd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of the lower mirrors
XRSDB hd bd vss sky130_fd_pr__res_high_po w=0.5 l=27.5 m=1 mult=1 $ 19 kohm, about 0.4 V so XPCGD keeps its Vds
XCSDB hd bd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 mult=1 $ 1 pF
XRHD vdd hd vss sky130_fd_pr__res_high_po w=0.5 l=71.9 m=1 mult=1 $ 49 kohm

* Current-current feedback (Section III). Copies of both mirror inputs return 1.5 times the
* input-stage current to the input with the sign that lowers the input impedance by 1 + f.
XPFBD in gd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15/10
XNFBD in hd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24/16

* Balanced second stage (Section X). Each path to the output crosses one PMOS and one NMOS
* mirror, so a mirror error shared by one device type scales both idle currents alike and
* leaves the output balanced as ibias moves. Random device mismatch does not cancel this way.
XP2D dd gd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8/10
XN2D ed hd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 12/16
XNDD dd dd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPED ed ed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output, push-pull into the kit resistors that set the common mode
XNOD outp dd vss vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.25 m=5 mult=5 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ 5.25/6, for 150 mV at ff
XPOD outp ed vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.25 m=5 mult=5 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ 5.25/6
XRTD vdd outp vss sky130_fd_pr__res_high_po w=2 l=12 m=1 mult=1 $ 2.15 kohm
XRBD outp vss vss sky130_fd_pr__res_high_po w=2 l=16.4 m=1 mult=1 $ 2.9 kohm, common mode near 0.93 V

* REFERENCE HALF
* The input stage and its feedback are an exact copy of the data half, because the servo
* balances this half and any difference moves the data input level. The second stage runs at
* half and the output at a quarter of the data current, into four times the load. The output
* mirrors are four times as long as in the data half for less current mismatch, which this
* half can afford because it carries no signal.
XNCGR fr vgn ref ref sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPCGR br vgp ref ref sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=36 mult=36 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFR fr gr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSRT fr gr vss sky130_fd_pr__res_high_po w=0.5 l=50 m=1 mult=1
XCSRT fr gr sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 mult=1
XNSR gr nbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBR br hr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSRB hr br vss sky130_fd_pr__res_high_po w=0.5 l=27.5 m=1 mult=1
XCSRB hr br sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 mult=1
XRHR vdd hr vss sky130_fd_pr__res_high_po w=0.5 l=71.9 m=1 mult=1
XPFBR ref gr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNFBR ref hr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2R dr gr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/10
XN2R er hr vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 6/16
XNDR dr dr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPER er er vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNOR outn dr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=5 mult=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPOR outn er vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTR vdd outn vss sky130_fd_pr__res_high_po w=2 l=48 m=1 mult=1 $ four times XRTD
XRBR outn vss vss sky130_fd_pr__res_high_po w=2 l=61.6 m=1 mult=1 $ short of four times XRBD, which centres the offset at tt with the long output mirrors
XCON outn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 mult=1 $ 1 pF, takes the slicer kickback that the 4.9 kohm load would not

.ends preamp
