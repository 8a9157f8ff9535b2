.subckt clkslice pad_clk ibias clk_dist logic_clk logic_reset clock_present vdd vss

* FRONT END
xpad pad_clk vdd vss pad
xreplica ref vdd vss replica
xpreamp pad_clk ref outp outn ibias vdd vss preamp
cwire_outp outp vss 15f   $ estimated wire, preamp to clkrx
cwire_outn outn vss 15f   $ estimated wire, kept equal to outp
cdummy_outn outn vss 20f   $ estimated load, matches the clkrx input at 1 GHz

* RECEIVER
xclkrx outp clk_near clock_present vdd vss clkrx
cwire_present clock_present vss 20f   $ estimated wire, clkrx to the logic

* DIVIDER
* Taken at the receiver output, ahead of the wire and every deskew line.
xdiv clk_near logic_reset div2 logic_clk load vdd vss div4
cwire_div clk_near vss 5f   $ estimated wire, clkrx to div4
cwire_logic logic_clk vss 20f   $ estimated wire, div4 to the logic

* DISTRIBUTION WIRE
* 1.5 mm at 0.1 ohm/um and 0.2 fF/um in 16 sections. Each of the first 15 taps carries the
* input of another lane's deskew line. The lane under test hangs its own deskew on clk_dist.
r1 clk_near t1 9.375
c1 t1 vss 18.75f   $ estimated wire
cl1 t1 vss 5f   $ estimated load, deskew input of another lane
r2 t1 t2 9.375
c2 t2 vss 18.75f   $ estimated wire
cl2 t2 vss 5f   $ estimated load, deskew input of another lane
r3 t2 t3 9.375
c3 t3 vss 18.75f   $ estimated wire
cl3 t3 vss 5f   $ estimated load, deskew input of another lane
r4 t3 t4 9.375
c4 t4 vss 18.75f   $ estimated wire
cl4 t4 vss 5f   $ estimated load, deskew input of another lane
r5 t4 t5 9.375
c5 t5 vss 18.75f   $ estimated wire
cl5 t5 vss 5f   $ estimated load, deskew input of another lane
r6 t5 t6 9.375
c6 t6 vss 18.75f   $ estimated wire
cl6 t6 vss 5f   $ estimated load, deskew input of another lane
r7 t6 t7 9.375
c7 t7 vss 18.75f   $ estimated wire
cl7 t7 vss 5f   $ estimated load, deskew input of another lane
r8 t7 t8 9.375
c8 t8 vss 18.75f   $ estimated wire
cl8 t8 vss 5f   $ estimated load, deskew input of another lane
r9 t8 t9 9.375
c9 t9 vss 18.75f   $ estimated wire
cl9 t9 vss 5f   $ estimated load, deskew input of another lane
r10 t9 t10 9.375
c10 t10 vss 18.75f   $ estimated wire
cl10 t10 vss 5f   $ estimated load, deskew input of another lane
r11 t10 t11 9.375
c11 t11 vss 18.75f   $ estimated wire
cl11 t11 vss 5f   $ estimated load, deskew input of another lane
r12 t11 t12 9.375
c12 t12 vss 18.75f   $ estimated wire
cl12 t12 vss 5f   $ estimated load, deskew input of another lane
r13 t12 t13 9.375
c13 t13 vss 18.75f   $ estimated wire
cl13 t13 vss 5f   $ estimated load, deskew input of another lane
r14 t13 t14 9.375
c14 t14 vss 18.75f   $ estimated wire
cl14 t14 vss 5f   $ estimated load, deskew input of another lane
r15 t14 t15 9.375
c15 t15 vss 18.75f   $ estimated wire
cl15 t15 vss 5f   $ estimated load, deskew input of another lane
r16 t15 clk_dist 9.375
c16 clk_dist vss 18.75f   $ estimated wire
.ends clkslice
