.subckt pad pad vdd vss

* ESD
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=88 m=1 mult=1 $ four 1 x 10 um fingers, 88 um of junction edge for the ESD current
XDP pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=88 m=1 mult=1 $ the same to vdd

* PAD PLATE
CPLATE pad vss 131f $ estimated pad plate and wire, brings the pad to 200 fF at 0.9 V

.ends pad
