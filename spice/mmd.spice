* MMD, multiple match detector with its reference gate and output latch
.subckt mmd match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 en_b mmrst sclk rst_n vres nbias bias_en race_done multi vdd vss

* nbias is not used here; a replica line in the core sets the race current
Xcore match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 ref_en race_rst bias_en vres mm_b rm_b vdd vss mmd_core

* reference enable, a seventeenth word that never misses
* Its gate sits in the array's replica row on the array's en_b, and ref_en runs the same
* 124 um as every match wire (routed to equal length), so the reference fingers turn on
* with a word's whatever the word. ref_en also releases the race, so every finger is on
* before the lines leave ground.
Xref vss en_b ref_en vdd vss match_gate
CWE ref_en vss 24.8f

Xctl mm_b rm_b mmrst bias_en ref_en race_rst race_done multi_d vdd vss mmd_latch

Xout multi_d sclk rst_n multi vdd vss out_latch
.ends
