* four fingers of one device, two of them turned round, a finger of another length, a resistor
* and wiring capacitance, written in the form that Magic extracts
.subckt cell a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.25
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=21.16 as=1.45 ps=10.58 w=5 l=0.25
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.25
X3 vss g a vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=1.4k as=1.45 ps=10.58 w=5 l=0.25
X4 b g vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X5 vdd b vss sky130_fd_pr__res_high_po w=0.5 l=50
Cw0 a b 1.5e-15
Cw1 a vss 2.25e-15
.ends cell
