* MMD, multiple match detector with its reference gate and output latch
.subckt mmd match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 en_b mmrst sclk rst_n vres nbias bias_en race_done multi vdd vss

* nbias is not used here; a replica line in the core sets the race current
Xcore match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 ref_en race_rst bias_en vres mm_b rm_b vdd vss mmd_core

* reference enable, a seventeenth word that never misses
* Its gate sits in the array's replica row on the array's en_b, and ref_en runs the same
* 124 um as every match wire (routed to equal length), so the reference fingers turn on
* with a word's whatever the word. The race is still released by mmrst.
Xref vss en_b ref_en vdd vss match_gate
CWE ref_en vss 24.8f
* stand-in for the encoder's gates on a match wire
XDN vss ref_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDP vdd ref_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

Xctl mm_b rm_b mmrst bias_en race_rst race_done multi_d vdd vss mmd_latch

Xout multi_d sclk rst_n multi vdd vss out_latch
.ends
